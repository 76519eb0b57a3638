import numpy as np

from .waveforms import WaveformError, crossings, sample


def sampling_instants(time, ph1e, vdd, level=0.5):
    """Where PH1E falls through level x VDD: the reset switch opens there and the sample is taken."""
    if not 0 < level < 1:
        raise WaveformError(f"sampling level must be a fraction of VDD between 0 and 1, not {level}")
    return crossings(time, ph1e, level * vdd, "falling")


def decisions(time, output, instants, vdd):
    """Decision of each sample but the last, read one instant later, when the retimed output holds it."""
    return sample(time, output, instants[1:]) > vdd / 2


def mag_duty(time, ph1e, mag, vdd, last):
    """MAG duty in percent over the last samples, with the count used."""
    if last < 1:
        raise WaveformError(f"sample count must be positive, not {last}")
    instants = sampling_instants(time, ph1e, vdd)
    magnitude = decisions(time, mag, instants, vdd)
    if magnitude.size < last:
        raise WaveformError(f"{magnitude.size} samples with a decision, {last} needed")
    return 100.0 * np.count_nonzero(magnitude[-last:]) / last, last

import numpy as np

from .blocks import ModelError
from .loop import PERIOD

# retiming holds each decision for a period before the converter steers on it, and the steered current is held
# over the next period
DELAY = 1.5 * PERIOD


def toggle_rate(record, duty):
    """MAG toggles a sample of a Gaussian record quantized at symmetric thresholds that give the duty."""
    record = np.asarray(record, float)
    ordered = np.sort(np.abs(record))
    threshold = ordered[int(round((1 - duty) * (ordered.size - 1)))]
    mag = np.abs(record) > threshold
    return float(np.mean(mag[1:] != mag[:-1]))


def lock_point(vga, quantizer, converter, integrator, sigma_emf, offset, rate):
    """VREG at which the mean integrator current is zero, ripple left out: the converter's mean output at the
    duty that this VREG gives, plus the offset, balances the OTA there."""
    low, high = integrator.vreg[0], integrator.vreg[-1]

    def residue(vreg):
        duty = quantizer.duty(vga.gain(vreg) * sigma_emf)
        return float(integrator.current(converter.average(duty, rate) + offset, vreg))

    if not residue(low) > 0 > residue(high):
        raise ModelError(f"no lock point between VREG {low:.2f} and {high:.2f} V at {sigma_emf * 1e3:.1f} mV "
                         f"rms EMF and offset {offset * 1e3:+.1f} mV")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if residue(middle) > 0 else (low, middle)
    vreg = (low + high) / 2
    return vreg, float(quantizer.duty(vga.gain(vreg) * sigma_emf))


def duty_slope(vga, quantizer, sigma_emf, vreg, step=1e-3):
    """d(duty)/d(VREG) at the lock point, per volt."""
    up = quantizer.duty(10 ** (vga.db(vreg + step) / 20) * sigma_emf)
    down = quantizer.duty(10 ** (vga.db(vreg - step) / 20) * sigma_emf)
    return float((up - down) / (2 * step))


def response_at(frequency, points, values):
    """A complex response interpolated on log frequency, magnitude and phase separately."""
    points, values = np.asarray(points, float), np.asarray(values, complex)
    if np.any(frequency < points[0]) or np.any(frequency > points[-1]):
        raise ModelError(f"response wanted from {np.min(frequency):.3g} to {np.max(frequency):.3g} Hz, "
                         f"simulated from {points[0]:.3g} to {points[-1]:.3g} Hz")
    logf = np.log(points)
    magnitude = np.interp(np.log(frequency), logf, np.log(np.abs(values)))
    phase = np.interp(np.log(frequency), logf, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def phase_margin(frequency, loop):
    """Crossover frequency and phase margin in degrees of a loop gain given on a rising frequency grid.

    The loop is taken as negative feedback with its low-frequency phase near zero, so the margin is 180 degrees
    plus its phase at the first fall through unity.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not below.size:
        raise ModelError(f"the loop gain does not cross unity between {frequency[0]:.3g} and "
                         f"{frequency[-1]:.3g} Hz ({magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    k = below[0]
    share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    crossover = float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))
    phase = np.unwrap(np.angle(loop))
    at = phase[k] + share * (phase[k + 1] - phase[k])
    return crossover, float(180 + np.degrees(at))


def loop_gain(frequency, duty_per_volt, converter, integrator_response, delay=DELAY):
    """Open-loop gain of the AGC at a lock point: VGA and quantizer slope, converter gain and RC response,
    integrator response from its input differential to VREG, and the sampling delay."""
    rc_frequency, rc_values = converter.response
    rc = response_at(frequency, rc_frequency, rc_values)
    return (duty_per_volt * -converter.gain * rc * integrator_response
            * np.exp(-2j * np.pi * frequency * delay))

import zlib

import numpy as np

from .blocks import ModelError

PERIOD = 10e-9
WINDOW = 4096
STRIDE = 1024
TARGET = 36.8
BAND = 2.5
HOLD = 5.0
RELEASE = 4


def noise_streams(name, samples, columns, sigma):
    """Input-referred noise of the three comparators, from a generator seeded by the CRC-32 of name."""
    rng = np.random.default_rng(zlib.crc32(name.encode()))
    return sigma * rng.standard_normal((3, samples, columns))


def run(emf, vga, quantizer, converter, integrator, offset, vreg_start, noise, vdd, period=PERIOD):
    """Step the loop once a sample over records of source EMF (samples x columns).

    Each column is one run, with its own integrator offset (added to the input differential) and starting VREG.
    Returns MAG (samples x columns, bool) and VREG after each sample.
    """
    emf = np.asarray(emf, float)
    if emf.ndim != 2:
        raise ModelError("records must be a samples x columns array")
    samples, columns = emf.shape
    offset = np.broadcast_to(np.asarray(offset, float), (columns,))
    vreg = np.array(np.broadcast_to(np.asarray(vreg_start, float), (columns,)))
    if noise.shape != (3, samples, columns):
        raise ModelError(f"noise streams are {noise.shape}, {(3, samples, columns)} expected")

    state = np.zeros(columns)
    previous = np.zeros(columns, bool)
    mag = np.empty((samples, columns), bool)
    trace = np.empty((samples, columns))
    step = period / integrator.capacitance
    for k in range(samples):
        x = vga.gain(vreg) * emf[k]
        high, _ = quantizer.decide(x, noise[0, k], noise[1, k], noise[2, k])
        state = converter.step(state, high, high != previous, period)
        vreg = np.clip(vreg + step * integrator.current(state + offset, vreg), 0.0, vdd)
        previous = high
        mag[k] = high
        trace[k] = vreg
    return mag, trace


def window_duty(mag, window=WINDOW, stride=STRIDE):
    """MAG duty in percent over windows of `window` samples stepped by `stride`, as the monitor counts it,
    with the index of the sample that ends each window."""
    mag = np.asarray(mag)
    if mag.shape[0] < window:
        raise ModelError(f"a record of {mag.shape[0]} samples holds no {window}-sample window")
    counts = np.concatenate([np.zeros((1,) + mag.shape[1:]), np.cumsum(mag, axis=0)])
    ends = np.arange(window, mag.shape[0] + 1, stride)
    return 100.0 * (counts[ends] - counts[ends - window]) / window, ends


def lock_states(duty, target=TARGET, band=BAND, hold=HOLD, release=RELEASE):
    """LOCK after each window, as the monitor sets it.

    LOCK is acquired at a window that lies within target +/- band when the window before it did too. It is then held
    while each window lies within target +/- hold and fewer than `release` windows in a row lie outside
    target +/- band. With release = 1 each window outside the band clears LOCK, whatever the hold band.
    """
    duty = np.asarray(duty, float)
    if duty.ndim != 1 or not np.all(np.isfinite(duty)):
        raise ModelError("lock states need one column of finite window duties")
    if not 0 < band <= hold or release < 1:
        raise ModelError(f"a hold band of {hold:g} points and release after {release} windows do not hold a band "
                         f"of {band:g} points")
    inside = np.abs(duty - target) <= band
    held = np.abs(duty - target) <= hold
    lock = np.zeros(duty.size, bool)
    outside = 0
    for k in range(duty.size):
        outside = 0 if inside[k] else outside + 1
        if k and lock[k - 1]:
            lock[k] = held[k] and outside < release
        else:
            lock[k] = inside[k] and k > 0 and inside[k - 1]
    return lock


def first_settled(inside):
    """Index of the first window from which every window lies in the band, or None when the last does not."""
    inside = np.asarray(inside, bool)
    if not inside.size or not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return int(outside[-1] + 1) if outside.size else 0


def settle_time(duty, ends, length, target=TARGET, band=BAND, period=PERIOD):
    """End of the first window from which every window lies within target +/- band, for each column; a column
    whose last window is outside the band reports the record's length."""
    inside = np.abs(np.asarray(duty) - target) <= band
    times = np.full(inside.shape[1:], length * period)
    for column in np.ndindex(inside.shape[1:]):
        first = first_settled(inside[(slice(None),) + column])
        if first is not None:
            times[column] = ends[first] * period
    return times

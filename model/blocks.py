import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.special import ndtr

# fine grid for the gain lookup inside the sample loop
GAIN_STEP = 1e-3


class ModelError(Exception):
    pass


class Vga:
    """Band gain from the source EMF to the differential output against VREG.

    The records are flat from 2 to 40 MHz, so the band gain is the rms of |H(f)| over that band, and a record of
    EMF e gives an output sigma of gain x sigma_e. Between the simulated points the gain in dB is interpolated
    shape-preserving, so its slope (dB/V) is continuous.
    """

    def __init__(self, vreg, gain_db, vdd):
        vreg, gain_db = np.asarray(vreg, float), np.asarray(gain_db, float)
        if vreg.size < 4 or np.any(np.diff(vreg) <= 0):
            raise ModelError("the VGA table needs four or more points in rising VREG")
        self.vreg, self.gain_db = vreg, gain_db
        self.curve = PchipInterpolator(vreg, gain_db)
        self.grid = np.arange(0.0, vdd + GAIN_STEP, GAIN_STEP)
        self.table = 10 ** (self.curve(np.clip(self.grid, vreg[0], vreg[-1])) / 20)

    def db(self, vreg):
        return self.curve(np.clip(vreg, self.vreg[0], self.vreg[-1]))

    def slope(self, vreg):
        """dB per volt; zero outside the simulated range, where the gain is held."""
        inside = (vreg >= self.vreg[0]) & (vreg <= self.vreg[-1])
        return np.where(inside, self.curve(vreg, 1), 0.0)

    def gain(self, vreg):
        """Linear gain, interpolated on the fine grid."""
        position = np.clip(np.asarray(vreg) / GAIN_STEP, 0, self.grid.size - 1)
        index = np.minimum(position.astype(int), self.grid.size - 2)
        share = position - index
        return (1 - share) * self.table[index] + share * self.table[index + 1]

    def vreg_for(self, gain_db):
        """VREG at which the band gain reaches gain_db, by bisection on the monotonic table."""
        if not self.gain_db[0] <= gain_db <= self.gain_db[-1]:
            raise ModelError(f"a gain of {gain_db:.2f} dB lies outside the VGA's {self.gain_db[0]:.2f} to "
                             f"{self.gain_db[-1]:.2f} dB")
        low, high = self.vreg[0], self.vreg[-1]
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self.db(middle) < gain_db else (low, middle)
        return (low + high) / 2


class Quantizer:
    """Three comparators on the VGA output: +theta, 0 and -theta from the ladder, each with its own offset and
    input-referred noise. MAG is high above the upper or below the lower threshold."""

    def __init__(self, span, offset_pos, offset_zero, offset_neg, noise):
        if not span > 0 or not noise >= 0:
            raise ModelError(f"threshold span {span:g} V and noise {noise:g} V must be positive")
        self.upper = span + offset_pos
        self.zero = offset_zero
        self.lower = -span + offset_neg
        self.noise = noise

    def decide(self, x, noise_upper, noise_zero, noise_lower):
        upper = x + noise_upper > self.upper
        lower = x + noise_lower > self.lower
        sign = x + noise_zero > self.zero
        return upper | ~lower, sign

    def duty(self, sigma):
        """Expected MAG duty of a Gaussian of the given sigma at the comparators."""
        total = np.sqrt(np.asarray(sigma, float) ** 2 + self.noise ** 2)
        return ndtr(-self.upper / total) + ndtr(self.lower / total)


class Converter:
    """Current-steering OR into R1 and R2 with its RC load.

    The differential output settles towards high_v while MAG is high and towards low_v while it is low, with the
    time constant tau. Each MAG toggle moves a charge into R1's branch that acts as an extra duty of toggle_duty
    in the sample where it happens, so a stream of duty D and toggle rate f averages to
    low_v + (high_v - low_v) (D + f toggle_duty).
    """

    def __init__(self, high_v, low_v, toggle_duty, tau, response=None):
        if not high_v < 0 < low_v:
            raise ModelError(f"converter states {high_v * 1e3:.1f} and {low_v * 1e3:.1f} mV do not bracket zero "
                             f"with MAG high below it")
        if not tau > 0:
            raise ModelError(f"converter time constant {tau:g} s must be positive")
        self.high_v, self.low_v, self.toggle_duty, self.tau = high_v, low_v, toggle_duty, tau
        self.response = response

    @property
    def gain(self):
        """Output change per unit of duty, in volts (negative: MAG high pulls VCP down)."""
        return self.high_v - self.low_v

    def average(self, duty, toggle_rate):
        return self.low_v + self.gain * (duty + toggle_rate * self.toggle_duty)

    def null(self, toggle_rate):
        return -self.low_v / self.gain - toggle_rate * self.toggle_duty

    def pattern_null(self, duty_a, rate_a, duty_b, rate_b):
        """Null found as the converter bench finds it: the zero of the line through two patterns' outputs."""
        out_a, out_b = self.average(duty_a, rate_a), self.average(duty_b, rate_b)
        return duty_a - out_a * (duty_b - duty_a) / (out_b - out_a)

    def step(self, state, mag, toggled, period):
        target = self.low_v + self.gain * (mag + self.toggle_duty * toggled)
        return state + (1 - np.exp(-period / self.tau)) * (target - state)


class Integrator:
    """OTA into its integrating capacitance: the output current against the input differential and VREG, from
    DC sweeps on a regular grid, so its gain, current limit and reach come with the table."""

    def __init__(self, vdiff, vreg, current, capacitance, response=None):
        vdiff, vreg, current = np.asarray(vdiff, float), np.asarray(vreg, float), np.asarray(current, float)
        if current.shape != (vreg.size, vdiff.size):
            raise ModelError(f"integrator table is {current.shape}, {vreg.size} x {vdiff.size} expected")
        for name, axis in (("vdiff", vdiff), ("vreg", vreg)):
            steps = np.diff(axis)
            if axis.size < 3 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
                raise ModelError(f"integrator {name} axis is not a regular rising grid")
        if not capacitance > 0:
            raise ModelError(f"integrating capacitance {capacitance:g} F must be positive")
        self.vdiff, self.vreg, self.table, self.capacitance = vdiff, vreg, current, capacitance
        self.response = response

    def current(self, vdiff, vreg):
        """Bilinear in both axes, held at the edges of the table."""
        x = np.clip((np.asarray(vdiff) - self.vdiff[0]) / (self.vdiff[1] - self.vdiff[0]), 0, self.vdiff.size - 1)
        y = np.clip((np.asarray(vreg) - self.vreg[0]) / (self.vreg[1] - self.vreg[0]), 0, self.vreg.size - 1)
        i = np.minimum(x.astype(int), self.vdiff.size - 2)
        j = np.minimum(y.astype(int), self.vreg.size - 2)
        u, v = x - i, y - j
        t = self.table
        return ((1 - v) * ((1 - u) * t[j, i] + u * t[j, i + 1]) + v * ((1 - u) * t[j + 1, i] + u * t[j + 1, i + 1]))

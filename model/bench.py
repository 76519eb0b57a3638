import json
import os
import sys

import numpy as np

from measure import converter as converter_bench
from measure.waveforms import WaveformError, read_table
from tools.make_cases import BAND, band_limited, emf_rms, seed

from . import loop, spice, stability
from .blocks import Converter, Integrator, ModelError, Quantizer, Vga

BOLTZMANN = 1.380649e-23
CASES = "tests/cases/conv_patterns.sp"

# the converter bench stops after windows a and b; the model needs window c too, for the charge per toggle
CONVERTER_STOP = "tran 1n 2.09u"

# integrator offset bound: three times the 1.0 mV sigma that the row integrator_offset holds
OFFSET_BOUND = 3e-3
LEVELS_DBM = (-20, -10)
RECORDS = 4
RECORD_SAMPLES = 40000


def read_columns(path, names):
    """Columns of a wrdata file by their exact header names."""
    try:
        header, data = read_table(path)
    except WaveformError as error:
        raise spice.SimulationError(str(error)) from None
    missing = [name for name in names if name not in header]
    if missing:
        raise spice.SimulationError(f"{path}: no {', '.join(missing)} in the header {header}")
    return {name: data[:, header.index(name)] for name in names}


def complex_response(path, real, imag):
    columns = read_columns(path, ["frequency", real, imag])
    return columns["frequency"], columns[real] + 1j * columns[imag]


class Simulations:
    """The block simulations at one corner, each a deck of benches/ behind signoff's header and netlist."""

    def __init__(self, root):
        self.folder, self.header, self.netlist = spice.environment()
        self.root = root
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temperature = float(os.environ["SIGNOFF_TEMP"])

    def deck(self, name, path, params=None, replace=None):
        text = spice.assemble(os.path.join(self.root, path), self.header, self.netlist, self.root, params)
        for old, new in (replace or {}).items():
            if text.count(old) != 1:
                raise spice.SimulationError(f"{path}: '{old}' is not one line of the deck")
            text = text.replace(old, new)
        return spice.run(name, text, self.folder)

    def file(self, name):
        return os.path.join(self.folder, name)

    def converter_states(self):
        output = self.deck("converter_states", "benches/loop_model/converter_states.sp")
        states = spice.figures(output, "converter_states", ["diff_high_a_mv", "diff_high_b_mv", "diff_low_mv",
                                                            "cm_high_v", "cm_low_v", "tail_high_ua"])
        frequency, high = complex_response(self.file("converter_z_high.txt"), "real(z)", "imag(z)")
        _, low = complex_response(self.file("converter_z_low.txt"), "real(z)", "imag(z)")
        impedance = (high + low) / 2
        return states, frequency, impedance / impedance[0]

    def converter_bench(self):
        self.deck("converter", "benches/converter.sp", replace={CONVERTER_STOP: "tran 1n 2.84u"})
        try:
            return dict(converter_bench.measure(["--file", "converter.txt", "--case", CASES]))
        except WaveformError as error:
            raise spice.SimulationError(f"converter bench: {error}") from None

    def integrator(self, common_mode):
        output = self.deck("integrator", "benches/loop_model/integrator.sp", {"vcm_conv": common_mode})
        points = spice.table(output, "integrator", "integrator_ac", 2)
        dc = read_columns(self.file("integrator_dc.txt"), ["v-sweep", "iout", "v(vreg)"])
        vdiff = np.unique(np.round(dc["v-sweep"], 9))
        vreg = np.unique(np.round(dc["v(vreg)"], 9))
        if vdiff.size * vreg.size != dc["iout"].size:
            raise spice.SimulationError(f"integrator DC table holds {dc['iout'].size} points, not "
                                        f"{vdiff.size} x {vreg.size}")
        current = dc["iout"].reshape(vreg.size, vdiff.size)
        responses = []
        for index, held in points:
            frequency, gm = complex_response(self.file(f"integrator_gm_{int(index)}.txt"), "real(gm)", "imag(gm)")
            _, admittance = complex_response(self.file(f"integrator_y_{int(index)}.txt"), "real(y)", "imag(y)")
            responses.append((held, gm / admittance, admittance))
        return vdiff, vreg, current, frequency, responses

    def vga(self):
        output = self.deck("vga_gain", "benches/loop_model/vga_gain.sp")
        reach = spice.figures(output, "vga_gain", ["reach_low", "reach_high"])
        rows = np.array(spice.table(output, "vga_gain", "vga", 4))
        return reach, rows

    def comparator_noise(self):
        output = self.deck("comparator_noise", "benches/loop_model/comparator_noise.sp")
        return spice.figures(output, "comparator_noise", ["span_mv", "balance_mv", "sampling_cap_ff", "gate_gain",
                                                          "sampler_gain", "gate_noise_uv", "resistor_ohm",
                                                          "resistor_noise_nv", "mos_gate_noise_nv"])

    def comparator_offsets(self):
        output = self.deck("comparator_offset", "benches/comparator_offset.sp")
        return spice.figures(output, "comparator_offset", ["offset_pos_mv", "offset_zero_mv", "offset_neg_mv"])


def comparator_noise(noise, temperature):
    """Noise at the VGA output: the latch's own band referred through the sampler's charge gain, and the
    sampled kT/C of both sampling capacitors with the comparator-side parasitics."""
    if abs(noise["balance_mv"]) > 1.0:
        raise ModelError(f"the latch rests {noise['balance_mv']:.3g} mV off balance, so its noise gain is not "
                         f"that of the start of a decision")
    gain = noise["sampler_gain"]
    if not 0.1 < gain <= 1.0:
        raise ModelError(f"sampler gain {gain:g} outside 0.1 to 1")
    kelvin = 273.15 + temperature
    resistor_ratio = (noise["resistor_noise_nv"] * 1e-9) ** 2 / (4 * BOLTZMANN * kelvin * noise["resistor_ohm"])
    if not 0.8 < resistor_ratio < 1.25:
        raise ModelError(f"res_high_po makes {resistor_ratio:.3g} of its thermal noise, so .noise misses it")
    if not noise["mos_gate_noise_nv"] > 0:
        raise ModelError("the nfet makes no noise in .noise")
    latch = noise["gate_noise_uv"] * 1e-6 / gain
    sampled = np.sqrt(2 * BOLTZMANN * kelvin / (noise["sampling_cap_ff"] * 1e-15 * gain))
    return {"latch": latch, "sampled": sampled, "total": float(np.hypot(latch, sampled)),
            "resistor_ratio": resistor_ratio}


def time_constant(frequency, response):
    """Time constant of the dominant pole: from the -3 dB frequency of the normalized response."""
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if not below.size:
        raise ModelError("the converter's response does not fall 3 dB within the simulated band")
    k = below[0]
    corner = np.exp(np.interp(-np.log(np.sqrt(2)), -np.log(magnitude[k - 1:k + 1]), np.log(frequency[k - 1:k + 1])))
    return 1 / (2 * np.pi * corner)


def integrator_at(responses, vreg):
    """Integrator response from input differential to VREG, interpolated between the held VREG points."""
    held = np.array([point[0] for point in responses])
    if not held[0] <= vreg <= held[-1]:
        raise ModelError(f"lock VREG {vreg:.3f} V outside the integrator's AC points {held[0]:.2f} to "
                         f"{held[-1]:.2f} V")
    k = min(int(np.searchsorted(held, vreg)), held.size - 1)
    k = max(k, 1)
    share = (vreg - held[k - 1]) / (held[k] - held[k - 1])
    return (1 - share) * responses[k - 1][1] + share * responses[k][1]


def build(sim):
    """Block simulations at the corner, then the model's blocks and the figures that come from them alone."""
    states, rc_frequency, rc_response = sim.converter_states()
    bench = sim.converter_bench()
    common_mode = (states["cm_high_v"] + states["cm_low_v"]) / 2
    vdiff, vreg_axis, current, frequency, responses = sim.integrator(common_mode)
    reach, vga_rows = sim.vga()
    noise_figures = sim.comparator_noise()
    offsets = sim.comparator_offsets()

    period = loop.PERIOD
    toggle_duty = bench["charge_per_toggle_fc"] * 1e-15 / (bench["tail_ua"] * 1e-6 * period)
    tau = time_constant(rc_frequency, rc_response)
    # mag is high through a above the upper threshold and through bb below the lower one
    high = (states["diff_high_a_mv"] + states["diff_high_b_mv"]) / 2 * 1e-3
    converter = Converter(high, states["diff_low_mv"] * 1e-3, toggle_duty, tau, (rc_frequency, rc_response))
    capacitance = float(np.median([np.imag(point[2][np.argmin(np.abs(frequency - 1e4))]) / (2 * np.pi * 1e4)
                                   for point in responses]))
    integrator = Integrator(vdiff, vreg_axis, current, capacitance, (frequency, responses))
    vga = Vga(vga_rows[:, 0], vga_rows[:, 1], sim.vdd)
    noise = comparator_noise(noise_figures, sim.temperature)
    quantizer = Quantizer(noise_figures["span_mv"] * 1e-3, offsets["offset_pos_mv"] * 1e-3,
                          offsets["offset_zero_mv"] * 1e-3, offsets["offset_neg_mv"] * 1e-3, noise["total"])

    null_model = 100 * converter.pattern_null(bench["duty_a_pct"] / 100, bench["toggles_a"],
                                              bench["duty_b_pct"] / 100, bench["toggles_b"])
    parameters = {
        "vdd": sim.vdd,
        "vga": {"vreg": vga_rows[:, 0].tolist(), "gain_db": vga_rows[:, 1].tolist(),
                "gain_10mhz_db": vga_rows[:, 2].tolist(),
                "phase_10mhz_deg": vga_rows[:, 3].tolist(), "reach": [reach["reach_low"], reach["reach_high"]]},
        "quantizer": {"span": noise_figures["span_mv"] * 1e-3,
                      "offsets": [offsets["offset_pos_mv"] * 1e-3, offsets["offset_zero_mv"] * 1e-3,
                                  offsets["offset_neg_mv"] * 1e-3], "noise": noise},
        "converter": {"high_v": converter.high_v, "low_v": converter.low_v, "toggle_duty": toggle_duty, "tau": tau,
                      "response": [rc_frequency.tolist(), rc_response.real.tolist(), rc_response.imag.tolist()]},
        "integrator": {"vdiff": vdiff.tolist(), "vreg": vreg_axis.tolist(), "current": current.tolist(),
                       "capacitance": capacitance, "frequency": frequency.tolist(),
                       "responses": [[held, response.real.tolist(), response.imag.tolist()]
                                     for held, response, _ in responses]},
        "bench": bench,
        "null_model_pct": null_model,
    }
    return parameters, (vga, quantizer, converter, integrator)


def blocks_from(parameters):
    """The model's blocks from saved parameters, as make loop-check reads them."""
    q = parameters["quantizer"]
    c = parameters["converter"]
    i = parameters["integrator"]
    v = parameters["vga"]
    response = np.array(c["response"][1]) + 1j * np.array(c["response"][2])
    responses = [(held, np.array(real) + 1j * np.array(imag), None) for held, real, imag in i["responses"]]
    return (Vga(v["vreg"], v["gain_db"], parameters["vdd"]),
            Quantizer(q["span"], *q["offsets"], q["noise"]["total"]),
            Converter(c["high_v"], c["low_v"], c["toggle_duty"], c["tau"], (np.array(c["response"][0]), response)),
            Integrator(i["vdiff"], i["vreg"], np.array(i["current"]), i["capacitance"],
                       (np.array(i["frequency"]), responses)))


def records(count=RECORDS, samples=RECORD_SAMPLES, band=BAND, name="loop-record"):
    """Gaussian records of unit rms at the sample rate, white within band and zero outside it (flat 2 to 40 MHz
    unless told), one seed each, named name-1, name-2 and so on."""
    columns = []
    for index in range(count):
        rng = np.random.default_rng(seed(f"{name}-{index + 1}"))
        values = band_limited(samples, loop.PERIOD, band, rng)
        columns.append(values / np.sqrt(np.mean(values ** 2)))
    return np.array(columns).T


def settling(blocks, vdd, unit_records):
    """Worst settling time over both rails, both input levels and both offset bounds, on every record."""
    vga, quantizer, converter, integrator = blocks
    cases = [(rail, level, bound) for rail in (0.0, vdd) for level in LEVELS_DBM for bound in (-1, 1)]
    emf = np.concatenate([unit_records * emf_rms(level) for _, level, _ in cases], axis=1)
    offset = np.repeat([bound * OFFSET_BOUND for _, _, bound in cases], unit_records.shape[1])
    start = np.repeat([rail for rail, _, _ in cases], unit_records.shape[1])
    noise = loop.noise_streams("loop-comparator-noise", emf.shape[0], emf.shape[1], quantizer.noise)
    mag, trace = loop.run(emf, vga, quantizer, converter, integrator, offset, start, noise, vdd)
    duty, ends = loop.window_duty(mag)
    times = loop.settle_time(duty, ends, mag.shape[0])
    return cases, times.reshape(len(cases), -1), duty[-1].reshape(len(cases), -1), trace[-1].reshape(len(cases), -1)


def stability_figures(blocks, unit_records):
    """Lock point, static error and phase margin at each input level and offset bound."""
    vga, quantizer, converter, integrator = blocks
    frequency = np.logspace(3, 7, 1601)
    rate = stability.toggle_rate(unit_records[:, 0], converter.null(0.0))
    rows = []
    for level in LEVELS_DBM:
        for bound in (-1, 1):
            offset = bound * OFFSET_BOUND
            vreg, duty = stability.lock_point(vga, quantizer, converter, integrator, emf_rms(level), offset, rate)
            slope = stability.duty_slope(vga, quantizer, emf_rms(level), vreg)
            response = stability.response_at(frequency, integrator.response[0],
                                             integrator_at(integrator.response[1], vreg))
            gain = stability.loop_gain(frequency, slope, converter, response)
            crossover, margin = stability.phase_margin(frequency, gain)
            rows.append({"level": level, "bound": bound, "vreg": vreg, "duty": duty,
                         "static_error": 100 * (duty - converter.null(rate)), "slope_db": float(vga.slope(vreg)),
                         "crossover": crossover, "margin": margin})
    return rate, rows


def main():
    root = os.getcwd()
    try:
        sim = Simulations(root)
        parameters, blocks = build(sim)
        unit = records()
        cases, times, final_duty, final_vreg = settling(blocks, sim.vdd, unit)
    except (spice.SimulationError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # a loop that has no lock point in range, or never crosses unity, has no margin: its figure is left out, so its
    # row fails as unmeasured, while the settling figure stands. An error line would void every figure of the run
    try:
        rate, rows = stability_figures(blocks, unit)
    except ModelError as error:
        print(f"no phase margin: {error}", file=sys.stderr)
        rate, rows = None, []

    with open(sim.file("model.json"), "w") as handle:
        json.dump(parameters, handle)

    noise = parameters["quantizer"]["noise"]
    bench = parameters["bench"]
    figures = [("settle_us", times.max() * 1e6)]
    if rows:
        figures += [("phase_margin_deg", min(row["margin"] for row in rows)), ("toggle_rate", rate)]
    figures += [
        ("null_agreement_pts", abs(parameters["null_model_pct"] - bench["null_pct"])),
        ("null_model_pct", parameters["null_model_pct"]),
        ("null_bench_pct", bench["null_pct"]),
        ("converter_tau_ns", blocks[2].tau * 1e9),
        ("integrator_cap_pf", blocks[3].capacitance * 1e12),
        ("comparator_noise_latch_mv", noise["latch"] * 1e3),
        ("comparator_noise_ktc_mv", noise["sampled"] * 1e3),
        ("comparator_noise_mv", noise["total"] * 1e3),
        ("resistor_noise_ratio", noise["resistor_ratio"]),
    ]
    for rail_name, rail in (("low", 0.0), ("high", sim.vdd)):
        worst = max(times[k].max() for k, case in enumerate(cases) if case[0] == rail)
        figures.append((f"settle_from_{rail_name}_rail_us", worst * 1e6))
    figures += [("final_duty_min_pct", final_duty.min()), ("final_duty_max_pct", final_duty.max())]
    for row in rows:
        tag = f"m{-row['level']}dbm_{'plus' if row['bound'] > 0 else 'minus'}3mv"
        figures += [(f"lock_vreg_{tag}", row["vreg"]), (f"static_error_{tag}_pts", row["static_error"]),
                    (f"vga_slope_{tag}_db_per_v", row["slope_db"]), (f"crossover_{tag}_khz", row["crossover"] / 1e3),
                    (f"phase_margin_{tag}_deg", row["margin"])]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import quantizer  # noqa: E402
from measure.waveforms import WaveformError  # noqa: E402
from test_measure import EDGE, PERIOD, VDD, assert_fails, damage, measured, run, steps, write_wrdata  # noqa: E402

PH1E_FALL = 4.6e-9
PH1E_RISE = 9.45e-9
STROBE_RISE = 5.6e-9
STROBE_FALL = 9.6e-9
OUTPUT_CHANGE = 10.25e-9
PATTERN = "NPRPNRNPFPNF"
PROBES = f"{0.5 * PERIOD:g}:{PATTERN}"
START = (len(PATTERN) + 1.5) * PERIOD
FULL_SCALE = 0.2
RAMP = 40e6
SPAN = 0.09
VCMC = 1.0

# nearest thresholds +90, +90, 0, 0, -90, -90, none (within 5 mV), none, +90, -90, +90, 0, +90
LEVELS = [0.15, 0.06, 0.03, -0.02, -0.07, -0.2, 0.092, -0.003, 0.2, -0.12, 0.082, -0.007, 0.11]


def sampler_file(folder, delay=-0.25e-9, gain=0.75, offset=2e-3, levels=None, slopes=None, memory=0.0,
                 skew=0.0, droops=None, held_error=None, decided=None, full_slope=0.0, kick=False):
    """A quantizer run: probes, then IF samples taken delay after PH1E falls and held as -gain x + offset.

    memory shifts a probe's held value toward the previous probe's sign, and skew shifts every ramp's
    held value alike, as an offset that only the direction average removes. full_slope makes the
    full-scale probes still grow at the aperture, as after a kick, so that their level where PH1E falls
    differs from the sampled one; kick turns each falling ramp back through its sampled value just after
    PH1E falls, as the sampler's own kick does.
    """
    levels = list(LEVELS * 8 if levels is None else levels)
    count = len(PATTERN) + 1 + len(levels)
    slopes = np.resize([30e6, -30e6] if slopes is None else slopes, len(levels))
    droops = np.zeros(count) if droops is None else np.resize(droops, count)
    held_error = np.zeros(count) if held_error is None else np.resize(held_error, count)

    # value and slope of x at each aperture instant
    value, slope, extra = [], [], []
    for index, kind in enumerate(PATTERN):
        if kind in "PN":
            value.append(FULL_SCALE if kind == "P" else -FULL_SCALE)
            slope.append(full_slope if kind == "P" else -full_slope)
            extra.append(0.0)
        else:
            direction = 1 if kind == "R" else -1
            value.append(-direction * RAMP * 0.1e-9)
            slope.append(direction * RAMP)
            before = 1 if PATTERN[index - 1] == "P" else -1
            extra.append(before * memory + skew)
    value.append(0.0)
    slope.append(0.0)
    extra.append(0.0)
    value += levels
    slope += list(slopes)
    extra += [0.0] * len(levels)
    value, slope = np.array(value), np.array(slope)
    held = -gain * value + offset + np.array(extra) + held_error

    start = 0.5 * PERIOD
    falls = start + np.arange(count) * PERIOD + PH1E_FALL
    apertures = falls + delay
    x_time = np.ravel(np.column_stack([apertures - 1e-9, apertures + 1e-9]))
    x_value = np.ravel(np.column_stack([value - slope * 1e-9, value + slope * 1e-9]))
    x_time = np.concatenate([[0.0], x_time])
    x_value = np.concatenate([[0.0], x_value])
    if kick:
        ramps = np.array([kind == "F" for kind in PATTERN] + [False] * (count - len(PATTERN)))
        x_time = np.concatenate([x_time, apertures[ramps] - 0.1e-9, apertures[ramps] + 0.1e-9,
                                 falls[ramps] + 0.3e-9])
        x_value = np.concatenate([x_value, value[ramps] - slope[ramps] * 0.1e-9,
                                  value[ramps] + slope[ramps] * 0.1e-9,
                                  value[ramps] - np.sign(slope[ramps]) * 5e-3])
        order = np.argsort(x_time)
        x_time, x_value = x_time[order], x_value[order]

    changes = np.sort(np.concatenate([falls, falls - PH1E_FALL + PH1E_RISE]))
    waves = {"ph1e": steps(VDD, changes, np.resize([0.0, VDD], changes.size))}
    strobe_changes = np.sort(np.concatenate([falls - PH1E_FALL + STROBE_RISE, falls - PH1E_FALL + STROBE_FALL]))
    waves["strobe"] = steps(0.0, strobe_changes, np.resize([VDD, 0.0], strobe_changes.size))
    waves["outp"] = (x_time, 0.9 + x_value / 2)
    waves["outn"] = (x_time, 0.9 - x_value / 2)

    hold_changes = np.sort(np.concatenate([falls + 0.2e-9, falls - PH1E_FALL + PH1E_RISE]))
    hold = steps(0.0, hold_changes, np.ravel(np.column_stack([held, np.zeros(count)])))
    waves["xp"] = (hold[0], VCMC + hold[1] / 2)
    waves["xn"] = (hold[0], VCMC - hold[1] / 2)

    dips = falls - PH1E_FALL + STROBE_RISE
    span_time = np.concatenate([[0.0], np.ravel(np.column_stack([dips, dips + 0.3e-9, dips + 1e-9]))])
    span_value = np.concatenate([[SPAN], np.ravel(np.column_stack([np.full(count, SPAN), SPAN - droops,
                                                                    np.full(count, SPAN)]))])
    waves["rh"] = (span_time, 0.9 + span_value / 2)
    waves["rl"] = (span_time, 0.9 - span_value / 2)

    sign = value > 0
    mag = np.abs(value) > SPAN
    if decided is not None:
        sign, mag = decided(value, sign, mag)
    outputs = start + np.arange(count) * PERIOD + OUTPUT_CHANGE
    waves["sign"] = steps(0.0, outputs, VDD * sign.astype(float))
    waves["mag"] = steps(0.0, outputs, VDD * mag.astype(float))

    end = start + (count + 1) * PERIOD
    grid = [np.arange(0, end, 0.25e-9)] + [np.clip(wave[0], 0, end) for wave in waves.values()]
    time = np.unique(np.round(np.concatenate(grid), 13))
    vectors = {name: np.interp(time, *wave) for name, wave in waves.items()}
    write_wrdata(folder / "quantizer.txt", time, vectors)


def figures_of(monkeypatch, folder, *args):
    return measured(monkeypatch, "quantizer", folder, "--start", f"{START:g}", "--probes", PROBES, *args)


# aperture

@pytest.mark.parametrize("delay", [-0.25e-9, -0.6e-9, 0.1e-9])
def test_aperture_is_found_from_the_probes(tmp_path, monkeypatch, delay):
    sampler_file(tmp_path, delay=delay)
    figures = figures_of(monkeypatch, tmp_path)
    assert figures["aperture_ns"] == pytest.approx(delay * 1e9, abs=2e-3)
    assert figures["sampler_gain"] == pytest.approx(0.75, rel=1e-3)
    assert figures["probe_slope_mv_ns"] == pytest.approx(RAMP * 1e-6, rel=1e-3)
    assert figures["errors"] == 0
    assert figures["sample_error_mv"] < 0.05


def test_memory_cancels_between_probes_after_either_sign(tmp_path, monkeypatch):
    sampler_file(tmp_path, memory=3e-3)
    figures = figures_of(monkeypatch, tmp_path)
    assert figures["aperture_ns"] == pytest.approx(-0.25, abs=2e-3)


def test_aperture_far_before_ph1e_is_found_when_the_full_scale_probes_still_grow(tmp_path, monkeypatch):
    # a gain fitted where PH1E falls reads 0.69, which puts the ramps after a full-scale decision more than
    # 1.5 ns from PH1E's fall
    sampler_file(tmp_path, delay=-1.3e-9, memory=20e-3, full_slope=30e6)
    figures = figures_of(monkeypatch, tmp_path)
    assert figures["aperture_ns"] == pytest.approx(-1.3, abs=2e-3)
    assert figures["sampler_gain"] == pytest.approx(0.75, rel=1e-3)
    assert figures["errors"] == 0


def test_ramp_turned_back_by_the_kick_is_read_where_it_was_sampled(tmp_path, monkeypatch):
    sampler_file(tmp_path, kick=True)
    figures = figures_of(monkeypatch, tmp_path)
    assert figures["aperture_ns"] == pytest.approx(-0.25, abs=2e-3)


def test_probes_that_fit_best_at_the_edge_of_the_search_fail(tmp_path, monkeypatch):
    sampler_file(tmp_path, delay=-0.25e-9)
    monkeypatch.setattr(quantizer, "APERTURE_SPAN", 0.1e-9)
    with pytest.raises(WaveformError, match="edge of the aperture search"):
        figures_of(monkeypatch, tmp_path)


def test_probe_offset_cancels_between_directions(tmp_path, monkeypatch):
    sampler_file(tmp_path, skew=3e-3)
    figures = figures_of(monkeypatch, tmp_path)
    # 3 mV at a gain of 0.75 on 40 mV/ns is 0.1 ns, in opposite senses
    assert figures["aperture_rising_ns"] == pytest.approx(-0.35, abs=3e-3)
    assert figures["aperture_falling_ns"] == pytest.approx(-0.15, abs=3e-3)
    assert figures["aperture_ns"] == pytest.approx(-0.25, abs=2e-3)


def test_samples_are_judged_at_the_aperture(tmp_path, monkeypatch):
    # 10 mV beyond +90 mV at the aperture, 10 mV inside it where PH1E falls
    levels = [0.1] + LEVELS * 8
    sampler_file(tmp_path, delay=-0.25e-9, levels=levels, slopes=[-80e6] + [30e6, -30e6] * 60)
    figures = figures_of(monkeypatch, tmp_path)
    assert figures["errors"] == 0

    def late(value, sign, mag):
        mag = mag.copy()
        mag[len(PATTERN) + 1] = False
        return sign, mag
    sampler_file(tmp_path, delay=-0.25e-9, levels=levels, slopes=[-80e6] + [30e6, -30e6] * 60, decided=late)
    assert figures_of(monkeypatch, tmp_path)["errors"] == 1


# ladder span

@pytest.mark.parametrize("droops, expected", [([0.5e-3, 1.5e-3, 0.2e-3], 1.5), ([1.5e-3, 0.5e-3, 0.2e-3], 1.5),
                                              ([3e-3, 0.0, 0.0], 3.0)])
def test_droop_is_the_largest_dip_during_a_decision(tmp_path, monkeypatch, droops, expected):
    count = len(PATTERN) + 1 + 13 * 8
    dips = np.zeros(count)
    dips[len(PATTERN) + 1 + 20:len(PATTERN) + 1 + 23] = droops
    sampler_file(tmp_path, droops=dips)
    figures = figures_of(monkeypatch, tmp_path)
    assert figures["droop_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["span_mv"] == pytest.approx(90.0, abs=1e-3)


def test_droop_helper_reads_the_window_after_strobe():
    time = np.array([0.0, 1e-9, 1.2e-9, 2e-9, 3e-9, 10e-9])
    span = np.array([0.09, 0.09, 0.087, 0.09, 0.08, 0.08])
    assert quantizer.droop(time, span, [0.5e-9], [1e-9], window=1e-9) == pytest.approx(3e-3)


# sampled values

@pytest.mark.parametrize("errors, expected", [([0.0, 4e-3, -1e-3], 4.0 / 0.75), ([0.0, -1e-3, 4e-3], 4.0 / 0.75)])
def test_largest_sample_error_in_either_order(tmp_path, monkeypatch, errors, expected):
    count = len(PATTERN) + 1 + 13 * 8
    held_error = np.zeros(count)
    held_error[len(PATTERN) + 1 + 30:len(PATTERN) + 1 + 33] = errors
    sampler_file(tmp_path, held_error=held_error)
    assert figures_of(monkeypatch, tmp_path)["sample_error_mv"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("sampled, ideal, expected", [
    ([0.1, 0.0, -0.1, 0.05], [0.097, 0.001, -0.1, 0.05], (3.0, 3.0, 1.0, 0.0)),
    ([0.097, 0.001, -0.1, 0.05], [0.1, 0.0, -0.1, 0.05], (3.0, 3.0, 1.0, 0.0)),
    ([0.1, 0.0, -0.1, -0.105], [0.1, 0.0, -0.098, -0.1], (5.0, 0.0, 0.0, 5.0)),
])
def test_largest_errors_at_each_threshold(sampled, ideal, expected):
    worst = quantizer.largest_errors(sampled, ideal, 0.09)
    assert (worst["sample_error_mv"], worst["sample_error_pos_mv"], worst["sample_error_zero_mv"],
            worst["sample_error_neg_mv"]) == pytest.approx(expected)


def test_if_slope_is_the_steepest_before_the_aperture(tmp_path, monkeypatch):
    sampler_file(tmp_path, slopes=[30e6, -30e6, 70e6, -45e6])
    assert figures_of(monkeypatch, tmp_path)["if_slope_mv_ns"] == pytest.approx(70.0, rel=1e-3)


# counts

def test_counts_each_threshold(tmp_path, monkeypatch):
    sampler_file(tmp_path)
    figures = figures_of(monkeypatch, tmp_path)
    assert {key: figures[key] for key in ("errors", "judged", "judged_pos", "judged_zero", "judged_neg")} == {
        "errors": 0, "judged": 84, "judged_pos": 38, "judged_zero": 23, "judged_neg": 23}


def test_wrong_sign_is_an_error(tmp_path, monkeypatch):
    def flipped(value, sign, mag):
        sign = sign.copy()
        sign[len(PATTERN) + 1 + 3] ^= True
        return sign, mag
    sampler_file(tmp_path, decided=flipped)
    assert figures_of(monkeypatch, tmp_path)["errors"] == 1


@pytest.mark.parametrize("levels, message", [
    ([0.03, 0.003, 0.15, -0.15, -0.002] * 21, "60 samples judged, at least 80"),
    ([0.03, -0.03, 0.15, -0.02] * 26, "0 samples judged near the - threshold"),
    ([0.03, -0.03, -0.15, 0.02] * 26, "0 samples judged near the \\+ threshold"),
])
def test_too_few_judged_fails(tmp_path, levels, message):
    sampler_file(tmp_path, levels=levels)
    done, _ = run("quantizer", tmp_path, "--start", f"{START:g}", "--probes", PROBES)
    assert_fails(done, message)


# garbled input

@pytest.mark.parametrize("probes, message", [
    (f"{0.5 * PERIOD:g}:NPRPNRNPXPNF", "letters"),
    (f"{0.5 * PERIOD:g}", "letters"),
    ("early:NPRF", "not a number"),
    (f"{0.5 * PERIOD:g}:PNRPNRNPFPNF", "full-scale probe"),
    (f"{0.5 * PERIOD:g}:NPRPNRNPRPNR", "falling ramp|passes"),
    (f"{1.5 * PERIOD:g}:NPRPNRNPFPNF", "inside the probes|full-scale|passes"),
])
def test_probes_that_do_not_match_the_run_fail(tmp_path, probes, message):
    sampler_file(tmp_path)
    done, _ = run("quantizer", tmp_path, "--start", f"{START:g}", "--probes", probes)
    assert_fails(done, message)


def test_missing_full_scale_sign_fails():
    with pytest.raises(WaveformError, match="both signs"):
        quantizer.sampler_gain([0.2, 0.21], [-0.15, -0.16])


def test_strobe_missing_between_instants_fails():
    with pytest.raises(WaveformError, match="no STROBE rise between"):
        quantizer.following(np.array([0.0, 10e-9, 20e-9]), [1e-9, 15e-9, 25e-9, 26e-9][::2])


@pytest.mark.parametrize("how, message", [
    ("missing", "not found"),
    ("cut last line", "cut"),
    ("half the rows", "needed|outside the waveform"),
    ("non-numeric field", "garbled"),
    ("no held node", "missing"),
])
def test_damaged_file_fails_without_figures(tmp_path, how, message):
    sampler_file(tmp_path)
    path = tmp_path / "quantizer.txt"
    if how == "no held node":
        path.write_text(path.read_text().replace("v(xdut.xp)", "v(xdut.other)", 1))
    else:
        damage(path, how)
    done, _ = run("quantizer", tmp_path, "--start", f"{START:g}", "--probes", PROBES)
    assert_fails(done, message)


def test_valid_file_prints_every_figure(tmp_path):
    sampler_file(tmp_path)
    done, figures = run("quantizer", tmp_path, "--start", f"{START:g}", "--probes", PROBES)
    assert done.returncode == 0, done.stderr
    assert set(figures) >= {"errors", "aperture_ns", "droop_mv", "sample_error_mv", "judged_pos", "judged_neg"}

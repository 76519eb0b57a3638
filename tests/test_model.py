import os

import numpy as np
import pytest

from model import bench, loop, narrowband, spice, stability
from model.blocks import Converter, Integrator, ModelError, Quantizer, Vga
from tools.make_cases import emf_rms

VDD = 1.8


def ideal_blocks(offset_gain=None):
    """A loop of known answer: a VGA rising 60 dB/V, thresholds at +/-90 mV without offset or noise, a converter
    nulling at 40 % with no toggle charge, and an OTA of 10 uS into 15 pF whose gain is set by offset_gain."""
    vreg = np.linspace(0.0, VDD, 46)
    vga = Vga(vreg, np.clip(60 * (vreg - 1.2), -10, 20), VDD)
    quantizer = Quantizer(0.09, 0.0, 0.0, 0.0, 0.0)
    frequency = np.logspace(3, 8, 51)
    converter = Converter(-0.3, 0.2, 0.0, 200e-9, (frequency, 1 / (1 + 2j * np.pi * frequency * 200e-9)))
    vdiff = np.linspace(-0.3, 0.3, 121)
    axis = np.linspace(0.0, VDD, 19)
    slope = 0.0 if offset_gain is None else offset_gain
    current = 10e-6 * 0.1 * np.tanh((vdiff[None, :] - slope * (axis[:, None] - VDD / 2)) / 0.1)
    return vga, quantizer, converter, Integrator(vdiff, axis, current, 15e-12)


def test_ideal_loop_settles_to_the_converter_null():
    blocks = ideal_blocks()
    unit = bench.records(2, 30000)
    emf = unit * emf_rms(-15)
    noise = np.zeros((3,) + emf.shape)
    mag, trace = loop.run(emf, *blocks, 0.0, [0.0, VDD], noise, VDD)
    duty, ends = loop.window_duty(mag)
    assert np.all(np.abs(duty[-4:] - 40.0) < 1.0)
    vreg, locked = stability.lock_point(*blocks, emf_rms(-15), 0.0, 0.46)
    assert locked == pytest.approx(0.40, abs=1e-4)
    assert np.all(np.abs(trace[-1] - vreg) < 0.02)


def test_finite_gain_leaves_a_static_error_of_the_right_sign():
    # the OTA balances at a positive input when VREG sits above mid-supply, so the duty settles below the null
    blocks = ideal_blocks(offset_gain=0.01)
    vreg, duty = stability.lock_point(*blocks, emf_rms(-15), 0.0, 0.46)
    assert vreg > VDD / 2
    assert duty < 0.40 - 0.005


def test_gaussian_record_at_0p9_sigma_gives_36p81_percent():
    unit = bench.records(4, 40000)
    duty = np.mean(np.abs(unit) > 0.9)
    # neighbouring samples of a 2 to 40 MHz record at 100 MS/s are correlated, so allow twice the binomial sigma
    sigma = 2 * np.sqrt(0.3681 * 0.6319 / unit.size)
    assert abs(duty - 0.36812) < 4 * sigma


def test_quantizer_duty_is_the_gaussian_tail_at_0p9_sigma():
    quantizer = Quantizer(0.09, 0.0, 0.0, 0.0, 0.0)
    assert quantizer.duty(0.1) == pytest.approx(0.368120, abs=1e-6)


def test_window_counter_counts_a_known_stream_exactly():
    stream = (np.arange(16384) % 8) < 3
    duty, ends = loop.window_duty(stream[:, None])
    assert np.all(duty == 37.5)
    assert list(ends[:3]) == [4096, 5120, 6144]

    burst = np.zeros(12288, bool)
    burst[:4096] = True
    duty, _ = loop.window_duty(burst[:, None])
    assert list(duty[:5, 0]) == [100.0, 75.0, 50.0, 25.0, 0.0]


def test_a_record_shorter_than_a_window_fails():
    with pytest.raises(ModelError, match="holds no 4096-sample window"):
        loop.window_duty(np.zeros((4095, 1), bool))


def test_settle_time_in_both_orders_and_an_unsettled_record():
    ends = np.array([4096, 5120, 6144, 7168])
    early = [20.0, 36.0, 37.0, 36.5]
    late = [20.0, 30.0, 30.0, 36.5]
    never = [36.0, 36.0, 36.0, 33.0]
    times = loop.settle_time(np.array([early, late, never]).T, ends, 8000)
    assert times[0] == pytest.approx(5120 * loop.PERIOD)
    assert times[1] == pytest.approx(7168 * loop.PERIOD)
    assert times[2] == pytest.approx(8000 * loop.PERIOD)
    swapped = loop.settle_time(np.array([late, early]).T, ends, 8000)
    assert swapped.max() == times[:2].max()


def test_phase_margin_of_an_integrator_with_one_pole_matches_its_closed_form():
    gain, pole = 2 * np.pi * 150e3, 2 * np.pi * 600e3
    frequency = np.logspace(4, 7, 3001)
    s = 2j * np.pi * frequency
    crossover, margin = stability.phase_margin(frequency, gain / s / (1 + s / pole))
    # |L| = 1 where w^2 (1 + w^2/p^2) = K^2
    w = np.sqrt((-pole ** 2 + np.sqrt(pole ** 4 + 4 * pole ** 2 * gain ** 2)) / 2)
    assert crossover == pytest.approx(w / (2 * np.pi), rel=1e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(w / pole)), abs=0.05)


def test_a_loop_that_never_crosses_unity_fails():
    frequency = np.logspace(4, 7, 301)
    with pytest.raises(ModelError, match="does not cross unity"):
        stability.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))


def test_converter_null_from_its_states_and_toggles():
    converter = Converter(-0.312, 0.182, 0.0055, 250e-9)
    assert converter.null(0.0) == pytest.approx(0.182 / 0.494)
    assert converter.null(0.45) == pytest.approx(0.182 / 0.494 - 0.45 * 0.0055)
    # two patterns on either side find the same null as the closed form when their toggle rates agree
    assert converter.pattern_null(0.32, 0.45, 0.40, 0.45) == pytest.approx(converter.null(0.45))


def test_integrator_table_is_bilinear_and_held_at_its_edges():
    vdiff = np.array([-0.1, 0.0, 0.1])
    vreg = np.array([0.0, 1.0, 2.0])
    current = 1e-6 * (vdiff[None, :] * 10 + vreg[:, None])
    integrator = Integrator(vdiff, vreg, current, 1e-12)
    assert integrator.current(0.05, 0.5) == pytest.approx(1e-6 * (0.5 + 0.5))
    assert integrator.current(0.5, 3.0) == pytest.approx(1e-6 * (1.0 + 2.0))


def test_figures_and_tables_of_garbled_simulator_output_fail():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.figures("gain_db = 1.2.3\n", "deck", ["gain_db"])
    with pytest.raises(spice.SimulationError, match="no gain_db"):
        spice.figures("gain = 3\n", "deck", ["gain_db"])
    with pytest.raises(spice.SimulationError, match="printed twice"):
        spice.figures("gain_db = 3\ngain_db = 4\n", "deck", ["gain_db"])
    with pytest.raises(spice.SimulationError, match="has 2 values, 3 expected"):
        spice.table("table vga 1 2 3\ntable vga 1 2\n", "deck", "vga", 3)
    with pytest.raises(spice.SimulationError, match="no rows"):
        spice.table("", "deck", "vga", 3)


def test_garbled_or_missing_wrdata_file_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep iout\n 0.1 2e-6\n 0.2 nonsense\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        bench.read_columns(str(path), ["v-sweep", "iout"])
    with pytest.raises(spice.SimulationError, match="not found"):
        bench.read_columns(str(tmp_path / "absent.txt"), ["iout"])
    path.write_text(" v-sweep iout\n 0.1 2e-6\n")
    with pytest.raises(spice.SimulationError, match="no vreg"):
        bench.read_columns(str(path), ["vreg"])


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not a valid"):
        spice.run("broken", "broken deck\nr1 a\nv1 b 0 1\nr2 b 0 1k\n.control\nop\n.endc\n.end\n", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="rror"):
        spice.run("missing", "missing vector\nv1 b 0 1\nr2 b 0 1k\n.control\nop\nlet x = v(nowhere)\n"
                  "echo \"x = $&x\"\n.endc\n.end\n", str(tmp_path))


def test_the_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError, match="not set"):
        spice.environment()


def test_time_constant_of_a_single_pole():
    frequency = np.logspace(3, 8, 101)
    tau = 250e-9
    assert bench.time_constant(frequency, 1 / (1 + 2j * np.pi * frequency * tau)) == pytest.approx(tau, rel=0.01)


# narrowband IF

def test_flat_records_keep_their_seeds():
    assert np.array_equal(bench.records(2, 5000), bench.records(2, 5000, (2e6, 40e6), "loop-record"))


@pytest.mark.parametrize("width", narrowband.WIDTHS)
def test_narrow_records_lie_in_their_band(width):
    low, high = narrowband.narrow_band(width)
    assert (low + high) / 2 == narrowband.CENTRE and high - low == pytest.approx(width)
    unit = bench.records(1, 20000, (low, high), "test-narrow")
    assert np.sqrt(np.mean(unit ** 2)) == pytest.approx(1.0)
    power = np.abs(np.fft.rfft(unit[:, 0])) ** 2
    frequency = np.fft.rfftfreq(unit.shape[0], loop.PERIOD)
    assert power[(frequency >= low) & (frequency <= high)].sum() > (1 - 1e-9) * power.sum()
    assert np.array_equal(unit, bench.records(1, 20000, (low, high), "test-narrow"))
    assert not np.array_equal(unit, bench.records(1, 20000, (low, high), "test-other"))


def test_every_case_fits_the_input_band():
    labels = [label for label, _, _ in narrowband.cases()]
    assert len(set(labels)) == len(labels) == len(narrowband.WIDTHS) + 1
    for _, (low, high), _ in narrowband.cases():
        assert 2e6 <= low < high <= 40e6


def test_scatter_known_answer():
    duty = np.array([36.8, 39.8, 33.8, 36.8])
    mean, rms, outside = narrowband.scatter(duty)
    assert mean == pytest.approx(36.8)
    assert rms == pytest.approx(np.sqrt(4.5))
    assert outside == 0.5


def test_a_narrow_band_scatters_more_than_the_flat_band_at_a_fixed_gain():
    samples = 100 * 1024 + 3072
    flat = bench.records(1, samples, (2e6, 40e6), "test-flat")
    narrow = bench.records(1, samples, narrowband.narrow_band(2e6), "test-narrow")
    flat_duty, _ = loop.window_duty(narrowband.fixed_gain(flat))
    narrow_duty, _ = loop.window_duty(narrowband.fixed_gain(narrow))
    # about 0.8 and 3 points rms
    assert flat_duty.std() < 1.2 < 2.0 < narrow_duty.std()
    assert abs(flat_duty.mean() - 36.81) < 0.5


def test_lock_figures_count_the_falls():
    duty = 100 * np.array([1500, 1500, 1404, 1500, 1500, 1302, 1500]) / 4096
    assert narrowband.lock_figures(duty, hold=loop.BAND, release=1) == (pytest.approx(2 / 7), 2)
    assert narrowband.lock_figures(duty) == (pytest.approx(4 / 7), 1)


def test_first_fall_from_a_window_on():
    duty = 100 * np.array([1500, 1500, 1302, 1500, 1500, 1500, 1404, 1404, 1404, 1404, 1500]) / 4096
    assert narrowband.first_fall(duty, 1) == 2
    assert narrowband.first_fall(duty, 3) == 9
    assert narrowband.first_fall(duty, 3, hold=loop.BAND, release=1) == 6
    assert narrowband.first_fall(duty, 10) is None


def test_offset_for_moves_the_ideal_loop_to_the_duty_asked_for():
    blocks = ideal_blocks()
    for duty in (0.32, 0.48):
        offset = narrowband.offset_for(blocks, emf_rms(-15), 0.46, duty)
        assert (offset > 0) == (duty > 0.40)
        assert stability.lock_point(*blocks, emf_rms(-15), offset, 0.46)[1] == pytest.approx(duty, abs=1e-4)
    with pytest.raises(ModelError, match="no offset"):
        narrowband.offset_for(blocks, emf_rms(-15), 0.46, 0.48, bound=1e-3)


def test_narrowband_without_a_loop_model_run_fails(tmp_path, capsys):
    assert narrowband.main(["--runs", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import reduce_netlist  # noqa: E402

# a cell as Magic writes it: one transistor in two fingers, the second with drain and source exchanged, a
# shorted dummy, a MIM, and capacitors to a supply and between signal nets
EXTRACTED = """* cell, extracted by Magic
.subckt cell VDD VSS A B Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.25
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.25
X2 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2
+ l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.25
X4 A B sky130_fd_pr__cap_mim_m3_1 l=9.2 w=9.2
C0 A VSS 5.0e-15
C1 A B 0.1e-15
C2 A Y 1.0e-15
C3 Y VDD 2.0e-15
C4 A VSS 1.0e-15
.ends
"""


def reduced(tmp_path, text=EXTRACTED, *args):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    target = tmp_path / "out" / "cell.spice"
    assert reduce_netlist.main([str(source), str(target), *args]) == 0
    return target.read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def caps(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


def parameter(words, name):
    return float(re.search(rf"\b{name}=(\S+)", " ".join(words)).group(1))


def test_fingers_merge_with_their_junctions_in_either_orientation(tmp_path):
    mos = [words for words in devices(reduced(tmp_path)) if "nfet" in words[5]]
    assert len(mos) == 1
    words = mos[0]
    assert words[1:5] == ["VSS", "A", "Y", "VSS"]
    assert parameter(words, "w") == pytest.approx(20)
    assert parameter(words, "l") == pytest.approx(0.25)
    # VSS is the drain after the pair is ordered: X0's source side and X1's drain side
    assert parameter(words, "ad") == pytest.approx(1.45 + 1.45)
    assert parameter(words, "as") == pytest.approx(2.9 + 2.9)
    assert parameter(words, "pd") == pytest.approx(10.29 + 10.29)
    assert parameter(words, "ps") == pytest.approx(20.58 + 20.58)


def test_shorted_dummy_is_dropped_and_other_devices_kept(tmp_path):
    text = reduced(tmp_path)
    assert len(devices(text)) == 3
    assert "sky130_fd_pr__cap_mim_m3_1 l=9.2 w=9.2" in text
    assert any("pfet" in words[5] and parameter(words, "l") == pytest.approx(0.15) for words in devices(text))


def test_small_coupling_splits_to_vss_and_each_net_keeps_its_total(tmp_path):
    found = caps(reduced(tmp_path))
    assert ("A", "B") not in found
    assert found[("A", "VSS")] == pytest.approx(6.1e-15)
    assert found[("B", "VSS")] == pytest.approx(0.1e-15)
    assert found[("A", "Y")] == pytest.approx(1.0e-15)
    assert found[("VDD", "Y")] == pytest.approx(2.0e-15)


def test_keep_sets_which_couplings_stay(tmp_path):
    found = caps(reduced(tmp_path, EXTRACTED, "--keep", "0.05e-15"))
    assert found[("A", "B")] == pytest.approx(0.1e-15)
    assert found[("A", "VSS")] == pytest.approx(6.0e-15)


def test_output_names_its_generator(tmp_path):
    first = reduced(tmp_path).splitlines()[0]
    assert "written by tools/reduce_netlist.py" in first


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("C2 A Y 1.0e-15", "C2 A Y"), "capacitor without a value"),
    (EXTRACTED.replace("C2 A Y 1.0e-15", "C2 A Y lots"), "not a number"),
    (EXTRACTED.replace(".ends\n", ""), "no complete .subckt"),
    (EXTRACTED.replace(" w=10 l=0.25\nX1", " l=0.25\nX1"), "transistor without w"),
    ("* empty\n", "no complete .subckt"),
])
def test_garbled_extraction_fails(tmp_path, capsys, text, message):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    assert reduce_netlist.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_missing_extraction_fails(tmp_path, capsys):
    assert reduce_netlist.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "error:" in capsys.readouterr().err

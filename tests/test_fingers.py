import pytest

from meas import fingers
from meas.errors import MeasurementError

NETLIST = """* extracted
.subckt csa_core in vref tail f1 f2
X0 tail in f1 tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X1 f1 in tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=1
X2 tail in f1 tail sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.145 as=2.9 ps=20.29 w=20 l=1
X3 f2 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X4 tail in f1 tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=10 l=1
Cw0 f1 in 6.3535e-13
X5 in fb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
.subckt other a b
X6 a b a a sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1 l=1
X7 a b a a sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1 l=1
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xf")]


def test_parallel_fingers_become_one_instance():
    merged = devices(fingers.merge(NETLIST, "csa_core"))
    assert len(merged) == 4
    first = merged[0]
    assert first[1:6] == ["tail", "in", "f1", "tail", "sky130_fd_pr__pfet_g5v0d10v5"]
    assert "m=2" in first and "ad=2.175" in first and "w=20" in first
    assert [d[1:5] for d in merged[1:]] == [["f1", "in", "tail", "tail"], ["f2", "vref", "tail", "tail"],
                                             ["tail", "in", "f1", "tail"]]
    assert "w=10" in merged[3] and "m=1" in merged[3]


def test_other_lines_and_cells_are_kept():
    text = fingers.merge(NETLIST, "csa_core")
    assert "Cw0 f1 in 6.3535e-13" in text
    assert "X5 in fb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2" in text
    assert text.count("sky130_fd_pr__nfet_g5v0d10v5") == 2


def test_spice_suffixes():
    assert fingers.number("2.4592k") == pytest.approx(2459.2)
    assert fingers.number("1.5u") == pytest.approx(1.5e-6)
    assert fingers.number("3meg") == pytest.approx(3e6)
    with pytest.raises(MeasurementError):
        fingers.number("12x")


def test_missing_cell_or_garbled_device_fails():
    with pytest.raises(MeasurementError):
        fingers.merge(NETLIST, "nokit_core")
    with pytest.raises(MeasurementError):
        fingers.merge(NETLIST.replace("ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1\nX1", "ad=2.9 pd=20.29 as=2.9 ps=20.29 l=1\nX1"), "csa_core")
    with pytest.raises(MeasurementError):
        fingers.merge(NETLIST.replace(".ends\n.subckt other", ".subckt other"), "other_missing")

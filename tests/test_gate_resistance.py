import pytest

from meas import gate_resistance as rg
from meas.errors import MeasurementError


@pytest.fixture
def kit(cases):
    return rg.kit_resistances((cases / "magic_extract_typical.tech").read_text())


def device(cases, name):
    return rg.fingers(rg.read_mag((cases / name).read_text()))


def test_typical_block_is_read(kit):
    assert kit == rg.Kit(poly=48.2, metal1=0.125, licon=152.0, mcon=9.3)


def test_missing_value_fails(cases):
    text = (cases / "magic_extract_typical.tech").read_text().replace(" contact mcon\t\t\t  9300\n", "", 1)
    with pytest.raises(MeasurementError):
        rg.kit_resistances(text)


def test_fingers_of_the_generated_cell(cases):
    fingers = device(cases, "pair_two_ends.mag")
    assert len(fingers) == 2
    assert fingers[0].width == pytest.approx(20) and fingers[0].length == pytest.approx(1)
    assert fingers[0].ends == 2 and fingers[0].licon_cuts == 2 and fingers[0].mcon_cuts == 2
    assert fingers[0].access == pytest.approx(0.235)
    assert device(cases, "pair_one_end.mag")[0].ends == 1


def test_both_ends_count_a_twelfth(kit, cases):
    # 48.2 * 20 / 12 + (48.2 * 0.235 + 152 / 2 + 9.3 / 2) / 2 per finger, two in parallel,
    # and a 2.87 um bar of 1 um at each end fed from one end
    finger = 48.2 * 20 / 12 + (48.2 * 0.235 + 76 + 4.65) / 2
    expected = finger / 2 + 0.125 * 2.87 / 3 / 2
    assert rg.device_ohm(kit, device(cases, "pair_two_ends.mag")) == pytest.approx(expected, rel=1e-3)


def test_one_end_counts_a_third(kit, cases):
    finger = 48.2 * 20 / 3 + 48.2 * 0.235 + 76 + 4.65
    expected = finger / 2 + 0.125 * 2.87 / 3
    one = rg.device_ohm(kit, device(cases, "pair_one_end.mag"))
    assert one == pytest.approx(expected, rel=1e-3)
    assert one > 3 * rg.device_ohm(kit, device(cases, "pair_two_ends.mag"))


def test_sides_follow_their_own_gate_nets(kit, cases):
    netlist = (cases / "pair_fingers.spice").read_text()
    counted = rg.devices_by_gate(netlist, 20, 1, 2)
    assert counted["in"] == 2 and counted["vref"] == 1 and counted["tail"] == 1
    swapped = rg.devices_by_gate(netlist.replace(" in ", " x ").replace(" vref ", " in ").replace(" x ", " vref "), 20, 1, 2)
    assert swapped["in"] == 1 and swapped["vref"] == 2
    one = device(cases, "pair_two_ends.mag")
    assert rg.side_ohm(kit, one, counted["vref"]) == pytest.approx(2 * rg.side_ohm(kit, one, counted["in"]))


def test_command_prints_both_sides(cases, capsys):
    code = rg.main(["--tech", str(cases / "magic_extract_typical.tech"), "--cell", str(cases / "pair_two_ends.mag"),
                    "--netlist", str(cases / "pair_fingers.spice"), "--limit", "100"])
    printed = capsys.readouterr().out
    assert code == 0
    assert "rg_in_ohm = 31.6" in printed and "rg_vref_ohm = 63.2" in printed
    assert rg.main(["--tech", str(cases / "magic_extract_typical.tech"), "--cell", str(cases / "pair_two_ends.mag"),
                    "--netlist", str(cases / "pair_fingers.spice"), "--limit", "40"]) == 1


def test_missing_or_garbled_inputs_fail(cases, tmp_path):
    with pytest.raises(MeasurementError):
        rg.main(["--tech", str(tmp_path / "none.tech"), "--cell", str(cases / "pair_two_ends.mag"),
                 "--netlist", str(cases / "pair_fingers.spice")])
    garbled = tmp_path / "garbled.mag"
    garbled.write_text((cases / "pair_two_ends.mag").read_text().replace("rect ", "rect 1 ", 1))
    with pytest.raises(MeasurementError):
        rg.read_mag(garbled.read_text())
    with pytest.raises(MeasurementError):
        rg.read_mag("magic\n<< poly >>\nrect 0 0 10 10\n")
    no_vref = tmp_path / "no_vref.spice"
    no_vref.write_text("\n".join(l for l in (cases / "pair_fingers.spice").read_text().splitlines() if " vref " not in l))
    with pytest.raises(MeasurementError):
        rg.main(["--tech", str(cases / "magic_extract_typical.tech"), "--cell", str(cases / "pair_two_ends.mag"),
                 "--netlist", str(no_vref)])


NETLIST = """* two cells
.subckt other in vref
X0 a in b b sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
.ends
.subckt csa_core in vref tail f1 f2
X1 tail in f1 tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X2 f2 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X3 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X4 in vgf fb fb sky130_fd_pr__pfet_g5v0d10v5 ad=2.3 pd=16.6 as=2.3 ps=16.6 w=8 l=20
Cw0 in tail 1e-13
.ends
"""


def test_gate_resistors_go_in_series_with_the_pair_gates_only():
    out = rg.insert_gate_resistors(NETLIST, "csa_core", {"in": 0.5, "vref": 0.25}, 20, 1)
    lines = out.splitlines()
    assert "X0 a in b b sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1" in lines
    assert lines[5].split()[2] == "in_g" and lines[6].split()[2] == "vref_g"
    assert lines[7].split()[2] == "tail" and lines[8].split()[2] == "vgf"
    assert lines[9] == "Cw0 in tail 1e-13"
    assert lines[10:12] == ["Rgate_in in in_g 0.5", "Rgate_vref vref vref_g 0.25"]
    assert lines[12] == ".ends"


def test_gate_resistors_need_the_cell_and_its_pair():
    with pytest.raises(MeasurementError):
        rg.insert_gate_resistors(NETLIST, "nokit_core", {"in": 0.5}, 20, 1)
    with pytest.raises(MeasurementError):
        rg.insert_gate_resistors(NETLIST, "csa_core", {"in": 0.5}, 10, 1)
    with pytest.raises(MeasurementError):
        rg.insert_gate_resistors(NETLIST.replace("w=20 l=1\nX2", "l=1\nX2"), "csa_core", {"in": 0.5}, 20, 1)


def test_merged_fingers_count_m_times(cases):
    netlist = (cases / "pair_fingers.spice").read_text()
    found = rg.devices_by_gate(netlist, 20, 1, 2)
    merged = "X9 tail in f1 tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1 m=%d\n" % (2 * found["in"])
    assert rg.devices_by_gate(merged, 20, 1, 2)["in"] == found["in"]

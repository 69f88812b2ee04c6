import pytest

from meas import MeasurementError
from meas.margins import Device, least, margin_mv, probes
from meas.netlist import between, element, logical_lines, mos, subckts


@pytest.fixture
def netlist(cases):
    return subckts((cases / "margins_netlist.spice").read_text())


def test_subcircuits_and_their_elements(netlist):
    assert set(netlist) == {"amp", "top"}
    assert netlist["amp"].ports == ("in", "fb", "out", "tail", "ibn", "vdda", "vssa")
    assert [e.name for e in netlist["amp"].elements] == ["xf0", "xf1", "xf2", "xf3", "cw0"]
    assert netlist["amp"].elements[2].nodes == ("load", "load", "vdda", "vdda")


def test_a_device_found_with_drain_and_source_either_way(netlist):
    amp = netlist["amp"]
    assert [e.name for e in mos(amp, "nfet", "fb", ("load", "tail"))] == ["xf1"]
    assert [e.name for e in mos(amp, "nfet", "fb", ("tail", "load"))] == ["xf1"]
    assert mos(amp, "pfet", "fb", ("load", "tail")) == []
    assert mos(amp, "nfet", "in", ("load", "tail")) == []


def test_elements_between_two_nets(netlist):
    assert [e.name for e in between(netlist["amp"], "drive", "out")] == ["cw0"]


def test_every_instance_of_the_cell_is_probed(netlist):
    found = probes(netlist, netlist["top"], "xdut", [Device("amp", "pair", "nfet", "fb", ("load", "tail"))])
    assert [p.path for p in found] == ["m.xdut.xa1.xf1.msky130_fd_pr__nfet_g5v0d10v5",
                                       "m.xdut.xa2.xf1.msky130_fd_pr__nfet_g5v0d10v5"]


def test_a_plain_mos_line_is_probed_by_its_own_name(netlist):
    cells = {**netlist, "plain": netlist["top"]}
    parent = subckts(".subckt chip a\nxp a b c d plain\n.ends\n")["chip"]
    found = probes(cells, parent, "xdut", [Device("plain", "raw", "nmos", "in", ("x", "vssa"))])
    assert [p.path for p in found] == ["m.xdut.xp.mraw"]


@pytest.mark.parametrize("device", [
    Device("amp", "a gate that is not there", "nfet", "vbnc", ("load", "tail")),
    Device("amp", "the wrong polarity", "pfet", "in", ("drive", "tail")),
    Device("nocell", "a cell that is not there", "nfet", "in", ("drive", "tail")),
])
def test_a_missing_device_fails(netlist, device):
    with pytest.raises(MeasurementError):
        probes(netlist, netlist["top"], "xdut", [device])


def test_a_cell_with_no_instance_fails(netlist):
    with pytest.raises(MeasurementError, match="no instance"):
        probes(netlist, netlist["amp"], "xdut", [Device("amp", "pair", "nfet", "in", ("drive", "tail"))])


def test_margin_is_the_same_for_either_polarity():
    assert margin_mv(0.300, 0.137) == pytest.approx(163)
    assert margin_mv(-0.300, -0.137) == pytest.approx(163)
    assert margin_mv(0.072, 0.137) == pytest.approx(-65)


def test_least_margin_in_either_order():
    assert least({"M4": -65.0, "Mn2": 59.0}) == ("M4", -65.0)
    assert least({"Mn2": 59.0, "M4": -65.0}) == ("M4", -65.0)


def test_no_margin_fails():
    with pytest.raises(MeasurementError):
        least({})


@pytest.mark.parametrize("text", ["+ w=1\nXf0 a b c d nfet", ".subckt a x\nXf0 a b c d nfet\n", ".ends\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(MeasurementError):
        subckts(text)


def test_a_line_with_no_model_fails():
    with pytest.raises(MeasurementError):
        element("Xf0 w=1")


def test_continuations_and_comments():
    assert logical_lines("* note\nXf0 a b\n+ c d model\n\n") == ["Xf0 a b c d model"]

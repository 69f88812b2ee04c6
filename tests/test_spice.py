import re

import numpy as np
import pytest

from meas import MeasurementError, SimulationError
from meas import spice


# figures

def test_figures_reads_meas_print_and_echo_lines(cases):
    found = spice.figures((cases / "rc_meas.log").read_text())
    assert found["vmax"] == pytest.approx(9.932959e-01, rel=1e-12)
    assert found["trise"] == pytest.approx(1.698159e-06, rel=1e-12)
    assert found["gain_mv_fc"] == pytest.approx(0.7, rel=1e-12)
    assert found["enc_e"] == pytest.approx(2481, rel=1e-12)


def test_figures_skips_prose_with_equal_signs(cases):
    found = spice.figures((cases / "rc_meas.log").read_text())
    assert "TEMP" not in found and "Doing" not in found
    assert set(found) == {"vmax", "trise", "gain_mv_fc", "enc_e"}


@pytest.mark.parametrize("name", ["garbled_meas.log", "nan_meas.log"])
def test_figures_rejects_bad_numbers(cases, name):
    with pytest.raises(MeasurementError, match="gain_mv_fc"):
        spice.figures((cases / name).read_text())


def test_figures_takes_first_number_of_complex_print():
    assert spice.figures("tv = -1.5e+01, 2.0e+00\n")["tv"] == -15.0


def test_figures_reads_device_parameters():
    found = spice.figures("@m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm] = 1.2e-04\n")
    assert found == {"@m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]": 1.2e-04}


# wrdata

def test_read_wrdata_real_pairs(cases):
    data = spice.read_wrdata(cases / "tran_good.txt", 4)
    assert data.shape == (5, 4)
    assert np.array_equal(data[:, 0], data[:, 2])
    assert data[2, 1] == pytest.approx(0.632120559)
    assert data[4, 3] == 1.0


def test_read_wrdata_complex_triples(cases):
    data = spice.read_wrdata(cases / "ac_good.txt", 6)
    response = data[:, 1] + 1j * data[:, 2]
    assert data.shape == (4, 6)
    assert abs(response[2]) == pytest.approx(1 / np.sqrt(1 + (2 * np.pi * 1e5 * 1e-6) ** 2), rel=1e-6)


@pytest.mark.parametrize(
    "name, columns, message",
    [
        ("no_such_file.txt", 4, "no such file"),
        ("tran_empty.txt", 4, "empty"),
        ("tran_good.txt", 2, "columns"),
        ("tran_good.txt", 6, "columns"),
        ("tran_garbled.txt", 4, "garbled"),
        ("tran_short_line.txt", 4, ":3: 3 columns"),
        ("tran_nan.txt", 4, ":2: NaN"),
    ],
)
def test_read_wrdata_rejects(cases, name, columns, message):
    with pytest.raises(MeasurementError, match=message):
        spice.read_wrdata(cases / name, columns)


# log scan

FAILED_LOG = """\
vmax                =  9.932959e-01 at=  6.010000e-06

Error: measure  tover  when(WHEN) : out of interval
 meas tran tover when v(out)=5 failed!

Error: no such vector as v(zz).
 .meas tran tfind find v(zz) at=2u failed!
"""


def test_log_errors_lists_every_failed_measure():
    problems = spice.log_errors(FAILED_LOG)
    assert len(problems) == 4


@pytest.mark.parametrize("excused, left", [({"tover"}, "v(zz)"), ({"TFIND"}, "tover")])
def test_log_errors_excuses_only_listed_measures(excused, left):
    problems = spice.log_errors(FAILED_LOG, excused)
    assert len(problems) == 2
    assert all(left in line for line in problems)


def test_log_errors_keeps_unrelated_errors():
    text = FAILED_LOG + "\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
    assert spice.log_errors(text, {"tover", "tfind"}) == ["doAnalyses: TRAN:  Timestep too small; time = 1e-06"]


@pytest.mark.parametrize(
    "line",
    [
        "Error on line 4 or its substitute:",
        "ERROR: (external)  no model",
        "    Simulation interrupted due to error!",
        "run simulation(s) aborted",
        "Warning: singular matrix:  check node out",
        "Warning: can't find model, could not find a valid modelname",
        "Warning from checkvalid: vector qq is not available or has zero length.",
        "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
        "Warning : Nodeset on non-existent node - nosuch, ignored",
    ],
)
def test_log_errors_markers(line):
    assert spice.log_errors(f"x = 1\n{line}\n") == [line.strip()]


def test_log_errors_clean_log(cases):
    assert spice.log_errors((cases / "rc_meas.log").read_text()) == []


# operating point

@pytest.mark.parametrize(
    "name, lines",
    [
        ("op_fallback.log", ["Warning: source stepping failed", "Note: Transient op started"]),
        ("op_failed.log", ["Warning: source stepping failed", "Note: Transient op started",
                           "Error: Transient op failed, timestep too small"]),
    ],
)
def test_log_errors_refuses_failed_stepping(cases, name, lines):
    problems = spice.log_errors((cases / name).read_text())
    assert all(line in problems for line in lines)


def test_log_errors_accepts_true_gmin_stepping(cases):
    text = (cases / "op_gmin_tt.log").read_text()
    assert "Warning: Dynamic gmin stepping failed" in text
    assert spice.log_errors(text) == []


# ngspice runs

def test_run_refuses_transient_fallback_with_exit_status_zero(cases, tmp_path):
    with pytest.raises(SimulationError, match="Transient op started"):
        spice.run(cases / "op_fallback.sp", tmp_path)


def test_run_refuses_failed_operating_point(cases, tmp_path):
    with pytest.raises(SimulationError, match="exit status 1"):
        spice.run(cases / "op_failed.sp", tmp_path)


def test_run_returns_log_and_writes_in_cwd(cases, tmp_path):
    text = spice.run(cases / "rc_good.sp", tmp_path)
    found = spice.figures(text)
    assert found["gain_mv_fc"] == pytest.approx(0.7)
    assert found["vmax"] == pytest.approx(1 - np.exp(-5), abs=2e-3)
    assert found["trise"] == pytest.approx(1e-6 + 1e-6 * np.log(2), rel=2e-2)
    assert spice.read_wrdata(tmp_path / "rc.txt", 4).shape[1] == 4


def test_run_raises_on_failed_measure(cases, tmp_path):
    with pytest.raises(SimulationError, match="tover"):
        spice.run(cases / "rc_failed_measure.sp", tmp_path)


def test_run_accepts_failed_measures_in_may_fail(cases, tmp_path):
    text = spice.run(cases / "rc_failed_measure.sp", tmp_path, may_fail={"tover", "tfind"})
    found = spice.figures(text)
    assert "tover" not in found and "tfind" not in found
    assert found["vmax"] == pytest.approx(1 - np.exp(-5), abs=2e-3)


@pytest.mark.parametrize("excused, left", [({"tover"}, "v(zz)"), ({"tfind"}, "tover"), ({"vmax"}, "tover")])
def test_run_may_fail_covers_only_listed_measures(cases, tmp_path, excused, left):
    with pytest.raises(SimulationError, match=re.escape(left)):
        spice.run(cases / "rc_failed_measure.sp", tmp_path, may_fail=excused)


def test_run_raises_on_exit_status(cases, tmp_path):
    with pytest.raises(SimulationError, match="exit status"):
        spice.run(cases / "missing_model.sp", tmp_path)


def test_run_raises_on_error_with_exit_status_zero(cases, tmp_path):
    with pytest.raises(SimulationError, match="reported errors"):
        spice.run(cases / "missing_vector.sp", tmp_path)


def test_run_raises_on_missing_deck(cases, tmp_path):
    with pytest.raises(SimulationError, match="no such deck"):
        spice.run(cases / "no_such_deck.sp", tmp_path)


def test_run_raises_on_missing_folder(cases, tmp_path):
    with pytest.raises(SimulationError, match="no such run folder"):
        spice.run(cases / "rc_good.sp", tmp_path / "absent")

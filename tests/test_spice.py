"""Tests of the ngspice session."""

import pytest

from countbench.spice import Session, SpiceError, is_error, signoff_environment


def test_error_lines_are_recognised():
    assert is_error("stderr Error: no such vector v(x)")
    assert is_error("stderr doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not is_error("stderr Warning: Eta0 = -0.00264136 is negative.")
    assert not is_error("stdout Doing analysis at TEMP = 27.000000")


def test_session_runs_a_known_circuit():
    session = Session()
    session.load(["rc divider", "V1 a 0 1", "R1 a b 1k", "R2 b 0 3k", ".end"])
    session.command("op")
    assert session.vector("v(b)")[0] == pytest.approx(0.75)


def test_session_fails_on_a_garbled_circuit():
    session = Session()
    with pytest.raises(SpiceError):
        session.load(["garbled", "R1 a", "Q9 x y", ".end"])
        session.command("op")


def test_session_fails_on_a_missing_vector():
    session = Session()
    session.load(["rc", "V1 a 0 1", "R1 a 0 1k", ".end"])
    session.command("op")
    with pytest.raises(SpiceError):
        session.vector("v(nowhere)")


SETTINGS = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "run",
            "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40"}


def test_signoff_environment_reads_every_setting(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    environment = signoff_environment("test")
    assert environment["corner"] == "ss_cold" and environment["cells"] == "n.spice"
    assert environment["vdd"] == 1.62 and environment["temperature"] == -40.0


def test_signoff_environment_fails_on_a_missing_or_garbled_setting(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert signoff_environment("test") is None
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62V")
    assert signoff_environment("test") is None


def test_print_figure_writes_a_number_or_nan_with_its_reason(capsys):
    from countbench.spice import print_figure
    print_figure("count", 144.0)
    print_figure("delay_ns", float("nan"), "no WE")
    assert capsys.readouterr().out.splitlines() == ["count = 144", "delay_ns = nan", "# delay_ns: no WE"]

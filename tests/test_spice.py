"""ngspice runner tests"""

from pathlib import Path

import pytest

from zone_knit.cell import BuildError
from zone_knit.spice import corner_lines, number, run_ngspice, set_params

from library import stub_ngspice

CASES = Path(__file__).resolve().parent / "cases" / "sizing"


def test_corner_lines():
    lines = corner_lines("tt")
    assert lines[0] == ".option scale=1u"
    assert ".param mismatch_factor=1" in lines
    includes = [line for line in lines if line.startswith(".include")]
    assert any("parameters_fet_tt.spice" in line for line in includes)
    assert all(Path(line.split('"')[1]).is_file() for line in includes)
    assert any("parameters_fet_ss.spice" in line for line in corner_lines("ss"))


@pytest.mark.parametrize("process", ["nokit", "xx"])
def test_unknown_process_raises(process):
    with pytest.raises(BuildError, match=process):
        corner_lines(process)


@pytest.mark.tools
def test_failing_measure_raises(tmp_path):
    deck = (CASES / "spice_failing_measure.sp").read_text()
    with pytest.raises(BuildError) as error:
        run_ngspice(deck, tmp_path)
    assert "measure late failed" in str(error.value)
    assert "deck.sp" in str(error.value)


@pytest.mark.tools
@pytest.mark.parametrize("case", ["spice_syntax_error", "spice_unknown_subckt"])
def test_syntax_error_raises(tmp_path, case):
    deck = (CASES / f"{case}.sp").read_text()
    with pytest.raises(BuildError, match="ngspice"):
        run_ngspice(deck, tmp_path)


@pytest.mark.tools
def test_measures_are_returned(tmp_path):
    deck = (CASES / "spice_failing_measure.sp").read_text()
    deck = "\n".join(line for line in deck.splitlines() if "late" not in line) + "\n"
    measures = run_ngspice(deck, tmp_path)
    assert measures == {"early": pytest.approx(0.5e-9, rel=1e-3)}


def test_params_must_exist():
    deck = "* title\n.param ratio=2.7 vdd=1.8\n.end\n"
    assert ".param ratio=3.1 vdd=1.8" in set_params(deck, {"ratio": 3.1})
    with pytest.raises(BuildError, match="ramp"):
        set_params(deck, {"ramp": 1e-10})


# measures that ngspice prints as NaN or infinity

DELAY_DECK = "* stub delay\n.meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n.end\n"


@pytest.mark.parametrize("printed", ["nan", "inf", "-inf", "NaN", "1.2.3"])
def test_a_measure_that_is_not_a_finite_number_raises(tmp_path, monkeypatch, printed):
    stub_ngspice(tmp_path / "bin", monkeypatch, f"delay = {printed}\n")
    print(f"stub ngspice prints delay = {printed}")
    with pytest.raises(BuildError, match=r"measure delay: .*not a"):
        run_ngspice(DELAY_DECK, tmp_path / "run")


def test_a_finite_measure_from_the_stub_is_read(tmp_path, monkeypatch):
    stub_ngspice(tmp_path / "bin", monkeypatch, "delay = 2.5e-11 targ= 3e-11 trig= 5e-12\n")
    print("stub ngspice prints delay = 2.5e-11")
    assert run_ngspice(DELAY_DECK, tmp_path / "run") == {"delay": 2.5e-11}


def test_a_measure_the_stub_leaves_out_raises(tmp_path, monkeypatch):
    stub_ngspice(tmp_path / "bin", monkeypatch, "other = 1e-9\n")
    with pytest.raises(BuildError, match="measure delay printed no value"):
        run_ngspice(DELAY_DECK, tmp_path / "run")


def test_number_refuses_what_is_not_finite():
    assert number("-1.5e-3", "here") == -1.5e-3
    for text in ("nan", "inf", "", "1e"):
        with pytest.raises(BuildError, match="here"):
            number(text, "here")

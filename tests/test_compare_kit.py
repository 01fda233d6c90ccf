"""Kit comparison table reading"""

import importlib.util
import math
from pathlib import Path

import pytest

from zone_knit.cell import BuildError
from zone_knit.characterise import Corner

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "compare_kit.py"

SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.001, 0.01, 0.1)


def load_script():
    spec = importlib.util.spec_from_file_location("compare_kit", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


compare_kit = load_script()
INVERTER = compare_kit.Gate("ZK_INV", "A", "Y", {}, True, ("A",))


# a small Liberty whose delays are planes, so interpolation is exact

def rise_ns(slew, load):
    return 0.05 + 0.5 * slew + 2 * load


def fall_ns(slew, load):
    return 0.04 + 0.3 * slew + 1.5 * load


def table_text(name, delay):
    rows = [", ".join(f"{delay(slew, load):.6f}" for load in LOADS) for slew in SLEWS]
    values = ", \\\n".join(f'            "{row}"' for row in rows)
    return (f'        {name} ("zk_3x3") {{\n'
            f'          index_1 ("{", ".join(f"{slew:.6f}" for slew in SLEWS)}");\n'
            f'          index_2 ("{", ".join(f"{load:.6f}" for load in LOADS)}");\n'
            f"          values ( \\\n{values});\n"
            "        }\n")


TIMING = ('      timing () {\n'
          '        related_pin : "A";\n'
          '        timing_sense : "negative_unate";\n'
          + table_text("cell_rise", rise_ns) + table_text("cell_fall", fall_ns)
          + "      }\n")

LIBRARY = ('library ("small") {\n'
           '  cell ("ZK_INV") {\n'
           "    cell_leakage_power : 0.250000;\n"
           '    pin ("A") {\n'
           '      direction : "input";\n'
           "      capacitance : 0.002000;\n"
           "    }\n"
           '    pin ("Y") {\n'
           '      direction : "output";\n'
           '      function : "!A";\n'
           + TIMING
           + "    }\n"
           "  }\n"
           "}\n")


def figures(rise_input_ps=40.0, fall_input_ps=300.0, capacitance_ff=2.0):
    return compare_kit.Figures(110.0, 90.0, rise_input_ps, fall_input_ps, capacitance_ff, 300.0)


def written(tmp_path, text=LIBRARY):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def failure(action) -> str:
    with pytest.raises(BuildError) as error:
        action()
    print(f"  raised: {error.value}")
    return str(error.value)


# the nearest entry and the interval around a value

@pytest.mark.parametrize("index, value, expected", [
    ([0.1, 0.4], 0.19, 0),
    ([0.1, 0.4], 0.21, 1),
    ([0.4, 0.1], 0.19, 1),
    ([0.4, 0.1], 0.21, 0),
    ([0.1, 0.4], 0.01, 0),
    ([0.1, 0.4], 4.0, 1),
])
def test_nearest_takes_the_least_log_distance(index, value, expected):
    position = compare_kit.nearest(index, value, "a test index")
    print(f"nearest to {value} in {index}: {position}")
    assert position == expected


@pytest.mark.parametrize("index, value", [([0.1, 0.4], 0.0), ([0.1, 0.4], -0.2),
                                          ([0.0, 0.4], 0.2), ([], 0.2)])
def test_nearest_refuses_what_has_no_log_distance(index, value):
    print(f"nearest to {value} in {index}")
    message = failure(lambda: compare_kit.nearest(index, value, "a test index"))
    assert message.startswith("a test index:") and "log scale" in message


@pytest.mark.parametrize("value, expected", [
    (0.999, (0, -0.001)),
    (1.0, (0, 0.0)),
    (1.5, (0, 0.5)),
    (2.0, (1, 0.0)),
    (4.0, (1, 1.0)),
    (4.002, (1, 1.001)),
])
def test_between_gives_the_interval_and_goes_past_each_end(value, expected):
    lower, share = compare_kit.between([1.0, 2.0, 4.0], value, "a test index")
    print(f"{value} lies after entry {lower}, {share:.4f} of the way on")
    assert (lower, share) == (expected[0], pytest.approx(expected[1]))


@pytest.mark.parametrize("index", [[], [1.0], [1.0, 1.0], [2.0, 1.0], [1.0, 3.0, 2.0]])
def test_between_refuses_an_index_that_does_not_rise(index):
    print(f"interval around 1.5 in {index}")
    message = failure(lambda: compare_kit.between(index, 1.5, "a test index"))
    assert message.startswith("a test index:") and "does not rise" in message


@pytest.mark.parametrize("values, expected", [([5.0, -3.0], "-3 % to +5 %"),
                                              ([-3.0, 5.0], "-3 % to +5 %"),
                                              ([0.2, -0.3], "0 %")])
def test_percent_range_takes_the_least_and_the_greatest(values, expected):
    print(f"{values}: {compare_kit.percent_range(values)}")
    assert compare_kit.percent_range(values) == expected


@pytest.mark.parametrize("values, expected", [([180.0, 12.0], "12 to 180 times"),
                                              ([12.0, 180.0], "12 to 180 times"),
                                              ([12.2, 11.9], "12 times")])
def test_factor_range_takes_the_least_and_the_greatest(values, expected):
    print(f"{values}: {compare_kit.factor_range(values)}")
    assert compare_kit.factor_range(values) == expected


# figures read from a small Liberty

def test_the_figures_of_a_small_liberty(tmp_path):
    path = written(tmp_path)
    print(f"reading ZK_INV from {path}")
    found = compare_kit.liberty_figures(path, INVERTER, figures())

    # 40 ps and 300 ps are nearest 0.1 ns, and four times 2 fF is nearest 0.01 pF
    print(f"  rise {found.rise}, fall {found.fall}")
    assert found.rise.slew_ps == pytest.approx(100) and found.rise.load_ff == pytest.approx(10)
    assert found.fall.slew_ps == pytest.approx(100) and found.fall.load_ff == pytest.approx(10)
    assert found.rise.delay_ps == pytest.approx(rise_ns(0.1, 0.01) * 1e3)
    assert found.fall.delay_ps == pytest.approx(fall_ns(0.1, 0.01) * 1e3)
    assert found.rise.interpolated_ps == pytest.approx(rise_ns(0.04, 0.008) * 1e3, abs=1e-3)
    assert found.fall.interpolated_ps == pytest.approx(fall_ns(0.3, 0.008) * 1e3, abs=1e-3)
    assert found.capacitance_ff == pytest.approx(2.0)
    assert found.leakage_pw == pytest.approx(250.0)


def test_a_run_past_the_table_is_extrapolated(tmp_path):
    path = written(tmp_path)
    print(f"reading ZK_INV from {path} for a 2 ns input and a 0.4 pF load")
    found = compare_kit.liberty_figures(path, INVERTER, figures(2000.0, 5.0, 100.0))
    print(f"  rise {found.rise}, fall {found.fall}")
    assert (found.rise.slew_ps, found.rise.load_ff) == (pytest.approx(1000), pytest.approx(100))
    assert (found.fall.slew_ps, found.fall.load_ff) == (pytest.approx(10), pytest.approx(100))
    assert found.rise.interpolated_ps == pytest.approx(rise_ns(2.0, 0.4) * 1e3, abs=1e-3)
    assert found.fall.interpolated_ps == pytest.approx(fall_ns(0.005, 0.4) * 1e3, abs=1e-3)


SPOILED = {
    "no input pin": ('pin ("A")', 'pin ("B")', "has no pin A"),
    "no output pin": ('pin ("Y")', 'pin ("Z")', "has no pin Y"),
    "no arc from the pin": ('related_pin : "A"', 'related_pin : "B"', "has 0 negative_unate"),
    "no arc of the sense": ("negative_unate", "positive_unate", "has 0 negative_unate"),
    "two arcs": (TIMING, TIMING + TIMING, "has 2 negative_unate"),
    "no cell_fall": ('cell_fall ("zk_3x3")', 'fall_transition ("zk_3x3")', "no cell_fall"),
    "garbled table": ("0.102000, 0.120000", "0.102000, 0.12x000", "is not a number"),
    "short row": ("0.552000, 0.570000", "0.552000", "do not fit its indices"),
    "table nan": (f"{rise_ns(0.1, 0.01):.6f}", "nan", "not a finite number"),
    "table inf": (f"{fall_ns(1.0, 0.1):.6f}", "inf", "not a finite number"),
    "table -inf": (f"{rise_ns(0.01, 0.001):.6f}", "-inf", "not a finite number"),
    "index at zero": ('cell_fall ("zk_3x3") {\n          index_1 ("0.010000',
                      'cell_fall ("zk_3x3") {\n          index_1 ("0.000000', "log scale"),
    "no capacitance": ("capacitance : 0.002000", "fanout_load : 1.0", "has no capacitance"),
    "garbled capacitance": ("capacitance : 0.002000", 'capacitance : "2 fF"',
                            "is not a number"),
    "capacitance nan": ("capacitance : 0.002000", "capacitance : nan", "not a finite number"),
    "two capacitances": ("capacitance : 0.002000", 'capacitance : "0.002, 0.003"',
                         "2 numbers, not one"),
    "no leakage": ("cell_leakage_power : 0.250000", "area : 1.38",
                   "has no cell_leakage_power"),
    "leakage inf": ("cell_leakage_power : 0.250000", "cell_leakage_power : inf", "not a finite number"),
    "missing brace": (LIBRARY, LIBRARY[:-2], "ends inside a group"),
}


@pytest.mark.parametrize("change", SPOILED)
def test_a_spoiled_liberty_is_refused(tmp_path, change):
    old, new, expected = SPOILED[change]
    assert LIBRARY.count(old) == 1
    path = written(tmp_path, LIBRARY.replace(old, new))
    print(f"reading ZK_INV from a small Liberty with {change}")
    message = failure(lambda: compare_kit.liberty_figures(path, INVERTER, figures()))
    assert str(path) in message and expected in message


def test_a_missing_cell_or_file_is_refused(tmp_path):
    path = written(tmp_path)
    other = compare_kit.Gate("ZK_NAND2", "A", "Y", {"B": True}, True, ("A", "B"))
    print(f"reading ZK_NAND2 from {path}, which holds only ZK_INV")
    assert "no cell ZK_NAND2" in failure(lambda: compare_kit.liberty_figures(path, other,
                                                                              figures()))
    missing = tmp_path / "absent.lib"
    print(f"reading ZK_INV from {missing}, which does not exist")
    assert "cannot read" in failure(lambda: compare_kit.liberty_figures(missing, INVERTER,
                                                                         figures()))


def test_interpolate_is_bilinear_inside_and_linear_past_the_edge():
    # values = slew + 10 load on a 2 x 2 table, so a plane is returned exactly
    table = ([1.0, 3.0], [10.0, 20.0], [[101.0, 201.0], [103.0, 203.0]])
    assert compare_kit.interpolate(table, 2.0, 15.0, "plane") == pytest.approx(152.0)
    assert compare_kit.interpolate(table, 4.0, 25.0, "plane") == pytest.approx(254.0)
    assert compare_kit.interpolate(table, 1.0, 10.0, "plane") == pytest.approx(101.0)


# the tie bench's reading of an operating point

TIE = compare_kit.Tie("ZK_TIE", "HI", "LO")
TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SLACK = compare_kit.RAIL_SLACK_V


def operating_point(**changes):
    measures = {"pwr": -1.0e-12, "pb": -0.5e-12, "drop": 2e-9, "low": 3e-9}
    measures.update(changes)
    return {name: value for name, value in measures.items() if value is not None}


def test_tie_figures_of_an_operating_point():
    # 1.5 pA from the two vdd supplies at 1.8 V is 2.7 pW
    found = compare_kit.tie_figures(TIE, TYPICAL, operating_point(), "a test deck")
    print(f"HI {found.high_v!r} V, LO {found.low_v!r} V, leakage {found.leakage_pw!r} pW")
    assert found.high_v == pytest.approx(1.8 - 2e-9, abs=1e-15)
    assert found.low_v == pytest.approx(3e-9)
    assert found.leakage_pw == pytest.approx(2.7)


@pytest.mark.parametrize("changes", [{"drop": -SLACK * 0.999}, {"drop": 1.8 + SLACK * 0.999},
                                     {"low": -SLACK * 0.999}, {"low": 1.8 + SLACK * 0.999}])
def test_tie_levels_just_inside_the_rails_are_taken(changes):
    print(f"operating point with {changes}")
    compare_kit.tie_figures(TIE, TYPICAL, operating_point(**changes), "a test deck")


@pytest.mark.parametrize("changes, expected", [
    ({"drop": -SLACK * 1.001}, "HI at 1.801"),
    ({"drop": 1.8 + SLACK * 1.001}, "HI at -0.001"),
    ({"low": -SLACK * 1.001}, "LO at -0.001"),
    ({"low": 1.8 + SLACK * 1.001}, "LO at 1.801"),
    ({"low": None}, "has no low"),
    ({"pwr": None}, "has no pwr"),
    ({"pb": None}, "has no pb"),
    ({"drop": None}, "has no drop"),
    ({"low": math.nan}, "low is nan"),
    ({"pb": math.inf}, "pb is inf"),
])
def test_a_garbled_operating_point_is_refused(changes, expected):
    print(f"operating point with {changes}")
    message = failure(lambda: compare_kit.tie_figures(TIE, TYPICAL, operating_point(**changes),
                                                      "a test deck"))
    assert message.startswith("a test deck:") and expected in message


def tie_result(drop, low, leakage):
    return compare_kit.TieFigures(drop, low, leakage, 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_rail_distances_take_the_greatest_of_each(order):
    figures = [tie_result(2e-14, -5e-15, 1e-5), tie_result(-7e-14, 1e-15, -3e-5)][::order]
    distances = compare_kit.rail_distances(figures)
    print(f"greatest distances of {figures}: {distances}")
    assert distances == (pytest.approx(7e-14), pytest.approx(5e-15), pytest.approx(3e-5))


def test_rail_distances_refuse_no_figures():
    assert "no tie figures" in failure(lambda: compare_kit.rail_distances([]))


def test_a_value_that_rounds_to_zero_has_no_sign():
    for value, expected in [(-4e-5, "0.00"), (-0.004, "0.00"), (-0.006, "-0.01"),
                            (-0.4, "-0.40"), (-12.34, "-12.3"), (-0.4e3, "-400")]:
        print(f"{value} is shown as {compare_kit.figure(value)}")
        assert compare_kit.figure(value) == expected


# tie figures read from a small Liberty

TIE_LIBRARY = ('library ("small") {\n'
               '  cell ("ZK_TIE") {\n'
               "    cell_leakage_power : 0.003000;\n"
               '    pin ("HI") {\n'
               '      direction : "output";\n'
               '      function : "1";\n'
               "    }\n"
               '    pin ("LO") {\n'
               '      direction : "output";\n'
               '      function : "0";\n'
               "    }\n"
               "  }\n"
               "}\n")


def test_the_tie_figures_of_a_small_liberty(tmp_path):
    path = written(tmp_path, TIE_LIBRARY)
    found = compare_kit.tie_liberty(path, TIE)
    print(f"ZK_TIE in {path}: {found}")
    assert found.functions == {"HI": "1", "LO": "0"}
    assert found.leakage_pw == pytest.approx(3.0)


TIE_SPOILED = {
    "no high pin": ('pin ("HI")', 'pin ("H")', "has no pin HI"),
    "no low function": ('function : "0"', 'max_transition : 1.0', "LO has no function"),
    "no leakage": ("cell_leakage_power : 0.003000", "area : 1.38", "has no cell_leakage_power"),
    "garbled leakage": ("cell_leakage_power : 0.003000", 'cell_leakage_power : "3 pW"',
                        "is not a number"),
    "other cell": ('cell ("ZK_TIE")', 'cell ("ZK_CONB")', "no cell ZK_TIE"),
}


@pytest.mark.parametrize("change", TIE_SPOILED)
def test_a_spoiled_tie_liberty_is_refused(tmp_path, change):
    old, new, expected = TIE_SPOILED[change]
    assert TIE_LIBRARY.count(old) == 1
    path = written(tmp_path, TIE_LIBRARY.replace(old, new))
    print(f"reading ZK_TIE from a small Liberty with {change}")
    message = failure(lambda: compare_kit.tie_liberty(path, TIE))
    assert str(path) in message and expected in message


def test_the_tie_functions_are_said_once_when_every_file_agrees():
    kit = compare_kit.TIES[0][1]
    agreed = {"HI": "1", "LO": "0"}
    tables = {(corner.name, tie.name): compare_kit.TieLiberty(dict(agreed), 0.0)
              for corner in (TYPICAL,) for tie in compare_kit.TIES[0]}
    words = compare_kit.function_words([TYPICAL], tables)
    print(words)
    assert words == "Every Liberty file gives the tie outputs the functions HI = 1 and LO = 0."

    # a file that swaps them is named apart
    tables[TYPICAL.name, kit.name] = compare_kit.TieLiberty({"HI": "0", "LO": "1"}, 0.0)
    words = compare_kit.function_words([TYPICAL], tables)
    print(words)
    assert "The zone-knit Liberty of TIE at tt_025C_1v80 gives HI = 1 and LO = 0." in words
    assert "The kit's Liberty of conb_1 at tt_025C_1v80 gives HI = 0 and LO = 1." in words


def test_an_unknown_pair_is_refused():
    assert "not one of the compared cells" in failure(lambda: compare_kit.pair_of("NOR2_X1"))


# the tie bench in ngspice, against a hand calculation

# HI and LO hang between the supplies on 1 kohm, 1 Gohm and 1 kohm, and VPB leaks to VNB
# through 2 Gohm, so at 1.8 V VPWR gives 1.8 nA (3240 pW), VPB 0.9 nA (1620 pW), and HI and
# LO sit 1.8 uV from their rails
RESISTOR_TIE = (".subckt ZK_TIE HI LO VPWR VGND VPB VNB\n"
                "rhigh VPWR HI 1k\n"
                "rmiddle HI LO 1e9\n"
                "rlow LO VGND 1k\n"
                "rwell VPB VNB 2e9\n"
                ".ends\n")


@pytest.mark.tools
def test_the_tie_bench_meets_a_hand_calculation(tmp_path, monkeypatch):
    (tmp_path / "ZK_TIE.spice").write_text(RESISTOR_TIE)
    monkeypatch.setattr(compare_kit, "EXTRACTED", tmp_path)
    monkeypatch.setattr(compare_kit, "WORK", tmp_path / "work")
    found = compare_kit.measure_tie(TIE, TYPICAL)
    print(f"HI {found.drop_v:.4g} V below vdd, LO {found.low_v:.4g} V, "
          f"leakage {found.leakage_pw:.5g} pW")
    assert found.leakage_pw == pytest.approx(3240 * (1e9 / (1e9 + 2e3)) + 1620, rel=1e-4)
    assert found.drop_v == pytest.approx(1.8e-6, rel=1e-3)
    assert found.low_v == pytest.approx(1.8e-6, rel=1e-3)


@pytest.mark.tools
def test_the_drawn_tie_holds_its_rails(tmp_path, monkeypatch):
    # the schematic of TIE, so the test needs no extraction
    (tmp_path / "TIE.spice").write_text((ROOT / "cells" / "TIE.spice").read_text())
    monkeypatch.setattr(compare_kit, "EXTRACTED", tmp_path)
    monkeypatch.setattr(compare_kit, "WORK", tmp_path / "work")
    found = compare_kit.measure_tie(compare_kit.TIES[0][0], TYPICAL)
    print(f"HI {found.high_v!r} V against vdd {TYPICAL.vdd} V, LO {found.low_v!r} V")
    assert abs(found.high_v - TYPICAL.vdd) < 1e-6 and abs(found.low_v) < 1e-6
    assert abs(found.leakage_pw) < 0.01

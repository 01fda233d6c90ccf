"""Kit comparison table reading"""

import importlib.util
from pathlib import Path

import pytest

from zone_knit.cell import BuildError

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

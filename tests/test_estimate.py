"""Logical effort estimate tests"""

from pathlib import Path

import pytest

from zone_knit.cell import BuildError
from zone_knit.estimate import estimate
from zone_knit.netlist import parse_netlist, read_netlist
from zone_knit.rules import load_rules
from zone_knit.sizing import load_sizing

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
RULES = load_rules(ROOT / "rules" / "sky130.rules")
HEADER = ".subckt {name} {ports} VPWR VGND VPB VNB\n"

# the unit inverters: the lecture's 1/2 and the library's own
LECTURE = (1.0, 2.0)
UNIT = (0.42, 1.2)


def circuit(name, ports, devices):
    lines = [HEADER.format(name=name, ports=ports)]
    for device, drain, gate, source, kind, width in devices:
        model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
        body = "VNB" if kind == "n" else "VPB"
        lines.append(f"{device} {drain} {gate} {source} {body} {model} w={width} l=0.15\n")
    lines.append(".ends\n")
    return parse_netlist("".join(lines), f"{name}.spice", RULES)


def cell(name):
    return read_netlist(CELLS / f"{name}.spice", RULES)


def edge(circuit, pin, output, before, after, unit):
    result = estimate(circuit, pin, output, before, after, unit)
    print(f"{circuit.name} {pin} -> {output} {'rise' if result.rising else 'fall'}: "
          f"g {result.g:.4f}, p {result.p:.4f}, path {' '.join(result.path)}")
    return result


def nand2():
    return circuit("NAND2", "A B Y", [("XMN0", "Y", "A", "n0", "n", 2),
                                      ("XMN1", "n0", "B", "VGND", "n", 2),
                                      ("XMP0", "Y", "A", "VPWR", "p", 2),
                                      ("XMP1", "Y", "B", "VPWR", "p", 2)])


def test_the_hand_numbers_use_the_library_unit_inverter():
    sizing = load_sizing(CELLS / "sizing.toml")
    print(f"sizing.toml unit inverter: {sizing.unit_nfet_um} / {sizing.unit_pfet_um} um")
    assert (sizing.unit_nfet_um, sizing.unit_pfet_um) == UNIT


# single stages

def test_the_unit_inverter_has_unit_effort_and_delay():
    # 0.42/1.2 against itself: C_in 1.62, C_eq 1.62 and C_diff 1.62 on both edges
    inverter = cell("INV_X1")
    for level in (False, True):
        result = edge(inverter, "A", "Y", {"A": level}, {"A": not level}, UNIT)
        assert result.rising == level
        assert result.g == pytest.approx(1)
        assert result.p == pytest.approx(1)
        assert result.path == ("Y",)


def test_lecture_nand2_matches_the_catalog():
    # C_in 2 + 2 = 4. Rising: one pfet of 2, C_eq = 2 * 3/2 = 3. Falling: 2 in series with 2
    # is 1, C_eq = 1 * 3/1 = 3. So g = 4/3 both ways. C_diff(Y) = 2 + 2 + 2 = 6, p = 6/3 = 2,
    # as the catalog gives. The node between the nfets is not counted.
    nand = nand2()
    for pin, other in (("A", "B"), ("B", "A")):
        for level in (False, True):
            result = edge(nand, pin, "Y", {pin: level, other: True},
                          {pin: not level, other: True}, LECTURE)
            assert result.rising == level
            assert result.g == pytest.approx(4 / 3)
            assert result.p == pytest.approx(2)


def test_lecture_nor2_matches_the_catalog():
    # C_in 1 + 4 = 5. Rising: 4 in series with 4 is 2, C_eq = 2 * 3/2 = 3. Falling: one nfet
    # of 1, C_eq = 1 * 3/1 = 3. So g = 5/3 both ways. C_diff(Y) = 1 + 1 + 4 = 6, p = 2.
    nor = circuit("NOR2", "A B Y", [("XMN0", "Y", "A", "VGND", "n", 1),
                                    ("XMN1", "Y", "B", "VGND", "n", 1),
                                    ("XMP0", "Y", "A", "p0", "p", 4),
                                    ("XMP1", "p0", "B", "VPWR", "p", 4)])
    for level in (False, True):
        result = edge(nor, "A", "Y", {"A": level, "B": False}, {"A": not level, "B": False},
                      LECTURE)
        assert result.g == pytest.approx(5 / 3)
        assert result.p == pytest.approx(2)


def test_skewed_inverters_match_the_catalog():
    # HI-skew (nfet 1/2, pfet 2): C_in 5/2, rising C_eq 2 * 3/2 = 3, falling C_eq 1/2 * 3 = 3/2,
    # so g_u = 5/6 and g_d = 5/3. LO-skew (nfet 1, pfet 1): C_in 2, rising C_eq 3/2, falling
    # C_eq 3, so g_u = 4/3 and g_d = 2/3.
    for name, nfet, pfet, up, down in (("HI_SKEW", 0.5, 2, 5 / 6, 5 / 3),
                                       ("LO_SKEW", 1, 1, 4 / 3, 2 / 3)):
        inverter = circuit(name, "A Y", [("XMN0", "Y", "A", "VGND", "n", nfet),
                                         ("XMP0", "Y", "A", "VPWR", "p", pfet)])
        rising = edge(inverter, "A", "Y", {"A": True}, {"A": False}, LECTURE)
        falling = edge(inverter, "A", "Y", {"A": False}, {"A": True}, LECTURE)
        assert (rising.g, falling.g) == pytest.approx((up, down))


# AOI21_X1: nfets A1 0.84, A2 0.84 in series, B 0.42; pfets A1 2.4 || A2 2.4, then B 2.4.
# C_in(B) = 0.42 + 2.4 = 2.82 and C_diff(Y) = 0.84 + 0.42 + 2.4 + 2.4 = 6.06.
#   falling, either state: only the B nfet conducts to VGND (the A1 nfet, if on, ends at the
#     open A2 nfet), W_eq 0.42, C_eq = 0.42 * 1.62/0.42 = 1.62: g = 1.7407, p = 3.7407
#   rising, A1=1 A2=0: 2.4 in series with 2.4, W_eq 1.2, C_eq 1.62: g = 1.7407, p = 3.7407
#   rising, A1=0 A2=0: 4.8 in series with 2.4, W_eq 1.6, C_eq = 1.6 * 1.62/1.2 = 2.16:
#     g = 2.82/2.16 = 1.3056, p = 6.06/2.16 = 2.8056
AOI21_CASES = [
    (True, True, 2.82 / 1.62, 6.06 / 1.62),
    (True, False, 2.82 / 1.62, 6.06 / 1.62),
    (False, True, 2.82 / 2.16, 6.06 / 2.16),
    (False, False, 2.82 / 1.62, 6.06 / 1.62),
]


@pytest.mark.parametrize("a1, rising, g, p", AOI21_CASES)
def test_aoi21_pin_b(a1, rising, g, p):
    before = {"A1": a1, "A2": False, "B": rising}
    after = {"A1": a1, "A2": False, "B": not rising}
    result = edge(cell("AOI21_X1"), "B", "Y", before, after, UNIT)
    assert result.rising == rising
    assert result.g == pytest.approx(g)
    assert result.p == pytest.approx(p)
    assert result.path == ("Y",)


def test_aoi21_parallel_pullup_lowers_the_rising_effort():
    aoi = cell("AOI21_X1")
    single = edge(aoi, "B", "Y", {"A1": True, "A2": False, "B": True},
                  {"A1": True, "A2": False, "B": False}, UNIT)
    both = edge(aoi, "B", "Y", {"A1": False, "A2": False, "B": True},
                {"A1": False, "A2": False, "B": False}, UNIT)
    assert both.g < single.g
    assert both.p < single.p


# multistage

def test_dcvsl_xor2_pin_a_follows_the_cross_coupled_stages():
    # C_in(A) = 0.84 + 0.84 = 1.68. C_gate(nt) = 0.42 + 1.2 + 0.42 = 2.04 (output inverter and
    # load pfet), C_diff(nt) = 0.84 + 0.84 + 0.42 = 2.10, and nf is the same. C_diff(Y) = 1.62.
    # Y rising (A 0 -> 1, B = 0): nt falls through A and B_N, 0.84 in series with 0.84, so
    # W_eq 0.42, C_eq 1.62; Y rises through its 1.2 pfet, C_eq 1.62.
    #   g = 1.68/1.62 = 1.0370, p = 1.62/1.62 + 4.14/1.62 = 3.5556
    # Y falling (A 1 -> 0): nf falls through A_N and B_N, C_eq 1.62; nt rises through its 0.42
    # load pfet, C_eq = 0.42 * 1.62/1.2 = 0.567; Y falls through its 0.42 nfet, C_eq 1.62.
    #   g = 1.0370, p = 1 + 4.14/0.567 + 4.14/1.62 = 10.8571
    xor = cell("DCVSL_XOR2")
    low = {"A": False, "A_N": True, "B": False, "B_N": True}
    high = {"A": True, "A_N": False, "B": False, "B_N": True}
    rising = edge(xor, "A", "Y", low, high, UNIT)
    assert rising.rising
    assert rising.path == ("nt", "Y")
    assert rising.g == pytest.approx(1.68 / 1.62)
    assert rising.p == pytest.approx(1 + 4.14 / 1.62)

    falling = edge(xor, "A", "Y", high, low, UNIT)
    assert not falling.rising
    assert falling.path == ("nf", "nt", "Y")
    assert falling.g == pytest.approx(1.68 / 1.62)
    assert falling.p == pytest.approx(1 + 4.14 / (0.42 * 1.62 / 1.2) + 4.14 / 1.62)


def test_a_bridge_pulldown_is_solved_exactly():
    # Y-n0 1, Y-n1 2, n0-n1 1, n0-VGND 2, n1-VGND 1, all on at A=B=1. With Y at 1 V the nodes
    # give 4 V0 - V1 = 1 and 4 V1 - V0 = 2, so V0 = 0.4, V1 = 0.6 and the current is
    # 1 * 0.6 + 2 * 0.4 = 1.4. Series-parallel guesses give 4/3 without the n0-n1 device and 1.5
    # with it shorted. C_eq = 1.4 * 3 = 4.2, C_in(B) = 2 + 1 + 2 = 5, C_diff(Y) = 1 + 2 + 2 + 2.
    bridge = circuit("BRIDGE", "A B Y", [("XMN0", "Y", "A", "n0", "n", 1),
                                         ("XMN1", "Y", "A", "n1", "n", 2),
                                         ("XMN2", "n0", "A", "n1", "n", 1),
                                         ("XMN3", "n0", "B", "VGND", "n", 2),
                                         ("XMN4", "n1", "B", "VGND", "n", 1),
                                         ("XMP0", "Y", "A", "VPWR", "p", 2),
                                         ("XMP1", "Y", "B", "VPWR", "p", 2)])
    result = edge(bridge, "B", "Y", {"A": True, "B": False}, {"A": True, "B": True}, LECTURE)
    assert result.g == pytest.approx(5 / 4.2)
    assert result.p == pytest.approx(7 / 4.2)


# two paths from the pin to the output

@pytest.mark.parametrize("first, second", [("n1", "n2"), ("A1", "A2")])
def test_the_longer_of_two_paths_is_counted_in_either_order(first, second):
    # P reaches Y directly and through two inverters, P -> first -> second -> NAND2 -> Y. The
    # names put second after P in the sorted causes, or before it. When P rises, Y falls
    # through 2 in series with 2, C_eq 3; C_in(P) = 1 + 2 + 2 + 2 = 7, so g = 7/3.
    # C_diff(Y) = 2 + 2 + 2 over 3 gives 2 on either path. The longer one adds first falling
    # (C_in 3 + C_diff 3 over C_eq 3 = 2) and second rising (4 + 3 over 3 = 7/3): p = 19/3,
    # where the direct path alone gives 2.
    chain = circuit("TWO_PATHS", "P Y", [("XMN0", first, "P", "VGND", "n", 1),
                                         ("XMP0", first, "P", "VPWR", "p", 2),
                                         ("XMN1", second, first, "VGND", "n", 1),
                                         ("XMP1", second, first, "VPWR", "p", 2),
                                         ("XMN2", "Y", "P", "m0", "n", 2),
                                         ("XMN3", "m0", second, "VGND", "n", 2),
                                         ("XMP2", "Y", "P", "VPWR", "p", 2),
                                         ("XMP3", "Y", second, "VPWR", "p", 2)])
    result = edge(chain, "P", "Y", {"P": False}, {"P": True}, LECTURE)
    assert result.path == (first, second, "Y")
    assert result.g == pytest.approx(7 / 3)
    assert result.p == pytest.approx(19 / 3)


# refused inputs

def test_an_output_that_does_not_change_is_refused():
    with pytest.raises(BuildError, match=r"NAND2.spice: Y stays 1 when A changes") as error:
        estimate(nand2(), "A", "Y", {"A": False, "B": False}, {"A": True, "B": False}, LECTURE)
    print(error.value)


def test_a_pin_that_is_not_an_input_is_refused():
    for pin in ("Y", "C"):
        with pytest.raises(BuildError, match=rf"{pin} is not an input of NAND2") as error:
            estimate(nand2(), pin, "Y", {"A": False, "B": True}, {"A": True, "B": True}, LECTURE)
        print(error.value)
    with pytest.raises(BuildError, match=r"A is not an output of NAND2"):
        estimate(nand2(), "B", "A", {"A": True, "B": False}, {"A": True, "B": True}, LECTURE)


@pytest.mark.parametrize("before, after, reason", [
    ({"A": False}, {"A": True, "B": True}, r"before state .* \(no level: B; not inputs: none\)"),
    ({"A": False, "B": True}, {"A": True}, r"after state .* \(no level: B; not inputs: none\)"),
    ({"A": False, "B": 1}, {"A": True, "B": True}, r"no level: B;"),
    ({"A": False, "B": True, "C": True}, {"A": True, "B": True}, r"not inputs: C\)"),
    (None, {"A": True, "B": True}, r"before state must map inputs to levels"),
    ({"A": True, "B": True}, {"A": True, "B": True}, r"A is 1 in both states"),
    ({"A": False, "B": False}, {"A": True, "B": True}, r"may change between the states, not B"),
])
def test_a_missing_or_garbled_state_is_refused(before, after, reason):
    with pytest.raises(BuildError, match=reason) as error:
        estimate(nand2(), "A", "Y", before, after, LECTURE)
    print(error.value)


def test_a_dcvsl_complement_that_does_not_move_is_refused():
    with pytest.raises(BuildError, match=r"gives A and A_N the same level") as error:
        estimate(cell("DCVSL_XOR2"), "A", "Y", {"A": False, "A_N": True, "B": False, "B_N": True},
                 {"A": True, "A_N": True, "B": False, "B_N": True}, UNIT)
    print(error.value)


@pytest.mark.parametrize("unit", [(0, 1.2), (0.42, -1.2), (0.42, 0.0), (0.42,), ("0.42", 1.2),
                                  (0.42, float("nan")), None])
def test_a_unit_width_that_is_not_positive_is_refused(unit):
    with pytest.raises(BuildError, match=r"unit inverter must be two positive widths") as error:
        estimate(cell("INV_X1"), "A", "Y", {"A": False}, {"A": True}, unit)
    print(error.value)


def test_an_output_without_a_pullup_is_refused():
    # open-drain output: Y has no pfet to VPWR, so its rising edge has no conducting path
    open_drain = circuit("OPEN_DRAIN", "A Y", [("XMN0", "Y", "A", "VGND", "n", 0.42)])
    with pytest.raises(BuildError, match=r"OPEN_DRAIN.spice:2: Y has no pfet path to VPWR") \
            as error:
        estimate(open_drain, "A", "Y", {"A": True}, {"A": False}, UNIT)
    print(error.value)


def test_an_internal_stage_without_a_pulldown_is_refused():
    # the first inverter of the buffer lost its nfet, so n0 can rise but never fall
    buffer = circuit("BROKEN_BUF", "A Y", [("XMP0", "n0", "A", "VPWR", "p", 1.2),
                                           ("XMN1", "Y", "n0", "VGND", "n", 0.42),
                                           ("XMP1", "Y", "n0", "VPWR", "p", 1.2)])
    with pytest.raises(BuildError, match=r"BROKEN_BUF.spice:2: n0 has no nfet path to VGND") \
            as error:
        estimate(buffer, "A", "Y", {"A": True}, {"A": False}, UNIT)
    print(error.value)

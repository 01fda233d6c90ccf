"""Verilog model from the switch network"""

from pathlib import Path

import pytest

from zone_knit.build import build_cell
from zone_knit.cell import BuildError
from zone_knit.liberty import SPECIFY_LIBERTY
from zone_knit.netlist import parse_netlist, read_netlist
from zone_knit.rules import load_rules
from zone_knit.verilog import minimised, write_verilog

from test_build import TABLE

ROOT = Path(__file__).resolve().parents[1]
HEADER = ".subckt {name} {ports} VPWR VGND VPB VNB\n"


def circuit(name, ports, devices):
    lines = [HEADER.format(name=name, ports=ports)]
    for number, (device, drain, gate, source, kind, width) in enumerate(devices):
        model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
        body = "VNB" if kind == "n" else "VPB"
        lines.append(f"{device} {drain} {gate} {source} {body} {model} w={width} l=0.15\n")
    lines.append(".ends\n")
    return parse_netlist("".join(lines), f"{name}.spice", load_rules(TABLE))


def assigns(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith("assign")]


def nand_circuit():
    return circuit("NAND2", "A B Y", [("XMN0", "Y", "A", "n0", "n", 0.84),
                                      ("XMN1", "n0", "B", "VGND", "n", 0.84),
                                      ("XMP0", "Y", "A", "VPWR", "p", 1.2),
                                      ("XMP1", "Y", "B", "VPWR", "p", 1.2)])


def test_a_static_gate_keeps_its_readable_expression():
    nand = nand_circuit()
    print(assigns(write_verilog(nand)))
    assert assigns(write_verilog(nand)) == ["assign Y = ~(A & B);"]


def test_a_pullup_that_is_not_the_complement_is_refused_at_its_line():
    # a NAND pull-down under a NOR pull-up: at A=0, B=1 neither conducts
    broken = circuit("BROKEN", "A B Y", [("XMN0", "Y", "A", "n0", "n", 0.84),
                                         ("XMN1", "n0", "B", "VGND", "n", 0.84),
                                         ("XMP0", "Y", "A", "p0", "p", 2.4),
                                         ("XMP1", "p0", "B", "VPWR", "p", 2.4)])
    with pytest.raises(BuildError, match=r"BROKEN.spice:2: .*of Y are not complementary: "
                                         r"neither conducts at A=0, B=1"):
        write_verilog(broken)


def test_both_networks_conducting_is_refused_too():
    # at A=1, B=0 the nfet and the B pfet both conduct
    fight = circuit("FIGHT", "A B Y", [("XMN0", "Y", "A", "VGND", "n", 0.42),
                                     ("XMP0", "Y", "A", "VPWR", "p", 1.2),
                                     ("XMP1", "VPWR", "B", "Y", "p", 1.2)])
    with pytest.raises(BuildError, match="both conduct"):
        write_verilog(fight)


# a differential buffer: each tree pulls one side down, the loads hold the other up
DIFF_BUFFER = [
    ("XMN0", "X", "A", "VGND", "n", 0.84), ("XMN1", "X_N", "A_N", "VGND", "n", 0.84),
    ("XMN2", "Y_N", "X", "VGND", "n", 0.42), ("XMN3", "Y", "X_N", "VGND", "n", 0.42),
    ("XMP0", "X", "X_N", "VPWR", "p", 0.42), ("XMP1", "X_N", "X", "VPWR", "p", 0.42),
    ("XMP2", "Y_N", "X", "VPWR", "p", 1.2), ("XMP3", "Y", "X_N", "VPWR", "p", 1.2)]


def test_a_cross_coupled_load_is_solved_with_its_feedback():
    buffer = circuit("DIFF", "A A_N Y Y_N", DIFF_BUFFER)
    lines = assigns(write_verilog(buffer))
    print(lines)
    # with complementary inputs Y = ~A; with A = A_N the pair holds or fights, so X
    assert lines == ["assign Y = ((~A & A_N) | (A & ~A_N)) ? (~A) : 1'bx;",
                     "assign Y_N = ((~A & A_N) | (A & ~A_N)) ? (~A_N) : 1'bx;"]


def test_a_cross_coupled_pair_that_only_holds_is_refused_as_a_loop():
    # a cross-coupled pair with no tree: it only holds its state; the loop of two devices on
    # A gives the cell an input without a net on one terminal
    latch = circuit("HOLD", "A Y", [("XMP0", "Y", "X", "VPWR", "p", 0.42),
                                    ("XMN0", "Y", "X", "VGND", "n", 0.42),
                                    ("XMP1", "X", "Y", "VPWR", "p", 0.42),
                                    ("XMN1", "X", "Y", "VGND", "n", 0.42),
                                    ("XMN2", "n9", "A", "n8", "n", 0.42),
                                    ("XMN3", "n8", "A", "n9", "n", 0.42)])
    with pytest.raises(BuildError, match=r"HOLD.spice:2: the stages driving X, Y form a loop "
                                         r"\(X -> Y -> X\) that holds 2 states at A=0"):
        write_verilog(latch)


# stages judged in the states that the earlier stages allow

GATES = ROOT / "tests" / "cases" / "gates"


def gate(name):
    return read_netlist(GATES / f"{name}.spice", load_rules(TABLE))


@pytest.mark.parametrize("name, expected", [
    ("MUX2I_PAIRED", ["assign S_N = ~(S);", "assign Y = ~((A0 & S_N) | (A1 & S));"]),
    ("XOR2", ["assign A_N = ~(A);", "assign B_N = ~(B);",
              "assign Y = ~((A & B) | (A_N & B_N));"]),
])
def test_a_stage_that_takes_a_signal_and_its_complement_is_built(name, expected):
    # with the inverters' outputs free, S=1 with S_N=1 (or A=1 with A_N=1) leaves neither
    # network on; that state never occurs
    lines = assigns(write_verilog(gate(name)))
    print(lines)
    assert lines == expected


def evaluate(lines, inputs):
    """The levels of every assigned net, from assign lines of ~, & and | only."""
    values = dict(inputs)
    for line in lines:
        net, expression = line[len("assign "):].rstrip(";").split(" = ")
        python = expression.replace("~", " not ").replace("&", " and ").replace("|", " or ")
        values[net] = bool(eval(python, {}, dict(values)))
    return values


@pytest.mark.parametrize("name, output, function", [
    ("MUX2I_PAIRED", "Y", lambda v: not (v["A1"] if v["S"] else v["A0"])),
    ("MUX2_PAIRED", "X", lambda v: v["A1"] if v["S"] else v["A0"]),
    ("XOR2", "Y", lambda v: v["A"] != v["B"]),
    ("XNOR2_PAIRED", "Y", lambda v: v["A"] == v["B"]),
])
def test_the_model_of_a_paired_gate_gives_its_truth_table(name, output, function):
    circuit = gate(name)
    lines = assigns(write_verilog(circuit))
    inputs = [port.name for port in circuit.signal_ports if port.direction == "input"]
    for bits in range(1 << len(inputs)):
        state = {pin: bool(bits >> index & 1) for index, pin in enumerate(inputs)}
        assert evaluate(lines, state)[output] == function(state), (name, state)


def test_a_stage_that_floats_in_a_reachable_state_is_refused():
    with pytest.raises(BuildError, match=r"EINV.spice:6: the pull-up and pull-down of Z are not "
                                         r"complementary: neither conducts at A=0, TE=0 "
                                         r"\(so TE_N=1\), so Z floats"):
        write_verilog(gate("EINV"))


def test_a_pairing_mistake_is_still_refused():
    # the multiplexer with S and S_N swapped in the pull-up: at A0=0, A1=1, S=0 neither conducts
    swapped = circuit("SWAP", "A0 A1 S Y", [
        ("XMN0", "S_N", "S", "VGND", "n", 0.42), ("XMP0", "S_N", "S", "VPWR", "p", 1.2),
        ("XMN1", "Y", "A1", "n0", "n", 0.84), ("XMN2", "n0", "S", "VGND", "n", 0.84),
        ("XMN3", "Y", "A0", "n1", "n", 0.84), ("XMN4", "n1", "S_N", "VGND", "n", 0.84),
        ("XMP1", "Y", "A1", "p0", "p", 2.4), ("XMP2", "p0", "S", "VPWR", "p", 2.4),
        ("XMP3", "Y", "A0", "p1", "p", 2.4), ("XMP4", "p1", "S_N", "VPWR", "p", 2.4)])
    with pytest.raises(BuildError, match=r"of Y are not complementary: neither conducts at "
                                         r"A0=0, A1=1, S=0 \(so S_N=1\), so Y floats"):
        write_verilog(swapped)


def dual_rail_xor(true, false):
    """A static XOR2 taking each input and its complement as ports."""
    a, b = true
    a_n, b_n = false
    return circuit("XORD", f"{a} {a_n} {b} {b_n} Y", [
        ("XMN0", "Y", a, "n0", "n", 0.84), ("XMN1", "n0", b, "VGND", "n", 0.84),
        ("XMN2", "Y", a_n, "n1", "n", 0.84), ("XMN3", "n1", b_n, "VGND", "n", 0.84),
        ("XMP0", "Y", a, "p0", "p", 2.4), ("XMP1", "p0", b_n, "VPWR", "p", 2.4),
        ("XMP2", "Y", a_n, "p1", "p", 2.4), ("XMP3", "p1", b, "VPWR", "p", 2.4)])


def test_complement_ports_named_x_n_are_judged_only_where_they_differ():
    lines = assigns(write_verilog(dual_rail_xor(("A", "B"), ("A_N", "B_N"))))
    print(lines)
    assert lines == ["assign Y = ~((A & B) | (A_N & B_N));"]
    # named otherwise, A=0 with its complement at 0 is judged, and neither network conducts
    with pytest.raises(BuildError, match=r"neither conducts at A=0, AB=0, B=1, BB=1"):
        write_verilog(dual_rail_xor(("A", "B"), ("AB", "BB")))


def test_a_gate_on_a_node_inside_a_stack_is_refused():
    # W's inverter is gated by n0, which has a pull-down but no pull-up of its own
    inside = circuit("INSIDE", "A B Y W", [
        ("XMN0", "Y", "A", "n0", "n", 0.84), ("XMN1", "n0", "B", "VGND", "n", 0.84),
        ("XMP0", "Y", "A", "VPWR", "p", 1.2), ("XMP1", "Y", "B", "VPWR", "p", 1.2),
        ("XMN2", "W", "n0", "VGND", "n", 0.42), ("XMP2", "W", "n0", "VPWR", "p", 1.2)])
    with pytest.raises(BuildError, match=r"n0 gates the stage driving W, but no stage drives n0"):
        write_verilog(inside)


# loops

def test_a_latch_is_refused_with_its_loop_named():
    with pytest.raises(BuildError, match=r"DLATCH.spice:7: the stages driving Q, X form a loop "
                                         r"\(Q -> X -> Q\) that holds 2 states at D=0, GATE=0: "
                                         r"it is a latch or another sequential cell; zone-knit "
                                         r"does not build sequential cells yet"):
        write_verilog(gate("DLATCH"))


def ring(count, enable):
    """A ring of count stages: a NAND of EN and the last stage, or an inverter without EN,
    then inverters; Y reads the last stage."""
    nets = [f"X{index}" for index in range(count)]
    devices = []
    first = nets[0]
    if enable:
        devices += [("XMNE", first, "EN", "ne", "n", 0.84), ("XMN0", "ne", nets[-1], "VGND", "n", 0.84),
                    ("XMPE", first, "EN", "VPWR", "p", 1.2), ("XMP0", first, nets[-1], "VPWR", "p", 1.2)]
    else:
        devices += [("XMN0", first, nets[-1], "VGND", "n", 0.42),
                    ("XMP0", first, nets[-1], "VPWR", "p", 1.2)]
    for index in range(1, count):
        devices += [(f"XMN{index}", nets[index], nets[index - 1], "VGND", "n", 0.42),
                    (f"XMP{index}", nets[index], nets[index - 1], "VPWR", "p", 1.2)]
    devices += [("XMNY", "Y", nets[-1], "VGND", "n", 0.42), ("XMPY", "Y", nets[-1], "VPWR", "p", 1.2)]
    return circuit("RING", ("EN Y" if enable else "Y"), devices)


def test_a_ring_that_oscillates_is_refused():
    # with EN low the NAND holds X0 high and the ring settles; with EN high it has no state
    with pytest.raises(BuildError, match=r"the stages driving X0, X1, X2 form a loop "
                                         r"\(X0 -> X1 -> X2 -> X0\) that settles to no state "
                                         r"at EN=1, so it oscillates"):
        write_verilog(ring(3, enable=True))


def test_a_keeper_whose_node_floats_in_one_state_is_refused_as_holding():
    # a ratioed NOR node X with a pfet keeper gated by Y = !X: at A=0, B=0 the keeper holds X
    # high, or, with X low, Y keeps the keeper off and X floats low on its charge
    keeper = circuit("KEEP", "A B Y", [
        ("XMN0", "X", "A", "VGND", "n", 0.84), ("XMN1", "X", "B", "VGND", "n", 0.84),
        ("XMP0", "X", "Y", "VPWR", "p", 0.42),
        ("XMN2", "Y", "X", "VGND", "n", 0.42), ("XMP1", "Y", "X", "VPWR", "p", 1.2)])
    with pytest.raises(BuildError, match=r"the stages driving X, Y form a loop \(X -> Y -> X\) "
                                         r"that holds 2 states at A=0, B=0"):
        write_verilog(keeper)


def test_a_loop_just_past_the_feedback_limit_is_refused_at_the_limit():
    # ten inverters in a ring are judged, and hold two states; eleven are over the limit
    with pytest.raises(BuildError, match=r"form a loop \(X0 -> X1 -> .* -> X9 -> X0\) that "
                                         r"holds 2 states"):
        write_verilog(ring(10, enable=False))
    with pytest.raises(BuildError, match=r"11 nets settle only together, over the 10"):
        write_verilog(ring(11, enable=False))


def test_a_loop_of_complementary_stages_that_settles_is_still_refused():
    # X = ~(A & W) and W = ~(A | X): W is 0 at either level of A, so X = 1, yet X reaches its
    # own stage through W
    looped = circuit("CYCLE", "A X", [
        ("XMN0", "X", "A", "n0", "n", 0.84), ("XMN1", "n0", "W", "VGND", "n", 0.84),
        ("XMP0", "X", "A", "VPWR", "p", 1.2), ("XMP1", "X", "W", "VPWR", "p", 1.2),
        ("XMN2", "W", "A", "VGND", "n", 0.42), ("XMN3", "W", "X", "VGND", "n", 0.42),
        ("XMP2", "W", "A", "p0", "p", 2.4), ("XMP3", "p0", "X", "VPWR", "p", 2.4)])
    with pytest.raises(BuildError, match=r"the stages driving W, X form a loop \(W -> X -> W\) "
                                         r"of complementary stages"):
        write_verilog(looped)


def test_a_loop_cell_just_past_the_truth_table_count_is_refused():
    # the differential buffer of the cross-coupled test with inverters on further inputs: with
    # eleven inputs it is refused before any state is tried. (With ten its table is written,
    # but the minimiser takes minutes over the 512 states with A = A_N, so that case is left
    # out of the quick tests.)
    def buffer(extra):
        devices = list(DIFF_BUFFER)
        for index in range(extra):
            devices += [(f"XMN{index + 4}", f"Z{index}", f"B{index}", "VGND", "n", 0.42),
                        (f"XMP{index + 4}", f"Z{index}", f"B{index}", "VPWR", "p", 1.2)]
        ports = "A A_N Y Y_N " + " ".join(f"B{index} Z{index}" for index in range(extra))
        return circuit("DIFFB", ports, devices)

    lines = assigns(write_verilog(buffer(1)))
    print(lines)
    assert lines == ["assign Y = ((~A & A_N) | (A & ~A_N)) ? (~A) : 1'bx;",
                     "assign Y_N = ((~A & A_N) | (A & ~A_N)) ? (~A_N) : 1'bx;",
                     "assign Z0 = ((~A & A_N) | (A & ~A_N)) ? (~B0) : 1'bx;"]
    with pytest.raises(BuildError, match=r"11 inputs, over the 10 that a truth table covers"):
        write_verilog(buffer(9))


def test_inputs_just_past_the_walked_count_are_refused():
    # sixteen inverters are walked through every input state; seventeen are refused
    def inverters(count):
        devices = []
        for index in range(count):
            devices += [(f"XMN{index}", f"Y{index}", f"A{index}", "VGND", "n", 0.42),
                        (f"XMP{index}", f"Y{index}", f"A{index}", "VPWR", "p", 1.2)]
        ports = " ".join(f"A{index} Y{index}" for index in range(count))
        return circuit(f"INV{count}", ports, devices)

    assert len(assigns(write_verilog(inverters(16)))) == 16
    with pytest.raises(BuildError, match=r"17 inputs, over the 16"):
        write_verilog(inverters(17))


@pytest.mark.parametrize("ones, free, expected", [
    (set(), set(), "1'b0"),
    ({0, 1, 2, 3}, set(), "1'b1"),
    ({1, 2}, set(), "(~A & B) | (A & ~B)"),
    ({3}, set(), "A & B"),
    ({1, 3}, set(), "B"),
    ({3}, {1}, "B"),
    ({0}, {1, 2, 3}, "1'b1"),
])
def test_the_minimiser(ones, free, expected):
    print(f"ones {sorted(ones)}, free {sorted(free)} -> {minimised(['A', 'B'], ones, free)}")
    assert minimised(["A", "B"], ones, free) == expected


# the specify block and its note

def stripped(text):
    return [line.strip() for line in text.splitlines()]


def test_the_note_stands_above_the_delays_or_alone():
    nand = nand_circuit()
    timing = {("B", "Y"): (0.11, 0.095), ("A", "Y"): (0.1, 0.09)}
    lines = stripped(write_verilog(nand, timing=timing, note="delays in ns from a test"))
    print("\n".join(lines))
    start = lines.index("specify")
    assert lines[start - 1:start + 4] == ["// delays in ns from a test", "specify",
                                          "(A => Y) = (0.1000, 0.0900);",
                                          "(B => Y) = (0.1100, 0.0950);", "endspecify"]

    note = "no specify block for NAND2, because test.lib does not hold it yet"
    lines = stripped(write_verilog(nand, note=note))
    print("\n".join(lines))
    assert f"// {note}" in lines
    assert "specify" not in lines and "endspecify" not in lines

    lines = stripped(write_verilog(nand))
    assert [line for line in lines if line.startswith("//")] == [
        "// NAND2, written by zone-knit build from its schematic"]


def build_logged(tmp_path, netlist="INV_X1"):
    logged = []
    paths = build_cell(ROOT / "cells" / f"{netlist}.spice", tmp_path / "out", TABLE,
                       log=logged.append)
    print("\n".join(logged))
    return paths, logged


@pytest.mark.parametrize("liberty", ["absent", "without the cell"])
def test_a_build_warns_of_a_cell_that_the_liberty_lacks(tmp_path, monkeypatch, liberty):
    monkeypatch.chdir(tmp_path)
    if liberty == "absent":
        expected = f"no specify block for INV_X1, because there is no {SPECIFY_LIBERTY} yet"
    else:
        path = tmp_path / SPECIFY_LIBERTY
        path.parent.mkdir(parents=True)
        path.write_text('library ("zk_tt_025C_1v80") {\n  cell ("OTHER") {\n  }\n}\n')
        expected = f"no specify block for INV_X1, because {SPECIFY_LIBERTY} does not hold it yet"
    print(f"building INV_X1 with the typical Liberty {liberty}")
    paths, logged = build_logged(tmp_path)
    assert f"  warning: {expected}" in logged
    lines = stripped(paths["verilog"].read_text())
    assert f"// {expected}" in lines and "specify" not in lines


def test_a_build_of_a_characterised_cell_has_delays_and_no_warning(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    print(f"building INV_X1 beside {SPECIFY_LIBERTY}")
    paths, logged = build_logged(tmp_path)
    assert not [line for line in logged if "warning" in line]
    lines = stripped(paths["verilog"].read_text())
    assert "specify" in lines and "(A => Y)" in "\n".join(lines)


def test_a_build_beside_a_garbled_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / SPECIFY_LIBERTY
    path.parent.mkdir(parents=True)
    path.write_text('library ("zk_tt_025C_1v80") {\n  cell ("INV_X1") {\n')
    print(f"building INV_X1 beside a {SPECIFY_LIBERTY} that ends inside a group")
    with pytest.raises(BuildError, match="ends inside a group") as error:
        build_logged(tmp_path)
    print(f"  raised: {error.value}")
    assert not (tmp_path / "out" / "verilog" / "INV_X1.v").exists()


def tie_circuit(high_gate="LO", low_gate="HI"):
    return circuit("TIE", "HI LO", [("XMN0", "LO", low_gate, "VGND", "n", 0.42),
                                    ("XMP0", "HI", high_gate, "VPWR", "p", 1.2)])


def test_a_tie_cell_drives_constants():
    assert assigns(write_verilog(tie_circuit())) == ["assign HI = 1'b1;", "assign LO = 1'b0;"]


@pytest.mark.parametrize("high_gate, low_gate, net", [("HI", "HI", "HI"), ("LO", "LO", "LO")])
def test_a_tie_output_gated_by_itself_is_refused(high_gate, low_gate, net):
    # a device gated by its own output holds it a threshold from the rail
    with pytest.raises(BuildError, match=rf"TIE.spice:\d: output {net} is held only by a "
                                         rf"device gated by {net} itself"):
        write_verilog(tie_circuit(high_gate, low_gate))


def test_a_tie_net_that_nothing_turns_on_floats():
    # the pfet's gate is the high output of another pfet that the nfet's output gates
    floating = circuit("TIE", "HI LO", [("XMN0", "LO", "LO2", "VGND", "n", 0.42),
                                        ("XMN1", "LO2", "HI", "VGND", "n", 0.42),
                                        ("XMP0", "HI", "VPWR", "VPWR", "p", 1.2)])
    with pytest.raises(BuildError, match=r"HI has only a pull-up, .* so HI floats"):
        write_verilog(floating)


def test_a_diode_held_node_biases_a_tie_high():
    # the diode-connected nfet holds its node a threshold above VGND, which turns the pfet on
    diode = parse_netlist((ROOT / "tests" / "cases" / "netlist" / "tie_diode.spice").read_text(),
                          "tie_diode.spice", load_rules(TABLE))
    assert assigns(write_verilog(diode)) == ["assign net1 = 1'b0;", "assign HI = 1'b1;"]


def test_a_gate_held_by_a_tie_net_inside_the_cell_is_a_constant():
    # a NAND2 whose B is held high by a tie pair inside the cell acts as an inverter
    held = circuit("HELD", "A Y", [("XMN0", "Y", "A", "n0", "n", 0.84),
                                   ("XMN1", "n0", "hi", "VGND", "n", 0.84),
                                   ("XMN2", "lo", "hi", "VGND", "n", 0.42),
                                   ("XMP0", "Y", "A", "VPWR", "p", 1.2),
                                   ("XMP1", "Y", "hi", "VPWR", "p", 1.2),
                                   ("XMP2", "hi", "lo", "VPWR", "p", 1.2)])
    assert assigns(write_verilog(held)) == ["assign hi = 1'b1;", "assign lo = 1'b0;",
                                            "assign Y = ~(A & hi);"]


def test_an_output_with_one_network_on_an_input_is_refused():
    # an open-drain output floats while A is low, so it is no tie
    drain = circuit("OPEN", "A Y Z", [("XMN0", "Y", "A", "VGND", "n", 0.42),
                                    ("XMN1", "Z", "A", "VGND", "n", 0.42),
                                    ("XMP0", "Z", "A", "VPWR", "p", 1.2)])
    with pytest.raises(BuildError, match=r"output Y has no static CMOS stage"):
        write_verilog(drain)

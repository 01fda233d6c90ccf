# zone-knit

zone-knit turns a sized transistor netlist into a finished SKY130 standard cell in a 12-track row of 4.08 um. It folds wide devices, orders the gate columns so that diffusion is shared, routes on li1 with met1 only where li1 cannot finish a net, and writes the GDS with gdstk, a LEF abstract and a Verilog model. Every geometric number comes from the design-rule table in `rules/sky130.rules` and the row template in `zone_knit.template`.

The library holds INV_X1, INV_X4, BUF_X4, NAND2_X1, AOI21_X1, AOI22_X1, DCVSL_XOR2, TIE, TAP and FILL_X1, FILL_X2 and FILL_X4. The rest of the first release (DCVSL_AOI21) and the part of the proving block that uses it are listed in `signoff/pending` until they are built.

## Getting started

On a fresh machine with Python 3.11 or later (and its `venv` module), two commands build the library and run the tests:

```
make
make test
```

Each of them creates the project venv in `.venv/` on its first run, installs the package and its test extra from `pyproject.toml` into it, and reuses it afterwards. `make clean` removes `build/` and keeps the venv. Building and these tests need nothing but Python and the packages that the venv installs.

The other commands need the tools of the flow:

| Command | Needs |
|---|---|
| `make`, `make test`, `zone-knit build`, `zone-knit template` | Python only |
| `make test-tools` (the tests that run ngspice, KLayout, OpenROAD or Yosys, or read the PDK) | ngspice, KLayout, OpenROAD, Yosys, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command |
| `make ratio` | ngspice and the SKY130 PDK under `$PDK_ROOT` |
| `make drc-extra`, `make drc-extra-gates` | KLayout |
| `make liberty`, `make views` | ngspice, Magic, Netgen, the PDK and the `signoff` command |
| `make block` | OpenROAD and the KLayout Python module of the venv |
| `make synth` | Yosys with its abc (`yosys-abc`) |
| `make logical-effort` | ngspice, Magic, the PDK and the `signoff` command |
| `make signoff`, `make signoff-gates` | ngspice, KLayout, Magic, Netgen, the PDK and the `signoff` command |

The project does not ship `signoff`; it is a tool that the machine must provide.

## Signing off a cell of your own

Build your netlist into a folder of its own, then point a sign-off configuration at it, as `signoff/gates.toml` does for the project's own test gates:

```
zone-knit build my_gate.spice --out build/mine
```

```
# signoff/mine.toml
include = "signoff/zone_knit.limits.toml"
name = "mine"

[library]
cells = ["MY_GATE", "TAP"]
layout = "build/mine/gds/{cell}.gds"
schematic = "{cell}.spice"
lef = ["build/mine/lef/{cell}.lef", "lef/zk_site.lef"]
verilog = "build/mine/verilog/{cell}.v"
tap = "TAP"

[[cell]]
name = "TAP"
layout = "build/gds/TAP.gds"
schematic = "cells/TAP.spice"
lef = ["lef/TAP.lef", "lef/zk_site.lef"]
verilog = "verilog/TAP.v"
```

`make cells` draws TAP, and `signoff run signoff/mine.toml --only drc,lvs,lef,abutment` then checks your cell beside it. The `schematic` path names your netlist, which LVS compares with the layout.

## Mapping a design onto the library

You can map a combinational design of your own onto the library with Yosys and abc, and prove the mapped netlist equal to your source, with one command:

```
.venv/bin/python synth/check.py my_adder.v --top my_adder
```

It runs `synth/map.tcl` in Yosys, which reads your Verilog, runs `synth -flatten -top`, maps the result with `abc -liberty liberty/zk_tt_025C_1v80.lib` and abc's default script, ties constants to TIE cells (`hilomap -hicell TIE HI -locell TIE LO`), prints `stat -liberty` and writes `build/synth/my_adder.mapped.v`. The command then reads the netlist back and refuses any cell that the library cannot place, and any constant that reaches an output or a cell input without a TIE cell. Last, `synth/prove.tcl` reads your source as gold and the netlist over the cells' Verilog models in `verilog/` as gate, flattens both, and proves them equal with `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`. The command exits with status 1 and names the cause when Yosys or abc fails, when a cell is refused, or when any output bit is not proven, so a proof that Yosys cannot close counts as a failure. `--out DIR` puts the netlist and the logs elsewhere, `--liberty` names another Liberty, and `make synth` runs the check on every design in `tests/cases/synth`.

The two scripts take their inputs from the environment, so you can also run them in a flow of your own:

```
export TMPDIR=/tmp
VERILOG_FILES="my_adder.v" TOP=my_adder LIBERTY=liberty/zk_tt_025C_1v80.lib \
    NETLIST=my_adder.mapped.v yosys -c synth/map.tcl
VERILOG_FILES="my_adder.v" TOP=my_adder NETLIST=my_adder.mapped.v \
    CELL_MODELS="$(echo verilog/*.v)" yosys -c synth/prove.tcl
```

Set `TMPDIR` to a short path and `TERM` to a terminal other than `dumb` when you run Yosys yourself, because abc hangs otherwise. `synth/check.py` sets both.

Note the following about the mapping:

- The DCVSL cells are kept out of the mapping (`abc -dont_use DCVSL_*`), because every input of such a cell comes with its complement, which abc cannot supply. Instance them by hand, as the proving block does.
- abc needs a buffer to read a library, and BUF_X4 is the library's only one. Without it, abc crashes and Yosys 0.69 stops with `ABC failed with status B` (abc run alone warns that its genlib reader cannot detect the buffer gate).
- The library holds no flip-flop, so a sequential design keeps its `$_DFF_` cells and the check refuses it.
- `map.tcl` turns off Yosys's on-disk cache of the Liberty that it converts for abc (`libcache -scl -disable`), because the cache can hand abc a stale copy when the Liberty is rewritten in place.

The designs of `tests/cases/synth` map as follows (`make synth` at commit a366f49 with uncommitted changes):

| Design | Cells | Area (um2) |
|---|---|---|
| adder4, a 4-bit adder with carry in and carry out | 27 NAND2_X1, 21 INV_X1 and 2 AOI21_X1 (50) | 296.534 |
| compare4, a 4-bit magnitude comparator | 14 NAND2_X1, 14 INV_X1, 3 AOI21_X1 and 2 AOI22_X1 (33) | 230.846 |

## How a cell is laid out

A device wider than its row's finger budget (1.335 um for an nfet, 1.625 um for a pfet, printed by `zone-knit template`) is folded into the fewest fingers that fit, each on the 5 nm grid and the widths summing exactly to W. The gate columns are then ordered by an A* search over both rows at once: the fewest diffusion breaks first, then the narrowest cell, then the least routing. An empty column between two fingers of one net is bridged by diffusion, so a folded pull-up does not break the pull-down row. The search is exact up to 12 fingers a row. Above that it still finds the fewest breaks and the narrowest cell, but takes a routing estimate within twice the least, and the build log says so; if it runs past its count of search nodes, an Euler heuristic orders each row instead.

The router joins each net on li1 and met1, negotiating between nets that compete for the same space, and keeps one li1 track over each row (track 3 over the n row, track 7 over the p row) free of diffusion contacts for wires that run along the row. If the order with the fewest breaks cannot be routed, the build tries the same order mirrored, which has the same breaks and width but meets the router the other way round, and then orders that weigh routing against breaks (each as found and mirrored), and logs the breaks it pays. The gap between two shapes of one net closer than their spacing is filled. Once every gap is filled, a fill that leaves a part of the merged shape that no square of the layer's width reaches (counted on the 5 nm grid), as a fill across a short face or between two corners does, gives way to a join that reaches that width into each shape; where another net's shape forbids that join, the route fails and the next order is tried. The test `tests/test_breaks.py` compares the breaks drawn in every cell with an exhaustive search, and lists each case that pays more in `signoff/pending`.

## Drivers, the buffer and the tie cell

INV_X4 is INV_X1 at four times the width, and its 4.8 um pfet and 1.68 um nfet are folded into three and two fingers. BUF_X4 is two stages in one cell, a unit inverter driving a four-unit one, so the first stage works at a stage effort of 4 and the cell's input is as light as INV_X1's. Its description gives each stage its own drive:

```
name = "BUF_X4"
drive = 4
inputs = ["A"]
outputs = ["Y"]

[[stage]]
output = "X"
pulldown = "A"
drive = 1

[[stage]]
output = "Y"
pulldown = "X"
```

A stage without `drive` takes the cell's. The internal net `X` appears in the Verilog model as a wire, and the Liberty function is written over the pins alone (`Y = A`).

TIE gives a constant 1 on HI and a constant 0 on LO. HI comes through a unit pfet from VPWR whose gate is LO, and LO through a unit nfet to VGND whose gate is HI, so no gate of the cell sits on a rail:

```
name = "TIE"
kind = "tie"
high = "HI"
low = "LO"
```

Use HI and LO only to drive transistor gates, that is the inputs of other cells, as many as you like. A gate draws no current once charged, so the output stays at its rail, and the device's channel lies between a long tie net and the rail, so a glitch coupled onto the net or a discharge on the rail reaches the driven gate oxide through its on-resistance rather than directly. Never tie a supply, a well, a source or drain, or a net that another output drives to HI or LO. A net that draws current drops the level across the device, and a net forced to the other level turns off the device that holds the opposite output, after which neither output is driven. HI and LO together can tie a DCVSL input pair, because they are exact complements (the proving block ties one pair this way). The kit's conb_1, which TIE is compared with, uses two poly resistors instead. `zone-knit build` takes a tie of any shape from a netlist. A net that only a pull-up or only a pull-down reaches, whose gates are rails or other such nets, is taken at its own rail's level, and the build stops if its device is then off. A node held by a diode-connected device may bias a gate inside the cell, as in a tie-high whose pfet gate sits a threshold above VGND, but an output held only that way is refused.

## DCVSL cells

A DCVSL cell is described in `cells/NAME.toml` by its two nmos trees, and the size stage adds the cross-coupled pfet load and an inverter on each side:

```
name = "DCVSL_XOR2"
kind = "dcvsl"
inputs = ["A", "A_N", "B", "B_N"]
outputs = ["Y", "Y_N"]
true = "(A & B_N) | (A_N & B)"
false = "(A & B) | (A_N & B_N)"
load_um = 0.42
```

Every input comes with its complement, written X_N. The `true` tree pulls the internal node `nt` down when the first output is 1, and the `false` tree pulls `nf` down when it is 0; the size stage refuses trees that conduct together, or both stay off, for an input state in which every pair differs. Tree devices get the usual stack sizing, and `load_um` is the width of each load pfet. The sign-off configuration gives such a cell `legal = "(A ^ A_N) & (B ^ B_N)"`, so that only those input states are simulated, and its Verilog model gives X outside them.

`make bench` rewrites `benches/dcvsl_margin.sp` from the DCVSL cells' descriptions. For each path of each tree, it starts from a state in which the other tree holds the outputs, turns the path on with the path's inputs at a lowered high level, and finds the lowest level that still overturns the load. The figure, the highest such level as a share of vdd, is bounded by the specification at 0.75 at every corner. `reports/dcvsl.md` shows it against the load width.

## Characterisation

`make liberty` extracts every cell with `signoff extract` (with wire and poly resistance, parasitics = "rc"; TAP keeps capacitance only) and runs `zone-knit characterise`, which writes `build/liberty/zk_tt_025C_1v80.lib` and `build/liberty/zk_ss_100C_1v60.lib`. `make views` copies them to `liberty/`, where the sign-off reads them, and rebuilds the Verilog from the typical one.

| Item | Value |
|---|---|
| Corners | tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v60 (ss, 1.60 V, 100 C). Each Liberty file holds at its own corner only. At 1.60 V the cells switch more slowly at low temperature than at 100 C, so zk_ss_100C_1v60 is not a bound for a die that runs colder. |
| Tables | 7 x 7: input transition from 10 ps to 1.5 ns, geometric, by load from 0.5 to 32 times the gate capacitance of the cell's widest input or, where it is wider, of the widest gate of an output's own stage (BUF_X4's second stage), geometric |
| Thresholds | delay from 50 % to 50 %, transition from 20 % to 80 %, a straight input ramp |
| Side states | each table point holds the delay of the slowest side state of its timing group, and the largest transition and the largest energy over the same side states; a pin whose output follows it in some states and opposes it in others gets a timing group for each sense |
| Energy | internal energy from the supplies, less leakage and the C vdd² of an output that rises; an event that switches two outputs shares it between them, and a pin's internal_power group holds the larger energy of its senses |
| Leakage | every input state, or every legal one of a DCVSL cell |

One ngspice process characterises one cell at one corner, stepping its tables with `alter` inside one control block, and `-j N` (or `make liberty JOBS=N`) sets how many run at once. Each transient's window is sized to its table point from a rough expected output transition, scaled by the same gate as the loads, because BUF_X4's output stage is four times its input. Its largest step is a fifth of the output transition that the runs before it predict, and never under 4 ps. A point takes the transition at the next lighter load on its row, grown by the ratio of the two lighter loads' transitions, or at the second load by the same ratio on the row above. The lightest load takes the transition at the next faster input, grown by the ratio of the two faster inputs' transitions, and each ratio is held to 2. The fastest, lightest point of each event runs at 4 ps, so that no event's tables depend on the events before it. ngspice's truncation-error tolerance (`trtol`) is 1 in place of its default of 7, because the supply charge into a heavy load needs the shorter steps that it gives. `make test-tools` characterises INV_X4 at ss_100C_1v60 with every largest step at 1 ps and requires each delay and transition entry of the committed Liberty within 5 % or 2 ps of it. A cell with no input (TIE) gets its leakage in its one state and no timing group. ngspice's exit status and every measure are checked, and a failure names the cell, the corner and the run.

The Verilog models carry a specify block whose delays are read from the tt Liberty at one table point, the input transition nearest an FO4 edge (index 3 of 7) and four times the table's load scale (index 4 of 7), which is the load of four of the widest input of a single-stage cell, of four inputs of BUF_X4's second stage for BUF_X4, and for DCVSL_XOR2 four times the gate on its internal node (2.04 um against 1.68 um at A), so the Verilog holds no number of its own. A cell that the typical Liberty does not hold yet, such as a netlist of your own before it is characterised, gets a Verilog model with a comment in place of the specify block, and the build log warns of it.

## Logical effort

`make logical-effort` extracts the drawn cells and their matches in sky130_fd_sc_hd (`signoff/kit.toml`) with `signoff extract`, and `studies/logical_effort.py` fits the logical effort g and the parasitic delay p of every pin and output edge of every logic cell at both corners. It writes `reports/logical_effort.md`, which gives each figure beside the width-counting estimate from the schematic and the kit cell's own, and explains how to use them to size a path.

| Item | Value |
|---|---|
| Bench | a chain of five copies of the cell; stage k stands for h^(k-1) copies, so every copy drives h copies of the same pin in turn, and the side inputs sit at a level that passes the edge; the third stage is timed |
| Sweep | h = 1, 2, 3, 4, 6 and 8, rising and falling outputs apart, every side state that passes the edge (the report gives the slowest at h = 4) |
| Fit | d = g h + p by least squares, in units of tau, the mean slope of INV_X1's two lines at the corner, with the standard error of g and of p; every side state's sweep is fitted, and a sweep with a missing or non-finite point, a delay that does not rise with h, a point farther from the line than 2 % of its own delay, or a line that meets h = 0 at or below zero gives no fit and is a miss of the cell |
| DCVSL | each output edge is timed from the input of its pair that moves the same way, and the delay at h = 4 is printed beside the Liberty arc from that input |
| Cross-check | a five-stage INV_X1 ring whose stages also drive three dummies (the chain at h = 4) and a plain one (h = 1), each edge within 3 % of the fit, and the rings' difference over 3 against the slope |

Every copy in the chain is loaded in turn, as a gate in a real fanout is; a copy that drives nothing moves its output faster while its input is still moving, so it draws more charge through its gate-drain capacitance and such a chain reads slower. A copy of a cell stands for many by a multiplier on each device, resistor and capacitor of its extracted netlist, which `zone_knit.effort.scaled_subckt` writes, because ngspice passes an instance's `m` to the resistors and capacitors of a subcircuit but not to its transistors. One ngspice process sweeps one chain (a pin, an output and a side state) of one cell at one corner, stepping h with `alterparam`, and `-j N` (or `make logical-effort JOBS=N`) sets how many run at once. The chains run apart because a deck that holds them all steps every chain at the pace of the fastest edge among them, which took longer than the chains in decks of their own. Each chain runs first in a short window (5 units of the corner's time constant for each stage and each step of h + 4) and, where a measure is missing or the last stage has not settled, once more in a window of 8 units, with a largest step of 4 ps. TIE and conb_1 have no input and are not swept. The study fails when the ring cross-check fails, and when a fit misses for a cell, its own or the kit's, that has no row `plan:effort:CELL` in `signoff/pending`, or a cell under such a row has no miss. Each point times a gate that toggles with every edge of the chain, so its stack nodes hold the charge that the last edge left, and a gate that has sat idle can be a few percent slower on its first edge. The multiplier is checked beyond the inverter by `make test-tools`, which times NAND2_X1's B row (A = 1) at h = 4 in a chain of 341 separate instances and requires both edges within 3 % of g h + p. In the CI run of commit 8509db0 on a clean clone, pinned to two cores, the study took 456 s of the 1395 s that `.ci/run` took in all. `--cells NAME` sweeps some cells with INV_X1, writes the report under `build/logical_effort/` and leaves the pending rows unchecked, and `--cross-check-only` runs INV_X1 and the rings alone.

## Technology LEF and row cells

`make cells` also writes `build/lef/zk_tech.lef`, the technology LEF that a placer and router read, from the rule table: li1 to met5 with their widths, spacings (and the wider spacing of metal over 3 um), areas, pitches and offsets, mcon to via4 with their enclosures, a fixed via and a generated via rule for each cut, and the site zk_site. None of its widths, spacings, areas and enclosures may fall under those of the kit's own technology LEF (`sky130_fd_sc_hd__nom.tlef` under `$PDK_ROOT`), and `make test-tools` compares both the committed file and one written from the rule table with it, so a cut in the table fails there and not only in the sign-off's rebuilt check. The tracks lie on the pin grid: li1 and met2 at x = 0.23 + 0.46 j, met1 at y = 0.17 + 0.34 k, met3 to met5 on multiples of those. `make views` copies it to `lef/`.

TAP (LEF class CORE WELLTAP) ties the n-well to VPWR and the substrate to VGND, and the logic cells carry VPB and VNB as ports. FILL_X1, FILL_X2 and FILL_X4 (CORE SPACER) fill gaps of 1, 2 and 4 sites with the rails, the n-well and both implant bands, so that two cells a few sites apart do not leave n-well gaps under nwell.2a. A fill cell is described in `cells/NAME.toml` by `kind = "fill"` and `sites`.

## Proving block

`make block` places and routes a small block of every row cell with OpenROAD (`block/flow.tcl`, two threads) on the technology LEF: the lecture's 4:16 register-file decoder with INV_X4 word-line drivers, a DCVSL parity tree of seven DCVSL_XOR2 cells whose eighth input pair is tied to 0 by a TIE, an AOI21_X1 enable, the lecture's 2:1 multiplexer of AOI22_X1 and INV_X1, and BUF_X4 on the parity and multiplexer outputs, written as `block/block.v` by `block/make_block.py`. TAP goes in every 14 um, FILL fills the gaps, and `block/stream.py` merges the cell layouts with the routed DEF into `build/block/block.gds`, which the sign-off's routed check reads with `build/block/block.odb`. `block/tap_distance.py` checks that no cell lies more than 15 um from a tap in its row, and `reports/block.md` gives the block's figures.

## Commands

A single netlist can be built with `zone-knit build my_gate.spice`, which writes `build/gds/`, `build/lef/` and `build/verilog/`. `--out DIR` writes them under another folder, and `--rules FILE` names another rule table (by default `rules/sky130.rules` in the working folder, else the one beside the package). Every netlist named is tried; the command exits with status 1 if any failed, and a cell that fails leaves none of its views behind. `zone-knit template` prints the row template and the finger budgets derived from the rule table.

| Target | What it does |
|---|---|
| `make` or `make cells` | draws every cell of `signoff/cells.toml` into `build/` |
| `make test` | runs the tests that need only Python |
| `make test-tools` | runs the tests that run ngspice, KLayout or OpenROAD, or read the PDK |
| `make views` | copies the rebuilt Liberty, LEF and Verilog over the committed `liberty/`, `lef/` and `verilog/` |
| `make schematics` | rewrites `cells/NAME.spice` from `cells/NAME.toml` and the committed P/N ratio |
| `make bench` | rewrites `benches/dcvsl_margin.sp` from the DCVSL cells' descriptions |
| `make liberty` | extracts the cells and characterises them into `build/liberty/` |
| `make ratio` | measures the P/N ratio again in ngspice at tt and rewrites `cells/sizing.toml` |
| `make drc-extra` | runs `rules/extra.drc` on each cell alone, the project's KLayout script for rules that the kit's decks do not code or do not check on a lone cell (nwell.1, which a placed row meets by merging the n-well of neighbours) |
| `make drc-extra-gates` | runs the same script on the unseen-gate set in `build/gates/` |
| `make block` | places and routes the proving block into `build/block/` |
| `make synth` | maps the designs of `tests/cases/synth` onto the typical Liberty and proves each equal to its source |
| `make logical-effort` | extracts the cells and their kit matches, fits g and p, checks the fit with two rings and rewrites `reports/logical_effort.md` |
| `make signoff` | runs `signoff run signoff/zone_knit.toml` |
| `make gates` | draws the unseen-gate set of `tests/cases/gates` into `build/gates/` |
| `make signoff-gates` | runs drc, lvs, lef and abutment of `signoff/gates.toml` on that set |

## Sign-off

The library is judged by `signoff run signoff/zone_knit.toml`, run from the project's root. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also names every cell, bench, fault and block of the first release that is not built yet.

## Writing a netlist

A netlist holds one `.subckt` with ports VPWR, VGND, VPB and VNB beside the signal ports. Cell, port and net names are plain identifiers (letters, digits and underscores, not starting with a digit, and no Verilog keyword), and since SPICE ignores case, two names that differ only in case are refused. Devices are `sky130_fd_pr__nfet_01v8` (or `sky130_fd_pr__special_nfet_01v8`) and `sky130_fd_pr__pfet_01v8`, with L = 0.15 um and W in um on the 5 nm grid. An nfet must be at least 0.36 um wide and a pfet 0.42 um. zone-knit renames an nfet under 0.42 um to `special_nfet_01v8`, because ngspice has no `nfet_01v8` bin there. W and L are SPICE numbers in micrometres, as in the kit's netlists, so `w=4.2e-1` and `w=0.42` are both 0.42 um, and a scale suffix multiplies (`w=1e+06u` is 1 um). A stage output, a net that both a pull-up and a pull-down reach, must be a port or the gate of a device. A net that is not a port must touch at least two device terminals, gates counted, so a misspelt rail such as VGDN is refused at its own line. A port may touch a single terminal, as the output of a tie cell does. Every stage output must have exactly one of its networks conducting in every state that the inputs can take, with each gate that an earlier stage drives at the level that stage gives it. So a stage that pairs each data input with S in one network and with S_N, an inverter's output, in the other is judged only where S_N is the complement of S, and an input named X_N beside an input X is taken as its complement, so that states with both at one level are not judged. A stage that floats or fights in such a state, such as a three-state output, is refused with the state. Every gate must be on an input or a stage output; a gate on a node inside a stack is refused. A device whose channel joins two nets that each touch both an nfet and a pfet, as in a transmission gate, is refused when the netlist is read, since zone-knit builds no pass-gate cells yet. A stage output that reaches a gate of its own stage through further stages forms a feedback loop. A loop through a ratioed stage, such as the cross-coupled load of a DCVSL cell, is built when it settles to exactly one state in every input state, and the Verilog model gives each output the level of every stable state and X where the states disagree (only where X and X_N are equal). A loop that holds more than one state (a latch, or a keeper whose node floats on its charge in one of them, since a net in a loop with neither network conducting keeps its level), settles to none (a ring oscillator) or is made of complementary stages alone is refused with its nets, since zone-knit builds no sequential cells yet. A device whose drain and source are one net, or whose drain and source are VPWR and VGND, is refused.

A netlist that cannot be built stops with the file, line and reason, and nothing is written.

### Limits

| Limit | Value | Reason |
|---|---|---|
| Fingers in each row, after folding | 20 | the largest row built clean in the unseen-gate set (INV_P32) |
| Devices in series between a net and its rail | 6 | the deepest stack built clean in the set (NAND6) |
| Inputs of a cell | 16 | the stage check walks all 2^N input states, as bit-parallel words |
| Inputs of a cell whose Verilog needs a truth table, and nets of one feedback loop | 10 | each is tried over all 2^N states one by one |

A netlist past the first two limits is refused when it is read, with the limit and the line of the device that passes it, and one past the others when its Verilog model is written, before it is drawn. Folding follows from the first limit, so a device can have at most 20 fingers.

## Benchmarks

`.venv/bin/python benchmarks/order_speed.py` prints the processor time of `zone-knit build` on AOI21_X1 and on the 10-column test netlist NAND5, and of the exhaustive break search on the largest row, against the goal of 1 s a cell on one core. At commit fb57085, five runs pinned to one core of a shared machine gave NAND5 0.548 s, 0.596 s, 0.874 s, 0.901 s and 1.238 s, so the goal is not met in every run, and the row `plan:speed:build_nand5` in signoff/pending stays open.

`.venv/bin/python benchmarks/characterise_speed.py` draws and extracts the logic cells in a temporary copy of the project, characterises each at both corners with one worker, and prints the processor seconds a cell and a corner, the ratio to one FO4 transient of INV_X1 in the same run, and each cell's total against the goal of 20 s of one core. In six runs on 2026-12-21 at commit e4185c2, each pinned to one core of a shared machine, DCVSL_XOR2 took 34.9 to 43.8 s and AOI22_X1 58.5 to 67.8 s, over the goal, and INV_X1, NAND2_X1 and AOI21_X1 took at most 2.2 s, 6.4 s and 20.4 s. The unmet goals are the rows `plan:speed:characterise_dcvsl_xor2` and `plan:speed:characterise_aoi22_x1` in signoff/pending.

`benchmarks/logical_effort.md`, which the study writes, gives the seconds of each ngspice process, one cell at one corner on one thread, and the study's wall time. In the run at commit 8c5cd48 on two workers pinned to two cores (while other tests ran on the machine's other cores), DCVSL_XOR2 took 410 s at ss and 244 s at tt, and the whole study 802 s.

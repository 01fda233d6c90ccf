# Proving block

The proving block places and routes every row cell of the library in one small design, so that the sign-off can check the cells in rows, beside taps and fill, with real wiring over them. It holds three circuits:

- the 4:16 register-file decoder of the lecture example, with true and complementary address inputs, NAND2_X1 and INV_X1 predecoding each address pair, a NAND2_X1 for each word, and an INV_X1 driving each word line;
- an 8-input parity tree of seven DCVSL_XOR2 cells, fed with complementary data;
- an AOI21_X1 that gates the parity with an enable and a clear.

The netlist `block/block.v` is written by `python block/make_block.py`, which also prints the decoder's logical effort. `make block` draws the cells, runs `block/flow.tcl` in OpenROAD, streams the routed DEF into `build/block/block.gds` with `block/stream.py`, checks the tap distance with `block/tap_distance.py` and rewrites this report with `python block/report.py`. Every output stays under `build/block/`. The sign-off's routed check reads `build/block/block.odb` and `build/block/block.gds`, so you must run `make block` before `make signoff`. Each table below names the run that made it by the commit that `make block` was run at.

## Ports

| Port | Direction | Function |
|---|---|---|
| address[3:0], address_n[3:0] | input | word address, true and complement |
| word[15:0] | output | word lines, word[i] high when address = i |
| data[7:0], data_n[7:0] | input | parity data, true and complement |
| enable | input | passes the parity |
| clear | input | forces parity_n low |
| parity_n | output | low while clear is high, or while enable is high and data has odd parity |

You must drive each complementary pair with exactly opposite levels, because the DCVSL_XOR2 inputs come in pairs.

## Layout

The flow reads the technology LEF and the cell LEFs from `build/lef`, puts the die corner at the origin and the rows in phase with the routing tracks (li1 and met2 on x = 0.23 + 0.46j, met1 on y = 0.17 + 0.34k), inserts TAP as the tap and end cap every 14 um, and builds met1 rails under the cells with met4 straps. Signals are routed on met1 to met5. li1 carries only the cell pins, which the router reaches through mcon. Global placement takes no seed and is deterministic, and the detailed router runs with seed 1 and at most 64 iterations.

Cells placed in run de7f521 (uncommitted changes), OpenROAD 26Q2 on 2 threads:

| Cell | Instances | LEF class |
|---|---|---|
| FILL_X4 | 48 | CORE SPACER |
| FILL_X2 | 26 | CORE SPACER |
| TAP | 26 | CORE WELLTAP |
| INV_X1 | 24 | CORE |
| NAND2_X1 | 24 | CORE |
| FILL_X1 | 18 | CORE SPACER |
| DCVSL_XOR2 | 7 | CORE |
| AOI21_X1 | 1 | CORE |
| total | 174 |  |

Floorplan and routing of run de7f521 (uncommitted changes):

| Figure | Value |
|---|---|
| core area | 1021.0 um2 |
| rows x sites | 8 x 68 of zk_site |
| utilisation (row cells, no taps or fill) | 47.1% (target 50%) |
| signal wire length (DEF NETS) | 1302.6 um |
| detailed-route violations | 0 |
| farthest cell from a tap in its row | 13.57 um (word_nand8, NAND2_X1); limit 15 um |

The tap distance is taken in each row, from every point of a cell's box to the nearest TAP box, and must not exceed 15 um (LU.2 and LU.3, which Magic also checks on the routed GDS).

## Decoder path effort

The decoder path is NAND2-INV-NAND2-INV. The block's figures, from `python block/make_block.py` in run de7f521 (uncommitted changes), stand beside the row of the same design in Lecture 8: Combinational Circuit Design (McDermott, UT Austin), section Decoder: Comparison. The loads are the lecture's: a word line of 96 unit transistor widths (32 INV_X1 inputs) against an address input that may present 10 (3.33 INV_X1 inputs). The block's logical effort comes from the cells' gate widths, in which a NAND2_X1 input is 1.259 times an INV_X1 input (the lecture's unit gate has 4/3).

| Figure | Block | Lecture |
|---|---|---|
| logical effort G | 1.59 | 16/9 (1.78) |
| branching effort B | 8 | 8 |
| electrical effort H | 9.6 | 9.6 |
| path effort F = GBH | 122 | 137 (from its G, B, H) |
| stages N | 4 | 4 |
| best stage effort F^(1/N) | 3.32 | 3.42 (from its G, B, H) |
| delay N F^(1/N) + P, P = 6 | 19.3 | 19.7 |
| delay with every gate at X1 | 45 | - |

The text copy of the slides drops the digits 1 and 2, so there the row reads 6/9 and 9.7. 16/9 and 19.7 are the values that agree with the slide's own H = 9.6, B = 8 and P = 6. The last row shows the cost of the INV_X1 word-line driver, which drives 32 times its own input, against the best stage effort of about 3.3.

## Runtimes

Step times of run de7f521 (uncommitted changes), from `build/block/times.txt`:

| Step | Work | Seconds |
|---|---|---|
| read | read the LEFs and the netlist, link | 0.01 |
| floorplan | floorplan, rows and tracks | 0.00 |
| pins | place the pins | 0.00 |
| taps | taps and end caps | 0.00 |
| power | power grid | 0.00 |
| place | global and detailed placement | 0.01 |
| global_route | global route | 0.06 |
| detailed_route | detailed route | 3.11 |
| fill | filler cells | 0.00 |
| write | write DEF and ODB | 0.01 |
| total |  | 3.20 |

# Proving block

The proving block places and routes every row cell of the library in one small design, so that the sign-off can check the cells in rows, beside taps and fill, with real wiring over them. It holds four circuits:

- the 4:16 register-file decoder of the lecture example, with true and complementary address inputs, NAND2_X1 and INV_X1 predecoding each address pair, a NAND2_X1 for each word, and an INV_X4 driving each word line;
- an eight-leaf parity tree of seven DCVSL_XOR2 cells, fed with seven complementary data bits and a TIE on the eighth leaf;
- an AOI21_X1 that gates the parity with an enable and a clear, and a BUF_X4 that drives parity_n;
- the lecture's 2:1 multiplexer, an AOI22_X1 with an INV_X1 for the select complement, and a BUF_X4 that drives mux_n.

The netlist `block/block.v` is written by `python block/make_block.py`, which refuses a netlist that leaves out a logic cell of the library, leaves a cell input open or undriven, puts one on a constant or a rail, or drives a net twice. It also prints the decoder's logical effort. `make block` draws the cells, runs `block/flow.tcl` in OpenROAD, streams the routed DEF into `build/block/block.gds` with `block/stream.py`, checks the tap distance with `block/tap_distance.py` and rewrites this report with `python block/report.py`. Every output stays under `build/block/`. The sign-off's routed check reads `build/block/block.odb` and `build/block/block.gds`, so you must run `make block` before `make signoff`. Each table below names the run that made it by the commit that `make block` was run at.

## Ports

| Port | Direction | Function |
|---|---|---|
| address[3:0], address_n[3:0] | input | word address, true and complement |
| word[15:0] | output | word lines, word[i] high when address = i |
| data[6:0], data_n[6:0] | input | parity data, true and complement |
| enable | input | passes the parity |
| clear | input | forces parity_n low |
| parity_n | output | low while clear is high, or while enable is high and data has odd parity |
| select | input | multiplexer select, mux_data[1] while high and mux_data[0] while low |
| mux_data[1:0] | input | multiplexer data |
| mux_n | output | complement of the selected mux_data bit |

You must drive each complementary pair with exactly opposite levels, because the DCVSL_XOR2 inputs come in pairs. The AOI22_X1 gives the complement of the selected bit, and BUF_X4 does not invert, so the multiplexer's port is mux_n. Both select literals are on the inner inputs (A1 and B1), because select_n arrives one inverter later than the data (Lecture 8: Combinational Circuit Design, Inner & Outer Inputs).

## Tied inputs

The parity tree has eight leaves and the block has seven data bits, so the eighth leaf is tied to 0. The TIE parity_tie drives B of parity_xor3 from its LO output and B_N from its HI output. A DCVSL pair must be exactly complementary, which the two outputs of one TIE always are, and the tied leaf keeps the tree at three even levels. These are the only constant inputs of the block. Each TIE output reaches one gate input and no port, and no cell input is connected to VPWR or VGND.

## Layout

The flow reads the technology LEF and the cell LEFs from `build/lef`, puts the die corner at the origin and the rows in phase with the routing tracks (li1 and met2 on x = 0.23 + 0.46j, met1 on y = 0.17 + 0.34k), inserts TAP as the tap and end cap every 14 um, and builds met1 rails under the cells with met4 straps. Signals are routed on met1 to met5. li1 carries only the cell pins, which the router reaches through mcon. Global placement takes no seed and is deterministic, and the detailed router runs with seed 1 and at most 64 iterations.

Cells placed in run a366f49 (uncommitted changes), OpenROAD 26Q2 on 2 threads:

| Cell | Instances | LEF class | Use |
|---|---|---|---|
| FILL_X4 | 61 | CORE SPACER | fill |
| FILL_X1 | 31 | CORE SPACER | fill |
| TAP | 29 | CORE WELLTAP | taps and end caps |
| FILL_X2 | 28 | CORE SPACER | fill |
| NAND2_X1 | 24 | CORE | predecode and word gates |
| INV_X4 | 16 | CORE | word-line drivers |
| INV_X1 | 9 | CORE | predecode inverters, select inverter |
| DCVSL_XOR2 | 7 | CORE | parity tree |
| BUF_X4 | 2 | CORE | parity_n and mux_n drivers |
| AOI21_X1 | 1 | CORE | parity enable and clear |
| AOI22_X1 | 1 | CORE | 2:1 multiplexer |
| TIE | 1 | CORE | the parity tree's spare leaf |
| total | 210 |  |  |

Floorplan and routing of run a366f49 (uncommitted changes):

| Figure | Value |
|---|---|
| core area | 1233.1 um2 |
| rows x sites | 9 x 73 of zk_site |
| utilisation (row cells, no taps or fill) | 45.2% (target 50%) |
| signal wire length (DEF NETS) | 1190.8 um |
| detailed-route violations | 0 |
| farthest cell from a tap in its row | 13.57 um (parity_xor5, DCVSL_XOR2); limit 15 um |

The tap distance is taken in each row, from every point of a cell's box to the nearest TAP box, and must not exceed 15 um (LU.2 and LU.3, which Magic also checks on the routed GDS).

## Decoder path effort

The decoder path is NAND2-INV-NAND2-INV, with INV_X4 as the last stage. The block's figures, from `python block/make_block.py` in run a366f49 (uncommitted changes), stand beside the row of the same design in Lecture 8: Combinational Circuit Design (McDermott, UT Austin), section Decoder: Comparison. The lecture's loads are a word line of 96 unit transistor widths (32 INV_X1 inputs) and an address input that may present 10. The block's address input presents two NAND2_X1 inputs (7.56 units), which gives the second column. Input capacitances come from the cells' gate widths, in which a NAND2_X1 input is 1.259 INV_X1 inputs (the lecture's unit gate has 4/3) and an INV_X4 input is 4.000.

| Figure | Block, lecture's loads | Block, as sized | Lecture |
|---|---|---|---|
| logical effort G | 1.59 | 1.59 | 16/9 (1.78) |
| branching effort B | 8 | 8 | 8 |
| electrical effort H | 9.6 | 12.7 | 9.6 |
| path effort F = GBH | 122 | 161 | 137 (from its G, B, H) |
| stages N | 4 | 4 | 4 |
| best stage effort F^(1/N) | 3.32 | 3.56 | 3.42 (from its G, B, H) |
| delay N F^(1/N) + P, P = 6 | 19.3 | 20.3 | 19.7 |

The text copy of the slides drops the digits 1 and 2, so there the row reads 6/9 and 9.7. 16/9 and 19.7 are the values that agree with the slide's own H = 9.6, B = 8 and P = 6.

The stage efforts g h that the block's sizes give, in run a366f49 (uncommitted changes), are listed below beside the same path with every gate at X1 (an INV_X1 word-line driver). The parasitic delay P does not change with size.

| Stage | Gate | Load | g h, INV_X4 driver | g h, every gate X1 |
|---|---|---|---|---|
| 1 | NAND2_X1 | one INV_X1 input | 1.00 | 1.00 |
| 2 | INV_X1 | four NAND2_X1 inputs | 5.04 | 5.04 |
| 3 | NAND2_X1 | one INV_X4 input (one INV_X1 input at X1) | 4.00 | 1.00 |
| 4 | INV_X4 (INV_X1 at X1) | the word line, 96 units | 8.00 | 32.00 |
|  |  | delay, sum of the stage efforts + P = 6 | 24.0 | 45.0 |

INV_X4 drives the word line at a stage effort of 8 where INV_X1 drove 32, and the path delay falls from 45.0 to 24.0. With the block's own address load, even stage efforts of 3.56 would give 20.3. The stages are uneven because every gate other than the word-line driver is X1.

## Runtimes

Step times of run a366f49 (uncommitted changes), from `build/block/times.txt`:

| Step | Work | Seconds |
|---|---|---|
| read | read the LEFs and the netlist, link | 0.01 |
| floorplan | floorplan, rows and tracks | 0.00 |
| pins | place the pins | 0.00 |
| taps | taps and end caps | 0.00 |
| power | power grid | 0.01 |
| place | global and detailed placement | 0.02 |
| global_route | global route | 0.10 |
| detailed_route | detailed route | 7.37 |
| fill | filler cells | 0.00 |
| write | write DEF and ODB | 0.01 |
| total |  | 7.52 |

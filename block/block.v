// Written by `python block/make_block.py`. Do not edit.
module block (
  input [3:0] address,
  input [3:0] address_n,
  input [6:0] data,
  input [6:0] data_n,
  input enable,
  input clear,
  input select,
  input [1:0] mux_data,
  output [15:0] word,
  output parity_n,
  output mux_n
);

  wire [3:0] low_n;
  wire [3:0] low;
  wire [3:0] high_n;
  wire [3:0] high;
  wire [15:0] word_n;
  wire tie_high;
  wire tie_low;
  wire [3:0] pair;
  wire [3:0] pair_n;
  wire [1:0] quad;
  wire [1:0] quad_n;
  wire odd;
  wire odd_n;
  wire parity_unbuffered_n;
  wire select_n;
  wire mux_unbuffered_n;

  NAND2_X1 low_nand0 (.A(address_n[0]), .B(address_n[1]), .Y(low_n[0]));
  INV_X1 low_inverter0 (.A(low_n[0]), .Y(low[0]));
  NAND2_X1 low_nand1 (.A(address[0]), .B(address_n[1]), .Y(low_n[1]));
  INV_X1 low_inverter1 (.A(low_n[1]), .Y(low[1]));
  NAND2_X1 low_nand2 (.A(address_n[0]), .B(address[1]), .Y(low_n[2]));
  INV_X1 low_inverter2 (.A(low_n[2]), .Y(low[2]));
  NAND2_X1 low_nand3 (.A(address[0]), .B(address[1]), .Y(low_n[3]));
  INV_X1 low_inverter3 (.A(low_n[3]), .Y(low[3]));
  NAND2_X1 high_nand0 (.A(address_n[2]), .B(address_n[3]), .Y(high_n[0]));
  INV_X1 high_inverter0 (.A(high_n[0]), .Y(high[0]));
  NAND2_X1 high_nand1 (.A(address[2]), .B(address_n[3]), .Y(high_n[1]));
  INV_X1 high_inverter1 (.A(high_n[1]), .Y(high[1]));
  NAND2_X1 high_nand2 (.A(address_n[2]), .B(address[3]), .Y(high_n[2]));
  INV_X1 high_inverter2 (.A(high_n[2]), .Y(high[2]));
  NAND2_X1 high_nand3 (.A(address[2]), .B(address[3]), .Y(high_n[3]));
  INV_X1 high_inverter3 (.A(high_n[3]), .Y(high[3]));
  NAND2_X1 word_nand0 (.A(low[0]), .B(high[0]), .Y(word_n[0]));
  INV_X4 word_driver0 (.A(word_n[0]), .Y(word[0]));
  NAND2_X1 word_nand1 (.A(low[1]), .B(high[0]), .Y(word_n[1]));
  INV_X4 word_driver1 (.A(word_n[1]), .Y(word[1]));
  NAND2_X1 word_nand2 (.A(low[2]), .B(high[0]), .Y(word_n[2]));
  INV_X4 word_driver2 (.A(word_n[2]), .Y(word[2]));
  NAND2_X1 word_nand3 (.A(low[3]), .B(high[0]), .Y(word_n[3]));
  INV_X4 word_driver3 (.A(word_n[3]), .Y(word[3]));
  NAND2_X1 word_nand4 (.A(low[0]), .B(high[1]), .Y(word_n[4]));
  INV_X4 word_driver4 (.A(word_n[4]), .Y(word[4]));
  NAND2_X1 word_nand5 (.A(low[1]), .B(high[1]), .Y(word_n[5]));
  INV_X4 word_driver5 (.A(word_n[5]), .Y(word[5]));
  NAND2_X1 word_nand6 (.A(low[2]), .B(high[1]), .Y(word_n[6]));
  INV_X4 word_driver6 (.A(word_n[6]), .Y(word[6]));
  NAND2_X1 word_nand7 (.A(low[3]), .B(high[1]), .Y(word_n[7]));
  INV_X4 word_driver7 (.A(word_n[7]), .Y(word[7]));
  NAND2_X1 word_nand8 (.A(low[0]), .B(high[2]), .Y(word_n[8]));
  INV_X4 word_driver8 (.A(word_n[8]), .Y(word[8]));
  NAND2_X1 word_nand9 (.A(low[1]), .B(high[2]), .Y(word_n[9]));
  INV_X4 word_driver9 (.A(word_n[9]), .Y(word[9]));
  NAND2_X1 word_nand10 (.A(low[2]), .B(high[2]), .Y(word_n[10]));
  INV_X4 word_driver10 (.A(word_n[10]), .Y(word[10]));
  NAND2_X1 word_nand11 (.A(low[3]), .B(high[2]), .Y(word_n[11]));
  INV_X4 word_driver11 (.A(word_n[11]), .Y(word[11]));
  NAND2_X1 word_nand12 (.A(low[0]), .B(high[3]), .Y(word_n[12]));
  INV_X4 word_driver12 (.A(word_n[12]), .Y(word[12]));
  NAND2_X1 word_nand13 (.A(low[1]), .B(high[3]), .Y(word_n[13]));
  INV_X4 word_driver13 (.A(word_n[13]), .Y(word[13]));
  NAND2_X1 word_nand14 (.A(low[2]), .B(high[3]), .Y(word_n[14]));
  INV_X4 word_driver14 (.A(word_n[14]), .Y(word[14]));
  NAND2_X1 word_nand15 (.A(low[3]), .B(high[3]), .Y(word_n[15]));
  INV_X4 word_driver15 (.A(word_n[15]), .Y(word[15]));
  TIE parity_tie (.HI(tie_high), .LO(tie_low));
  DCVSL_XOR2 parity_xor0 (.A(data[0]), .A_N(data_n[0]), .B(data[1]), .B_N(data_n[1]), .Y(pair[0]), .Y_N(pair_n[0]));
  DCVSL_XOR2 parity_xor1 (.A(data[2]), .A_N(data_n[2]), .B(data[3]), .B_N(data_n[3]), .Y(pair[1]), .Y_N(pair_n[1]));
  DCVSL_XOR2 parity_xor2 (.A(data[4]), .A_N(data_n[4]), .B(data[5]), .B_N(data_n[5]), .Y(pair[2]), .Y_N(pair_n[2]));
  DCVSL_XOR2 parity_xor3 (.A(data[6]), .A_N(data_n[6]), .B(tie_low), .B_N(tie_high), .Y(pair[3]), .Y_N(pair_n[3]));
  DCVSL_XOR2 parity_xor4 (.A(pair[0]), .A_N(pair_n[0]), .B(pair[1]), .B_N(pair_n[1]), .Y(quad[0]), .Y_N(quad_n[0]));
  DCVSL_XOR2 parity_xor5 (.A(pair[2]), .A_N(pair_n[2]), .B(pair[3]), .B_N(pair_n[3]), .Y(quad[1]), .Y_N(quad_n[1]));
  DCVSL_XOR2 parity_xor6 (.A(quad[0]), .A_N(quad_n[0]), .B(quad[1]), .B_N(quad_n[1]), .Y(odd), .Y_N(odd_n));
  AOI21_X1 parity_gate (.A1(odd), .A2(enable), .B(clear), .Y(parity_unbuffered_n));
  BUF_X4 parity_buffer (.A(parity_unbuffered_n), .Y(parity_n));
  INV_X1 select_inverter (.A(select), .Y(select_n));
  AOI22_X1 multiplexer (.A1(select), .A2(mux_data[1]), .B1(select_n), .B2(mux_data[0]), .Y(mux_unbuffered_n));
  BUF_X4 multiplexer_buffer (.A(mux_unbuffered_n), .Y(mux_n));
endmodule

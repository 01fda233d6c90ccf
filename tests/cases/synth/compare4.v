// 4-bit unsigned magnitude comparator, a synthesis case for the library

module compare4 (
  input  [3:0] a,
  input  [3:0] b,
  output       less,
  output       equal,
  output       greater
);

  assign less = a < b;
  assign equal = a == b;
  assign greater = a > b;

endmodule

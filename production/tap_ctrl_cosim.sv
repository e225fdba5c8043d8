`timescale 1ns / 1ps

// ngspice's Icarus shim maps the first node of each d_cosim port list to the
// most significant bit, so tester[3] is sclk, levels[9] is en and levels[8]
// is sel[7].
module tap_ctrl_cosim (
  input  logic [3:0] tester,
  output logic [9:0] levels
);

  logic en;
  logic sdo;
  logic [7:0] sel;

  tap_ctrl ctrl (
    .sclk  (tester[3]),
    .sdi   (tester[2]),
    .csn   (tester[1]),
    .rst_n (tester[0]),
    .en    (en),
    .sel   (sel),
    .sdo   (sdo)
  );

  assign levels = {en, sel, sdo};

endmodule

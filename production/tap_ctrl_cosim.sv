`timescale 1ns / 1ps

// ngspice's Icarus shim maps the first node of each d_cosim port list to the
// most significant bit. tester[3:0] is {sclk, sdi, csn, rst_n}, and levels
// is {en, en_a, en_b, sel_a[7:0], sel_b[7:0], att_en[1:0], sdo}, so
// levels[21] is en, levels[18] is sel_a[7], levels[3] is sel_b[0] and
// levels[0] is sdo.
module tap_ctrl_cosim (
  input  logic [3:0]  tester,
  output logic [21:0] levels
);

  logic en;
  logic en_a;
  logic en_b;
  logic [7:0] sel_a;
  logic [7:0] sel_b;
  logic [1:0] att_en;
  logic sdo;

  tap_ctrl ctrl (
    .sclk   (tester[3]),
    .sdi    (tester[2]),
    .csn    (tester[1]),
    .rst_n  (tester[0]),
    .en     (en),
    .en_a   (en_a),
    .en_b   (en_b),
    .sel_a  (sel_a),
    .sel_b  (sel_b),
    .att_en (att_en),
    .sdo    (sdo)
  );

  assign levels = {en, en_a, en_b, sel_a, sel_b, att_en, sdo};

endmodule

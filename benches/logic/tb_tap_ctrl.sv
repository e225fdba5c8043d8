`timescale 1ns/1ps

module tb_tap_ctrl;

  localparam time HalfPeriod = 50ns;
  localparam time CsnHold = 50ns;
  localparam time CsnHigh = 300ns;
  localparam time Settle = 20ns;
  localparam time SdoWindow = 10ns;
  localparam int PrintLimit = 40;

  logic sclk;
  logic sdi;
  logic csn;
  logic rst_n;
  wire en;
  wire sdo;
  wire [7:0] sel;

  tap_ctrl dut (.sclk, .sdi, .csn, .rst_n, .en, .sel, .sdo);

  int failures = 0;
  int reset_unknowns = 0;
  bit monitors_on = 1'b0;
  logic held_en = 1'b0;
  logic [2:0] held_code = 3'd0;
  logic [63:0] deposit_bits;
  int seeds[4] = '{11, 23, 37, 59};

  task automatic fail(input string what);
    failures++;
    if (failures <= PrintLimit) $display("check failed: %s at %0t", what, $realtime);
  endtask

  function automatic logic [7:0] expected_sel(input logic enable, input logic [2:0] code);
    return enable ? 8'b1 << code : 8'b0;
  endfunction

  task automatic expect_outputs(input string what, input logic enable, input logic [7:0] select);
    if (en !== enable || sel !== select)
      fail($sformatf("%s: en %b sel %b, expected en %b sel %b", what, en, sel, enable, select));
  endtask

  // monitors
  // The kit's cell models carry no delay, so a change can ripple through
  // several delta cycles within one time step. The monitors look once the
  // step has settled; overlap in real time is measured on transistors.
  always @(sel, csn, en, rst_n) begin
    #1ps;
    if (monitors_on) begin
      if ($countones(sel) > 1) fail($sformatf("two gates closed, sel %b", sel));
      if (!csn && sel !== 8'b0) fail($sformatf("sel %b while csn is low", sel));
    end
  end

  always @(en) begin
    #1ps;
    if (monitors_on && rst_n && !csn) fail("en changed during a frame");
  end

  // random start
`ifdef NETLIST
  `include "flops.svh"
`else
  task automatic deposit_random(inout int seed);
    deposit_bits = {$random(seed), $random(seed)};
    dut.shift = deposit_bits[7:0];
    dut.code = deposit_bits[10:8];
    dut.en = deposit_bits[11];
    dut.frame_ok = deposit_bits[19];
    // the frame counters keep their reset while it is asserted
    if (dut.frame_clear_n) begin
      dut.edge_count = deposit_bits[15:12];
      dut.readback_index = deposit_bits[18:16];
    end
    #2ns;
  endtask
`endif

  // A frame shifts its bits MSB first with sdi changing on sclk falling, and
  // samples sdo at every sclk rise as a tester would, requiring it to hold
  // still for SdoWindow on either side. A frame longer than eight edges leads
  // with zeros, so its last eight bits are a valid frame.
  task automatic send_frame(input logic [7:0] content, input int edges, input bit end_high,
                            output logic [7:0] readback);
    logic [7:0] held_frame;
    logic bit_in;
    logic sdo_early;

    held_frame = {held_en, held_code, 4'b0000};
    readback = 'x;
    csn = 1'b0;

    for (int i = 0; i < edges; i++) begin
      if (edges > 8) bit_in = (i < edges - 8) ? 1'b0 : content[7 - (i - (edges - 8))];
      else bit_in = content[7 - i];
      sdi = bit_in;
      #(HalfPeriod - SdoWindow);
      sdo_early = sdo;
      #SdoWindow;
      if (i == 0 && sel !== 8'b0) fail($sformatf("no break at csn falling, sel %b", sel));
      sclk = 1'b1;
      if (i < 8) readback[7 - i] = sdo;
      #SdoWindow;
      if (i < 8 && (sdo_early !== readback[7 - i] || sdo !== readback[7 - i]))
        fail($sformatf("sdo moves within %0t of sclk rise %0d", SdoWindow, i + 1));
      if (i == edges - 1 && end_high) break;
      #(HalfPeriod - SdoWindow);
      sclk = 1'b0;
    end

    if (end_high) begin
      #(HalfPeriod / 2 - SdoWindow);
      csn = 1'b1;
      #(HalfPeriod / 2);
      sclk = 1'b0;
    end else begin
      #CsnHold;
      csn = 1'b1;
    end
    sdi = 1'b0;

    for (int i = 0; i < 8 && i < edges; i++)
      if (readback[7 - i] !== held_frame[7 - i])
        fail($sformatf("sdo readback bit %0d is %b, held frame %b", 7 - i, readback[7 - i], held_frame));

    if (edges == 8 && content[3:0] == 4'b0000) begin
      held_en = content[7];
      held_code = content[6:4];
    end

    #Settle;
    expect_outputs($sformatf("frame %b with %0d edges", content, edges), held_en,
                   expected_sel(held_en, held_code));
    #(CsnHigh - Settle);
  endtask

  task automatic select_channel(input logic enable, input logic [2:0] code);
    logic [7:0] readback;
    send_frame({enable, code, 4'b0000}, 8, 1'b0, readback);
  endtask

  task automatic count_unknowns(input string what);
    logic [9:0] outputs;
    outputs = {en, sel, sdo};
    for (int i = 0; i < 10; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) reset_unknowns++;
    if (outputs !== 10'b0) fail($sformatf("%s: outputs en %b sel %b sdo %b after reset", what, en, sel, sdo));
  endtask

  task automatic reset_pulse(input string what);
    #13ns;
    rst_n = 1'b0;
    #3ns;
    count_unknowns(what);
    held_en = 1'b0;
    held_code = 3'd0;
    #100ns;
    rst_n = 1'b1;
    #100ns;
  endtask

  initial begin
    logic [7:0] readback;
    int seed;

    $timeformat(-9, 1, " ns", 0);

    // reset from power-up
    // The inputs stay unknown until the tester drives them, as they do after
    // power-up, so the model sees the first edges after time zero.
    #10ns;
    sclk = 1'b0;
    sdi = 1'b0;
    csn = 1'b1;
    rst_n = 1'b1;
    #10ns;
    reset_pulse("power-up reset");
    monitors_on = 1'b1;

    // every code, enabled and disabled
    for (int code = 0; code < 8; code++) select_channel(1'b1, code[2:0]);
    for (int code = 0; code < 8; code++) select_channel(1'b0, code[2:0]);
    for (int code = 7; code >= 0; code--) select_channel(1'b1, code[2:0]);

    // channel changes
    select_channel(1'b1, 3'd0);
    select_channel(1'b1, 3'd1);
    select_channel(1'b1, 3'd3);
    select_channel(1'b1, 3'd4);
    select_channel(1'b1, 3'd7);
    select_channel(1'b1, 3'd0);
    select_channel(1'b1, 3'd6);
    select_channel(1'b1, 3'd7);
    select_channel(1'b1, 3'd4);
    select_channel(1'b1, 3'd3);

    // short and long frames
    select_channel(1'b1, 3'd5);
    send_frame({1'b1, 3'd2, 4'b0000}, 7, 1'b0, readback);
    send_frame({1'b1, 3'd2, 4'b0000}, 9, 1'b0, readback);
    send_frame({1'b1, 3'd2, 4'b0000}, 16, 1'b0, readback);
    send_frame({1'b1, 3'd2, 4'b0000}, 24, 1'b0, readback);
    send_frame({1'b1, 3'd2, 4'b0000}, 1, 1'b0, readback);
    send_frame({1'b1, 3'd2, 4'b0000}, 0, 1'b0, readback);
    select_channel(1'b1, 3'd2);

    // reserved bits
    for (int i = 0; i < 4; i++) send_frame({1'b1, 3'd6, 4'b0001 << i}, 8, 1'b0, readback);
    send_frame({1'b0, 3'd6, 4'b1111}, 8, 1'b0, readback);

    // csn rising with sclk still high
    send_frame({1'b1, 3'd6, 4'b0000}, 8, 1'b1, readback);
    send_frame({1'b1, 3'd1, 4'b0000}, 7, 1'b1, readback);
    select_channel(1'b1, 3'd1);

    // reset with a channel held
    select_channel(1'b1, 3'd4);
    reset_pulse("reset with channel 4 held");
    select_channel(1'b1, 3'd4);

    // reset in the middle of a frame, while sclk is high
    csn = 1'b0;
    for (int i = 0; i < 4; i++) begin
      sdi = (i == 0);
      #HalfPeriod sclk = 1'b1;
      #HalfPeriod sclk = 1'b0;
    end
    sdi = 1'b1;
    #HalfPeriod sclk = 1'b1;
    #37ns rst_n = 1'b0;
    #3ns count_unknowns("reset mid-frame");
    held_en = 1'b0;
    held_code = 3'd0;
    #10ns sclk = 1'b0;
    #60ns rst_n = 1'b1;
    for (int i = 0; i < 3; i++) begin
      sdi = 1'b0;
      #HalfPeriod sclk = 1'b1;
      #HalfPeriod sclk = 1'b0;
    end
    #CsnHold csn = 1'b1;
    #Settle expect_outputs("frame cut by reset", 1'b0, 8'b0);
    #(CsnHigh - Settle);
    select_channel(1'b1, 3'd7);

    // random start before reset
    for (int run = 0; run < 4; run++) begin
      seed = seeds[run];
      monitors_on = 1'b0;
      csn = run[0];
      #100ns;
      deposit_random(seed);
      monitors_on = 1'b1;
      #100ns;
      csn = 1'b1;
      #CsnHigh;
      for (int n = 0; n < 6; n++) begin
        logic [7:0] content;
        int edges;
        content = $random(seed);
        if (content[0]) content[3:0] = 4'b0000;
        edges = 6 + ($random(seed) & 32'h3);
        random_frame(content, edges);
      end
      reset_pulse($sformatf("reset after random start %0d", seed));
      select_channel(1'b1, 3'd2);
    end

    $display("summary failures %0d reset_unknowns %0d", failures, reset_unknowns);
    $finish;
  end

  // Frames from a random start are judged by the monitors alone, because the
  // held state they start from is not known.
  task automatic random_frame(input logic [7:0] content, input int edges);
    csn = 1'b0;
    for (int i = 0; i < edges; i++) begin
      sdi = content[7 - (i % 8)];
      #HalfPeriod sclk = 1'b1;
      #HalfPeriod sclk = 1'b0;
    end
    #CsnHold csn = 1'b1;
    sdi = 1'b0;
    #CsnHigh;
  endtask

  initial begin
    #5ms;
    $display("watchdog: the bench did not finish");
    $fatal(1);
  end

endmodule

`timescale 1ns/1ps

module tb_tap_ctrl;

  localparam time HalfPeriod = 50ns;
  localparam time CsnHold = 50ns;
  localparam time CsnHigh = 300ns;
  localparam time Settle = 20ns;
  localparam time SdoWindow = 10ns;
  localparam int PrintLimit = 40;
  localparam int OutputCount = 22;

  logic sclk;
  logic sdi;
  logic csn;
  logic rst_n;
  wire en;
  wire en_a;
  wire en_b;
  wire [7:0] sel_a;
  wire [7:0] sel_b;
  wire [1:0] att_en;
  wire sdo;

  tap_ctrl dut (.sclk, .sdi, .csn, .rst_n, .en, .en_a, .en_b, .sel_a, .sel_b, .att_en, .sdo);

  int failures = 0;
  int reset_unknowns = 0;
  bit monitors_on = 1'b0;
  logic held_en_a = 1'b0;
  logic [2:0] held_code_a = 3'd0;
  logic held_en_b = 1'b0;
  logic [2:0] held_code_b = 3'd0;
  logic [63:0] deposit_bits;
  int seeds[4] = '{11, 23, 37, 59};

  task automatic fail(input string what);
    failures++;
    if (failures <= PrintLimit) $display("check failed: %s at %0t", what, $realtime);
  endtask

  function automatic logic [7:0] expected_sel(input logic enable, input logic [2:0] code);
    return enable ? 8'b1 << code : 8'b0;
  endfunction

  function automatic logic [7:0] frame(input logic enable_a, input logic [2:0] code_a,
                                       input logic enable_b, input logic [2:0] code_b);
    return {enable_a, code_a, enable_b, code_b};
  endfunction

  function automatic string state_text();
    return $sformatf("en %b en_a %b en_b %b sel_a %b sel_b %b att_en %b",
                     en, en_a, en_b, sel_a, sel_b, att_en);
  endfunction

  task automatic expect_held(input string what);
    logic [7:0] select_a;
    logic [7:0] select_b;
    logic [1:0] attenuators;
    select_a = expected_sel(held_en_a, held_code_a);
    select_b = expected_sel(held_en_b, held_code_b);
    attenuators = select_a[7:6] | select_b[7:6];
    if (en !== (held_en_a | held_en_b) || en_a !== held_en_a || en_b !== held_en_b
        || sel_a !== select_a || sel_b !== select_b || att_en !== attenuators)
      fail($sformatf("%s: %s, expected held frame %b", what, state_text(),
                     frame(held_en_a, held_code_a, held_en_b, held_code_b)));
  endtask

  // monitors
  // The kit's cell models carry no delay, so a change can ripple through
  // several delta cycles within one time step. The monitors look once the
  // step has settled; overlap in real time is measured on transistors.
  always @(sel_a, sel_b, att_en, csn, rst_n) begin
    #1ps;
    if (monitors_on) begin
      if ($countones(sel_a) > 1) fail($sformatf("two gates of path A closed, sel_a %b", sel_a));
      if ($countones(sel_b) > 1) fail($sformatf("two gates of path B closed, sel_b %b", sel_b));
      if (!csn && {sel_a, sel_b, att_en} !== 18'b0)
        fail($sformatf("sel_a %b sel_b %b att_en %b while csn is low", sel_a, sel_b, att_en));
      if (att_en !== (sel_a[7:6] | sel_b[7:6]))
        fail($sformatf("att_en %b is not the OR of sel_a[7:6] %b and sel_b[7:6] %b",
                       att_en, sel_a[7:6], sel_b[7:6]));
    end
  end

  always @(en, en_a, en_b) begin
    #1ps;
    if (monitors_on && rst_n && !csn) fail($sformatf("an enable changed during a frame, %s", state_text()));
  end

  // random start
`ifdef NETLIST
  `include "flops.svh"
`else
  task automatic deposit_random(inout int seed);
    deposit_bits = {$random(seed), $random(seed)};
    dut.shift = deposit_bits[7:0];
    dut.code_a = deposit_bits[10:8];
    dut.en_a = deposit_bits[11];
    dut.code_b = deposit_bits[22:20];
    dut.en_b = deposit_bits[23];
    dut.en = deposit_bits[24];
    dut.frame_ok = deposit_bits[19];
    // the frame counters keep their reset while it is asserted
    if (dut.frame_clear_n) begin
      dut.edge_count = deposit_bits[15:12];
      dut.readback_index = deposit_bits[28:25];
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

    held_frame = frame(held_en_a, held_code_a, held_en_b, held_code_b);
    readback = 'x;
    csn = 1'b0;

    for (int i = 0; i < edges; i++) begin
      if (edges > 8) bit_in = (i < edges - 8) ? 1'b0 : content[7 - (i - (edges - 8))];
      else bit_in = content[7 - i];
      sdi = bit_in;
      #(HalfPeriod - SdoWindow);
      sdo_early = sdo;
      #SdoWindow;
      if (i == 0 && {sel_a, sel_b, att_en} !== 18'b0)
        fail($sformatf("no break at csn falling, %s", state_text()));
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

    if (edges == 8) begin
      held_en_a = content[7];
      held_code_a = content[6:4];
      held_en_b = content[3];
      held_code_b = content[2:0];
    end

    #Settle;
    expect_held($sformatf("frame %b with %0d edges", content, edges));
    #(CsnHigh - Settle);
  endtask

  task automatic select_paths(input logic enable_a, input logic [2:0] code_a,
                              input logic enable_b, input logic [2:0] code_b);
    logic [7:0] readback;
    send_frame(frame(enable_a, code_a, enable_b, code_b), 8, 1'b0, readback);
  endtask

  task automatic select_channel(input logic enable, input logic [2:0] code);
    select_paths(enable, code, 1'b0, 3'd0);
  endtask

  task automatic count_unknowns(input string what);
    logic [OutputCount-1:0] outputs;
    outputs = {en, en_a, en_b, sel_a, sel_b, att_en, sdo};
    for (int i = 0; i < OutputCount; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) reset_unknowns++;
    if (outputs !== '0) fail($sformatf("%s: %s sdo %b after reset", what, state_text(), sdo));
  endtask

  task automatic forget_held();
    held_en_a = 1'b0;
    held_code_a = 3'd0;
    held_en_b = 1'b0;
    held_code_b = 3'd0;
  endtask

  task automatic reset_pulse(input string what);
    #13ns;
    rst_n = 1'b0;
    #3ns;
    count_unknowns(what);
    forget_held();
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

    // single path, every code, enabled and disabled
    for (int code = 0; code < 8; code++) select_channel(1'b1, code[2:0]);
    for (int code = 0; code < 8; code++) select_channel(1'b0, code[2:0]);
    for (int code = 7; code >= 0; code--) select_channel(1'b1, code[2:0]);

    // channel changes on path A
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

    // path B alone, every code, with path A's code held off
    for (int code = 0; code < 8; code++) select_paths(1'b0, 3'd7 - code[2:0], 1'b1, code[2:0]);
    for (int code = 7; code >= 0; code--) select_paths(1'b0, 3'd0, 1'b1, code[2:0]);

    // path A alone with path B's code held off
    for (int code = 0; code < 8; code++) select_paths(1'b1, code[2:0], 1'b0, 3'd7 - code[2:0]);

    // both paths, every pair of channels
    for (int code_a = 0; code_a < 8; code_a++)
      for (int code_b = 0; code_b < 8; code_b++)
        select_paths(1'b1, code_a[2:0], 1'b1, code_b[2:0]);

    // one path turned off each way, and the enable handed across
    select_paths(1'b1, 3'd6, 1'b1, 3'd7);
    select_paths(1'b1, 3'd6, 1'b0, 3'd7);
    select_paths(1'b1, 3'd6, 1'b1, 3'd7);
    select_paths(1'b0, 3'd6, 1'b1, 3'd7);
    select_paths(1'b1, 3'd7, 1'b0, 3'd6);
    select_paths(1'b0, 3'd7, 1'b1, 3'd6);
    select_paths(1'b1, 3'd2, 1'b1, 3'd2);
    select_paths(1'b0, 3'd2, 1'b1, 3'd2);
    select_paths(1'b1, 3'd2, 1'b0, 3'd2);

    // sleep with both codes set
    select_paths(1'b0, 3'd6, 1'b0, 3'd7);
    select_paths(1'b1, 3'd7, 1'b1, 3'd7);
    select_paths(1'b0, 3'd7, 1'b0, 3'd7);
    select_paths(1'b0, 3'd5, 1'b0, 3'd3);

    // short and long frames
    select_paths(1'b1, 3'd5, 1'b1, 3'd1);
    send_frame(frame(1'b1, 3'd2, 1'b1, 3'd6), 7, 1'b0, readback);
    send_frame(frame(1'b1, 3'd2, 1'b1, 3'd6), 9, 1'b0, readback);
    send_frame(frame(1'b1, 3'd2, 1'b1, 3'd6), 16, 1'b0, readback);
    send_frame(frame(1'b1, 3'd2, 1'b1, 3'd6), 24, 1'b0, readback);
    send_frame(frame(1'b1, 3'd2, 1'b1, 3'd6), 1, 1'b0, readback);
    send_frame(frame(1'b1, 3'd2, 1'b1, 3'd6), 0, 1'b0, readback);
    send_frame(frame(1'b0, 3'd0, 1'b1, 3'd7), 7, 1'b0, readback);
    send_frame(frame(1'b0, 3'd0, 1'b0, 3'd0), 9, 1'b0, readback);
    select_paths(1'b1, 3'd2, 1'b1, 3'd6);

    // csn rising with sclk still high
    send_frame(frame(1'b1, 3'd6, 1'b1, 3'd3), 8, 1'b1, readback);
    send_frame(frame(1'b1, 3'd1, 1'b0, 3'd0), 7, 1'b1, readback);
    select_paths(1'b1, 3'd1, 1'b1, 3'd7);

    // reset with both paths held
    select_paths(1'b1, 3'd4, 1'b1, 3'd6);
    reset_pulse("reset with channels 4 and 6 held");
    select_paths(1'b1, 3'd4, 1'b1, 3'd6);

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
    forget_held();
    #10ns sclk = 1'b0;
    #60ns rst_n = 1'b1;
    for (int i = 0; i < 3; i++) begin
      sdi = (i == 0);
      #HalfPeriod sclk = 1'b1;
      #HalfPeriod sclk = 1'b0;
    end
    #CsnHold csn = 1'b1;
    #Settle expect_held("frame cut by reset");
    #(CsnHigh - Settle);
    select_paths(1'b1, 3'd7, 1'b1, 3'd0);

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
        edges = 6 + ($random(seed) & 32'h3);
        random_frame(content, edges);
      end
      reset_pulse($sformatf("reset after random start %0d", seed));
      select_paths(1'b1, 3'd2, 1'b1, 3'd5);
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

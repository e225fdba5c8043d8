module tap_ctrl (
  input  logic       sclk,
  input  logic       sdi,
  input  logic       csn,
  input  logic       rst_n,
  output logic       en,
  output logic       en_a,
  output logic       en_b,
  output logic [7:0] sel_a,
  output logic [7:0] sel_b,
  output logic [1:0] att_en,
  output logic       sdo
);

  // Four dlygate4sd3 stages delay make by 1.3 to 2.2 ns over the corners,
  // while the code flops and the decode settle within 1 ns of csn rising.
  // Both paths are built from the same cells, so they scale together.
  localparam int DelayStages = 4;

  logic [7:0] shift;
  logic [3:0] edge_count;
  logic [3:0] readback_index;
  logic [2:0] code_a;
  logic [2:0] code_b;
  logic [7:0] held_frame;
  logic [7:0] decoded_a;
  logic [7:0] decoded_b;
  logic [1:0] decoded_att;
  logic [DelayStages:0] csn_chain;
  logic csn_delayed;
  logic frame_clear_n;
  logic frame_ok;
  logic make;

  // csn delay chain
  assign csn_chain[0] = csn;

  for (genvar i = 0; i < DelayStages; i++) begin : delay
    sg13g2_dlygate4sd3_1 stage (.X(csn_chain[i+1]), .A(csn_chain[i]));
  end

  assign csn_delayed = csn_chain[DelayStages];

  assign frame_clear_n = rst_n & ~csn_delayed;

  // frame shift register
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) shift <= '0;
    else        shift <= {shift[6:0], sdi};

  always_ff @(posedge sclk or negedge frame_clear_n)
    if (!frame_clear_n)          edge_count <= '0;
    else if (edge_count != 4'd8) edge_count <= edge_count + 4'd1;

  // The frame is judged at each sclk rise rather than at csn rising, so the
  // capture never depends on a counter that the end of the frame clears.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) frame_ok <= 1'b0;
    else        frame_ok <= (edge_count == 4'd7);

  // frame capture
  // en is a flop of its own rather than the OR of en_a and en_b, so that a
  // frame moving the enable from one path to the other cannot glitch the bias.
  always_ff @(posedge csn or negedge rst_n)
    if (!rst_n) begin
      en     <= 1'b0;
      en_a   <= 1'b0;
      code_a <= 3'd0;
      en_b   <= 1'b0;
      code_b <= 3'd0;
    end else if (frame_ok) begin
      en     <= shift[7] | shift[3];
      en_a   <= shift[7];
      code_a <= shift[6:4];
      en_b   <= shift[3];
      code_b <= shift[2:0];
    end

  // readback of the held frame
  always_ff @(negedge sclk or negedge frame_clear_n)
    if (!frame_clear_n)              readback_index <= '0;
    else if (readback_index != 4'd8) readback_index <= readback_index + 4'd1;

  assign held_frame = {en_a, code_a, en_b, code_b};
  assign sdo = !readback_index[3] && held_frame[3'd7 - readback_index[2:0]];

  // channel decode
  always_comb begin
    decoded_a = '0;
    decoded_b = '0;
    if (en_a) decoded_a[code_a] = 1'b1;
    if (en_b) decoded_b[code_b] = 1'b1;
  end

  assign decoded_att = decoded_a[7:6] | decoded_b[7:6];

  // Every gate opens one and3 after csn falls or rst_n is asserted, and closes
  // only once the delayed csn is high. Each select and attenuator enable is a
  // kit AND of make and its own decoded bit, so it cannot pulse while the
  // decode settles.
  sg13g2_and3_1 make_gate (.X(make), .A(csn), .B(csn_delayed), .C(rst_n));

  for (genvar i = 0; i < 8; i++) begin : select_a
    sg13g2_and2_1 gate (.X(sel_a[i]), .A(make), .B(decoded_a[i]));
  end

  for (genvar i = 0; i < 8; i++) begin : select_b
    sg13g2_and2_1 gate (.X(sel_b[i]), .A(make), .B(decoded_b[i]));
  end

  for (genvar i = 0; i < 2; i++) begin : attenuator
    sg13g2_and2_1 gate (.X(att_en[i]), .A(make), .B(decoded_att[i]));
  end

endmodule

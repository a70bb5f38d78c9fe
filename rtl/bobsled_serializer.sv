// Word capture on word_clk and the 16:8 main and post-cursor streams on ck250.
module bobsled_serializer (
  input  logic        ck250_i,
  input  logic        rst_ni,       // ck250 domain
  input  logic        word_clk_i,
  input  logic        word_rst_ni,  // word_clk domain
  input  logic [15:0] word_i,
  input  logic        send_i,       // data goes out
  input  logic [1:0]  source_i,     // 0 word, 1 PRBS7, 2 PRBS15
  input  logic        pattern_en_i, // the half-period trim's pattern goes out instead of data
  input  logic        pattern_i,    // 0 sends 1010 (even bits 1), 1 sends 0101
  output logic        word_seen_o,  // word_clk has been seen running
  output logic [7:0]  main_o,
  output logic [7:0]  post_o
);

  // WORD CAPTURE
  logic [15:0] word_q;       // captured word
  logic        word_toggle;  // flips on every word_clk edge

  always_ff @(posedge word_clk_i or negedge word_rst_ni) begin : capture
    if (!word_rst_ni) begin
      word_q      <= 16'd0;
      word_toggle <= 1'b0;
    end else begin
      word_q      <= word_i;
      word_toggle <= ~word_toggle;
    end
  end

  // WORD PHASE
  // word_clk rises with every other rising edge of ck250 (one divider chain), so a toggle seen one
  // ck250 cycle after it moved marks the cycle that sends the low byte.
  logic       toggle_seen;   // word_toggle one ck250 cycle late
  logic       low_half;      // this cycle sends word_q[7:0]
  logic [1:0] word_edges;    // word_clk edges seen, saturating

  assign low_half = toggle_seen != word_toggle;

  always_ff @(posedge ck250_i or negedge rst_ni) begin : word_phase
    if (!rst_ni) begin
      toggle_seen <= 1'b0;
      word_edges  <= 2'd0;
      word_seen_o <= 1'b0;
    end else begin
      toggle_seen <= word_toggle;
      if (low_half && word_edges != 2'd3) word_edges <= word_edges + 2'd1;
      word_seen_o <= (word_edges == 2'd3);
    end
  end

  // PRBS
  logic [1:0] source_q;   // source of the last cycle
  logic       prbs_run;
  logic [7:0] prbs_bits;

  assign prbs_run = send_i && source_i != 2'd0 && source_i == source_q;

  bobsled_prbs u_prbs (
    .clk_i (ck250_i),
    .rst_ni(rst_ni),
    .run_i (prbs_run),
    .long_i(source_i == 2'd2),
    .bits_o(prbs_bits)
  );

  // MAIN AND POST STREAMS
  // The post stream is the main stream one bit late and inverted, so the driver only adds
  // conductance.
  logic [7:0] main_next;
  logic       last_bit;   // last main bit sent

  // One quiet byte goes out while a new PRBS reseeds. Bit 0 goes out first and is an even bit.
  assign main_next = pattern_en_i      ? (pattern_i ? 8'haa : 8'h55) :
                     !send_i           ? 8'd0 :
                     source_i == 2'd0  ? (low_half ? word_q[7:0] : word_q[15:8]) :
                     !prbs_run         ? 8'd0 : prbs_bits;

  always_ff @(posedge ck250_i or negedge rst_ni) begin : launch
    if (!rst_ni) begin
      source_q <= 2'd0;
      last_bit <= 1'b0;
      main_o   <= 8'd0;
      post_o   <= 8'd0;
    end else begin
      source_q <= source_i;
      last_bit <= main_next[7];
      main_o   <= main_next;
      post_o   <= (send_i || pattern_en_i) ? ~{main_next[6:0], last_bit} : 8'd0;
    end
  end

endmodule

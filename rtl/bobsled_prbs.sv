// PRBS7 and PRBS15 generator, eight bits a cycle with bit 0 sent first.
module bobsled_prbs (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       run_i,    // advance; low reloads the seed
  input  logic       long_i,   // 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS15 (x^15 + x^14 + 1)
  output logic [7:0] bits_o    // next eight bits
);

  localparam logic [14:0] SEED = 15'h7fff;

  logic [14:0] state;
  logic [14:0] next_state;

  // EIGHT STEPS
  function automatic logic [22:0] advance8(input logic [14:0] start, input logic long);
    logic [14:0] shift;
    logic [7:0]  out;
    logic        new_bit;
    shift = start;
    for (int step = 0; step < 8; step++) begin
      new_bit   = long ? (shift[14] ^ shift[13]) : (shift[6] ^ shift[5]);
      out[step] = new_bit;
      shift     = {shift[13:0], new_bit};
    end
    if (!long) shift[14:7] = 8'd0;
    return {shift, out};
  endfunction

  assign {next_state, bits_o} = advance8(state, long_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin : advance
    if (!rst_ni)     state <= SEED;
    else if (run_i)  state <= next_state;
    else             state <= SEED;
  end

endmodule

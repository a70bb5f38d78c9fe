// Parallel-prefix (Kogge-Stone) adder for the logic's counters and load arithmetic.
module bobsled_adder #(
  parameter int WIDTH = 8
) (
  input  logic [WIDTH-1:0] a_i,
  input  logic [WIDTH-1:0] b_i,
  input  logic             carry_i,
  output logic [WIDTH-1:0] sum_o,
  output logic             carry_o
);

  // The flow's full-adder extraction and its area mapping turn a ripple or Brent-Kung carry into
  // a chain of adder cells, 0.3 to 0.76 ns a bit at the slow corner. Every carry here comes from
  // its own prefix tree, and each level is kept as a net so the tree survives synthesis.
  localparam int LEVELS = $clog2(WIDTH + 1);

  for (genvar level = 0; level <= LEVELS; level++) begin : prefix
    (* keep *) logic [WIDTH:0] generate_bits;   // bit 0 stands for the carry in
    (* keep *) logic [WIDTH:0] propagate_bits;

    if (level == 0) begin : inputs
      assign generate_bits  = {a_i & b_i, carry_i};
      assign propagate_bits = {a_i ^ b_i, 1'b0};
    end else begin : combine
      localparam int SPAN = 1 << (level - 1);
      for (genvar bit_index = 0; bit_index <= WIDTH; bit_index++) begin : node
        if (bit_index >= SPAN) begin : span
          assign generate_bits[bit_index] = prefix[level - 1].generate_bits[bit_index] |
              (prefix[level - 1].propagate_bits[bit_index] & prefix[level - 1].generate_bits[bit_index - SPAN]);
          assign propagate_bits[bit_index] = prefix[level - 1].propagate_bits[bit_index] &
              prefix[level - 1].propagate_bits[bit_index - SPAN];
        end else begin : pass
          assign generate_bits[bit_index]  = prefix[level - 1].generate_bits[bit_index];
          assign propagate_bits[bit_index] = prefix[level - 1].propagate_bits[bit_index];
        end
      end
    end
  end

  assign sum_o   = prefix[0].propagate_bits[WIDTH:1] ^ prefix[LEVELS].generate_bits[WIDTH-1:0];
  assign carry_o = prefix[LEVELS].generate_bits[WIDTH];

endmodule

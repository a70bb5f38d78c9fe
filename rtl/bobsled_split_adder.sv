// Adder in three cycles: the low part is registered, its carry feeds the high part, and the sum is registered.
module bobsled_split_adder #(
  parameter int WIDTH = 15,
  parameter int LOW   = 8
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [WIDTH-1:0] a_i,
  input  logic [WIDTH-1:0] b_i,
  input  logic             carry_i,
  output logic [WIDTH-1:0] sum_o,    // valid in the third cycle that the inputs are held
  output logic             carry_o
);

  logic [LOW-1:0] low_next;
  logic           low_carry_next;
  logic [LOW-1:0] low_sum;
  logic           low_carry;

  bobsled_adder #(.WIDTH(LOW)) u_low (
    .a_i(a_i[LOW-1:0]), .b_i(b_i[LOW-1:0]), .carry_i(carry_i), .sum_o(low_next), .carry_o(low_carry_next)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin : low_part
    if (!rst_ni) begin
      low_sum   <= '0;
      low_carry <= 1'b0;
    end else begin
      low_sum   <= low_next;
      low_carry <= low_carry_next;
    end
  end

  logic [WIDTH-1:LOW] high_next;
  logic               carry_next;

  bobsled_adder #(.WIDTH(WIDTH - LOW)) u_high (
    .a_i(a_i[WIDTH-1:LOW]), .b_i(b_i[WIDTH-1:LOW]), .carry_i(low_carry), .sum_o(high_next),
    .carry_o(carry_next)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin : result
    if (!rst_ni) begin
      sum_o   <= '0;
      carry_o <= 1'b0;
    end else begin
      sum_o   <= {high_next, low_sum};
      carry_o <= carry_next;
    end
  end

endmodule

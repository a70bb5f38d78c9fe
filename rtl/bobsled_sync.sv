// Two-flop synchroniser for one asynchronous level.
module bobsled_sync #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o
);

  logic meta;  // first stage, may go metastable

  always_ff @(posedge clk_i or negedge rst_ni) begin : sync_stages
    if (!rst_ni) begin
      meta <= RESET_VALUE;
      q_o  <= RESET_VALUE;
    end else begin
      meta <= d_i;
      q_o  <= meta;
    end
  end

endmodule

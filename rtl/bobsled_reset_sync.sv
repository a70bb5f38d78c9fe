// Reset synchroniser that asserts at once and releases on the second clock edge.
module bobsled_reset_sync (
  input  logic clk_i,
  input  logic rst_ni,
  output logic rst_no
);

  logic stage;  // first release stage

  always_ff @(posedge clk_i or negedge rst_ni) begin : release_stages
    if (!rst_ni) begin
      stage  <= 1'b0;
      rst_no <= 1'b0;
    end else begin
      stage  <= 1'b1;
      rst_no <= stage;
    end
  end

endmodule

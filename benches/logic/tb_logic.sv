// Testbench top: one process makes ck250 and word_clk so that their common edges fall in one step.
module tb_logic;

  logic        ck250 = 1'b0;
  logic        word_clk = 1'b0;
  logic        word_clk_run = 1'b1;
  logic        rst_n = 1'b0;
  logic [15:0] word = 16'd0;
  logic [5:0]  reg_addr = 6'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic        zq_cmp = 1'b0;
  logic        zq_clk = 1'b0;
  logic        pd_q = 1'b0;
  logic        dcd_q = 1'b0;

  // CLOCKS
  // word_clk rises with every other rising edge of ck250, as the divider chain makes it.
  always begin : clocks
    #2000;
    ck250 = ~ck250;
    if (ck250 && word_clk_run) word_clk = ~word_clk;
  end

  // COMPARATOR CLOCK
  // The zcal assembly divides word_clk by two and its phase against the search is free. The delay
  // stands for the divider's own, so the comparator sees codes that moved on the same ck250 edge.
  always @(posedge word_clk) zq_clk <= #400 ~zq_clk;

  bobsled_logic u_dut (
    .ck250_i    (ck250),
    .word_clk_i (word_clk),
    .rst_ni     (rst_n),
    .word_i     (word),
    .main_o     (),
    .post_o     (),
    .reg_addr_i (reg_addr),
    .reg_wdata_i(reg_wdata),
    .reg_we_i   (reg_we),
    .reg_rdata_o(),
    .ready_o    (),
    .idle_o     (),
    .err_o      (),
    .tpu_o      (),
    .tpd_o      (),
    .ps_o       (),
    .zq_cmp_i   (zq_cmp),
    .zq_en_o    (),
    .zq_sel_o   (),
    .zq_pu_o    (),
    .zq_pd_o    (),
    .pd_q_i     (pd_q),
    .dl_coarse_o(),
    .dl_fine_o  (),
    .dl_sw_o    (),
    .dl_half_o  (),
    .pd_swap_o  (),
    .pd_en_o    (),
    .dcd_q_i    (dcd_q),
    .dcd_en_o   (),
    .dcd_sel_o  (),
    .dcd_swap_o ()
  );

endmodule

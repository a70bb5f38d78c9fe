// Register block on the word_clk bus: control, overrides of the trained codes and read-back.
module bobsled_regs
  import bobsled_regmap_pkg::*;
(
  input  logic        clk_i,               // word_clk
  input  logic        rst_ni,
  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [15:0] reg_rdata_o,

  // control
  output logic        train_toggle_o,      // flips on each training request
  output logic        idle_o,              // electrical idle requested
  output logic        recal_en_o,
  output logic [1:0]  source_o,
  output logic [2:0]  preset_o,
  output logic [15:0] recal_interval_o,    // in units of 256 ck250 cycles
  output logic [15:0] timeout_o,           // four exponents, limit = 16 << n cycles
  output logic [3:0]  trim_timeout_o,      // exponent of the trim step

  // overrides
  output logic        tpu_override_o,
  output logic [3:0]  tpu_value_o,
  output logic        tpd_override_o,
  output logic [3:0]  tpd_value_o,
  output logic        coarse_override_o,
  output logic [4:0]  coarse_value_o,
  output logic        fine_override_o,
  output logic [6:0]  fine_value_o,

  // read-back, ck250 domain
  input  logic [3:0]  err_i,
  input  logic        ready_i,
  input  logic        idle_i,
  input  logic        busy_i,
  input  logic [3:0]  state_i,
  input  logic        recal_aborted_i,
  input  logic        code_pending_i,
  input  logic [2:0]  line_step_i,
  input  logic        line_redo_i,
  input  logic        redo_in_use_i,
  input  logic [1:0]  zq_step_i,
  input  logic [2:0]  trim_search_i,
  input  logic        trim_stuck_i,
  input  logic        trim_range_i,
  input  logic [3:0]  tpu_used_i,          // codes on the outputs
  input  logic [3:0]  tpd_used_i,
  input  logic [4:0]  coarse_used_i,
  input  logic [6:0]  fine_used_i,
  input  logic        half_used_i,
  input  logic [3:0]  tpu_trained_i,
  input  logic [3:0]  tpd_trained_i,
  input  logic [4:0]  coarse_trained_i,
  input  logic [6:0]  fine_trained_i,
  input  logic [4:0]  nc_i,                // search results of the trained line codes
  input  logic [7:0]  nr2_i,
  input  logic [7:0]  nf2_i,
  input  logic [10:0] half_i,
  input  logic [7:0]  trim_i               // trim t of the trained line codes
);

  logic refused;  // the last write was refused

  // WRITE CHECK
  // A value above its field's range refuses the whole write, so a code is never truncated into
  // a different legal one. Each register decodes its own address and range, which keeps the
  // bus pins a few gates from the flops.
  logic [7:0] value;
  logic       write_ctrl, write_tpu, write_tpd, write_coarse, write_fine, write_preset;
  logic       write_interval, write_timeout, write_trim_timeout;
  logic       in_range;

  assign value = reg_wdata_i[7:0];

  assign write_ctrl     = reg_we_i && reg_addr_i == ADDR_CTRL && reg_wdata_i[4:3] != 2'd3;
  assign write_tpu      = reg_we_i && reg_addr_i == ADDR_TPU && value[7:4] == 4'd0;
  assign write_tpd      = reg_we_i && reg_addr_i == ADDR_TPD && value[7:4] == 4'd0;
  assign write_coarse   = reg_we_i && reg_addr_i == ADDR_COARSE && value[7:5] == 3'd0;
  assign write_fine     = reg_we_i && reg_addr_i == ADDR_FINE && !value[7];
  assign write_preset   = reg_we_i && reg_addr_i == ADDR_PRESET && reg_wdata_i <= 16'd4;
  assign write_interval = reg_we_i && reg_addr_i == ADDR_INTERVAL && reg_wdata_i != 16'd0;
  assign write_timeout  = reg_we_i && reg_addr_i == ADDR_TIMEOUT;
  assign write_trim_timeout = reg_we_i && reg_addr_i == ADDR_TRIM_TIMEOUT && reg_wdata_i[15:4] == 12'd0;

  assign in_range = reg_addr_i == ADDR_CTRL     ? reg_wdata_i[4:3] != 2'd3 :
                    reg_addr_i == ADDR_TPU      ? value[7:4] == 4'd0 :
                    reg_addr_i == ADDR_TPD      ? value[7:4] == 4'd0 :
                    reg_addr_i == ADDR_COARSE   ? value[7:5] == 3'd0 :
                    reg_addr_i == ADDR_FINE     ? !value[7] :
                    reg_addr_i == ADDR_PRESET   ? reg_wdata_i <= 16'd4 :
                    reg_addr_i == ADDR_INTERVAL ? reg_wdata_i != 16'd0 :
                    reg_addr_i == ADDR_TRIM_TIMEOUT ? reg_wdata_i[15:4] == 12'd0 : 1'b1;

  always_ff @(posedge clk_i or negedge rst_ni) begin : writes
    if (!rst_ni) begin
      train_toggle_o    <= 1'b0;
      idle_o            <= CTRL_IDLE_RESET;
      recal_en_o        <= CTRL_RECAL_EN_RESET;
      source_o          <= CTRL_SOURCE_RESET;
      preset_o          <= PRESET_PRESET_RESET;
      recal_interval_o  <= INTERVAL_RESET;
      timeout_o         <= TIMEOUT_RESET;
      trim_timeout_o    <= TRIM_TIMEOUT_TRIM_TIMEOUT_RESET;
      tpu_override_o    <= TPU_OVERRIDE_RESET;
      tpu_value_o       <= 4'd0;
      tpd_override_o    <= TPD_OVERRIDE_RESET;
      tpd_value_o       <= 4'd0;
      coarse_override_o <= COARSE_OVERRIDE_RESET;
      coarse_value_o    <= 5'd0;
      fine_override_o   <= FINE_OVERRIDE_RESET;
      fine_value_o      <= 7'd0;
      refused           <= 1'b0;
    end else begin
      if (reg_we_i) refused <= !in_range;

      if (write_ctrl) begin
        if (reg_wdata_i[0]) train_toggle_o <= ~train_toggle_o;
        idle_o     <= reg_wdata_i[1];
        recal_en_o <= reg_wdata_i[2];
        source_o   <= reg_wdata_i[4:3];
      end
      if (write_tpu) begin
        tpu_override_o <= reg_wdata_i[15];
        tpu_value_o    <= value[3:0];
      end
      if (write_tpd) begin
        tpd_override_o <= reg_wdata_i[15];
        tpd_value_o    <= value[3:0];
      end
      if (write_coarse) begin
        coarse_override_o <= reg_wdata_i[15];
        coarse_value_o    <= value[4:0];
      end
      if (write_fine) begin
        fine_override_o <= reg_wdata_i[15];
        fine_value_o    <= value[6:0];
      end
      if (write_preset)   preset_o         <= reg_wdata_i[2:0];
      if (write_interval) recal_interval_o <= reg_wdata_i;
      if (write_timeout)  timeout_o        <= reg_wdata_i;
      if (write_trim_timeout) trim_timeout_o <= reg_wdata_i[3:0];
    end
  end

  // READ-BACK INPUTS
  // The ck250 side is sampled here first, so the read mux starts from word_clk flops. A read
  // therefore shows the logic one word_clk cycle late.
  logic [15:0] status_word;      // STATUS without refused
  logic [15:0] cal_status_word;
  logic [15:0] tpu_word, tpd_word, coarse_word, fine_word;
  logic [15:0] nc_word, nr2_word, nf2_word, half_word, trim_word;

  always_ff @(posedge clk_i or negedge rst_ni) begin : read_inputs
    if (!rst_ni) begin
      status_word     <= STATUS_RESET;
      cal_status_word <= CAL_STATUS_RESET;
      tpu_word        <= TPU_RESET;
      tpd_word        <= TPD_RESET;
      coarse_word     <= COARSE_RESET;
      fine_word       <= FINE_RESET;
      nc_word         <= NC_RESET;
      nr2_word        <= NR2_RESET;
      nf2_word        <= NF2_RESET;
      half_word       <= HALF_RESET;
      trim_word       <= TRIM_RESET;
    end else begin
      status_word     <= {4'd0, state_i, 1'b0, busy_i, idle_i, ready_i, err_i};
      cal_status_word <= {2'd0, trim_search_i, zq_step_i, redo_in_use_i, line_redo_i, line_step_i,
                          code_pending_i, trim_range_i, trim_stuck_i, recal_aborted_i};
      tpu_word        <= {1'b0, 3'd0, tpu_trained_i, 4'd0, tpu_used_i};
      tpd_word        <= {1'b0, 3'd0, tpd_trained_i, 4'd0, tpd_used_i};
      coarse_word     <= {1'b0, 2'd0, coarse_trained_i, 3'd0, coarse_used_i};
      fine_word       <= {1'b0, fine_trained_i, 1'b0, fine_used_i};
      nc_word         <= {11'd0, nc_i};
      nr2_word        <= {8'd0, nr2_i};
      nf2_word        <= {8'd0, nf2_i};
      half_word       <= {5'd0, half_i};
      trim_word       <= {7'd0, half_used_i, trim_i};
    end
  end

  // READ MUX
  // A code reads as the code on its output in the low bits, the trained code in the high byte and
  // the override flag in bit 15.
  logic [15:0] read_value;

  always_comb begin : read_mux
    case (reg_addr_i)
      ADDR_CTRL:       read_value = {11'd0, source_o, recal_en_o, idle_o, 1'b0};
      ADDR_STATUS:     read_value = status_word | {8'd0, refused, 7'd0};
      ADDR_CAL_STATUS: read_value = cal_status_word;
      ADDR_TPU:        read_value = tpu_word | {tpu_override_o, 15'd0};
      ADDR_TPD:        read_value = tpd_word | {tpd_override_o, 15'd0};
      ADDR_COARSE:     read_value = coarse_word | {coarse_override_o, 15'd0};
      ADDR_FINE:       read_value = fine_word | {fine_override_o, 15'd0};
      ADDR_PRESET:     read_value = {13'd0, preset_o};
      ADDR_NC:         read_value = nc_word;
      ADDR_NR2:        read_value = nr2_word;
      ADDR_NF2:        read_value = nf2_word;
      ADDR_HALF:       read_value = half_word;
      ADDR_INTERVAL:   read_value = recal_interval_o;
      ADDR_TIMEOUT:    read_value = timeout_o;
      ADDR_TRIM:       read_value = trim_word;
      ADDR_TRIM_TIMEOUT: read_value = {12'd0, trim_timeout_o};
      default:         read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : read_register
    if (!rst_ni) reg_rdata_o <= 16'd0;
    else         reg_rdata_o <= read_value;
  end

endmodule

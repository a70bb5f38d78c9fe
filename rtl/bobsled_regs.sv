// Register block on the word_clk bus: control, overrides of the trained codes and read-back.
module bobsled_regs (
  input  logic        clk_i,            // word_clk
  input  logic        rst_ni,
  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [15:0] reg_rdata_o,

  // control
  output logic        train_toggle_o,   // flips on each training request
  output logic        idle_o,           // electrical idle requested
  output logic        recal_en_o,
  output logic [1:0]  source_o,
  output logic [2:0]  preset_o,
  output logic [15:0] recal_interval_o, // in units of 256 ck250 cycles
  output logic [15:0] timeout_o,        // four exponents, limit = 16 << n cycles

  // overrides
  output logic        tpu_override_o,
  output logic [3:0]  tpu_value_o,
  output logic        tpd_override_o,
  output logic [3:0]  tpd_value_o,
  output logic        coarse_override_o,
  output logic [4:0]  coarse_value_o,
  output logic        fine_override_o,
  output logic [6:0]  fine_value_o,

  // read-back
  input  logic [3:0]  err_i,
  input  logic        ready_i,
  input  logic        idle_i,
  input  logic        busy_i,
  input  logic [3:0]  state_i,
  input  logic [3:0]  tpu_trained_i,
  input  logic [3:0]  tpd_trained_i,
  input  logic [4:0]  coarse_trained_i,
  input  logic [6:0]  fine_trained_i,
  input  logic [4:0]  nc_i,
  input  logic [7:0]  nr2_i,
  input  logic [7:0]  nf2_i,
  input  logic [10:0] half_i
);

  // ADDRESSES
  localparam logic [5:0] A_CTRL      = 6'h00;
  localparam logic [5:0] A_STATUS    = 6'h01;
  localparam logic [5:0] A_TPU       = 6'h02;
  localparam logic [5:0] A_TPD       = 6'h03;
  localparam logic [5:0] A_COARSE    = 6'h04;
  localparam logic [5:0] A_FINE      = 6'h05;
  localparam logic [5:0] A_PRESET    = 6'h06;
  localparam logic [5:0] A_NC        = 6'h07;
  localparam logic [5:0] A_NR2       = 6'h08;
  localparam logic [5:0] A_NF2       = 6'h09;
  localparam logic [5:0] A_HALF      = 6'h0a;
  localparam logic [5:0] A_INTERVAL  = 6'h0b;
  localparam logic [5:0] A_TIMEOUT   = 6'h0c;

  // RESET VALUES
  // The preset is the one the model picks for the specification's channel:
  // preset.choose(*preset.channel_pulse()) gives 1 post slice.
  localparam logic [2:0]  PRESET_RESET   = 3'd1;
  localparam logic [15:0] INTERVAL_RESET = 16'd1000;   // 1.02 ms
  // reset 256, impedance 512, delay line 2048, taps 64 cycles
  localparam logic [15:0] TIMEOUT_RESET  = 16'h2754;

  logic refused;  // the last write was refused

  // WRITE CHECK
  // A value above its field's range refuses the whole write, so a code is never truncated into
  // a different legal one.
  logic [7:0] value;
  logic       in_range;

  assign value = reg_wdata_i[7:0];

  assign in_range = reg_addr_i == A_CTRL     ? reg_wdata_i[4:3] != 2'd3 :
                    reg_addr_i == A_TPU      ? value <= 8'd15 :
                    reg_addr_i == A_TPD      ? value <= 8'd15 :
                    reg_addr_i == A_COARSE   ? value <= 8'd31 :
                    reg_addr_i == A_FINE     ? value <= 8'd127 :
                    reg_addr_i == A_PRESET   ? reg_wdata_i <= 16'd4 :
                    reg_addr_i == A_INTERVAL ? reg_wdata_i != 16'd0 : 1'b1;

  always_ff @(posedge clk_i or negedge rst_ni) begin : writes
    if (!rst_ni) begin
      train_toggle_o    <= 1'b0;
      idle_o            <= 1'b0;
      recal_en_o        <= 1'b0;
      source_o          <= 2'd0;
      preset_o          <= PRESET_RESET;
      recal_interval_o  <= INTERVAL_RESET;
      timeout_o         <= TIMEOUT_RESET;
      tpu_override_o    <= 1'b0;
      tpu_value_o       <= 4'd0;
      tpd_override_o    <= 1'b0;
      tpd_value_o       <= 4'd0;
      coarse_override_o <= 1'b0;
      coarse_value_o    <= 5'd0;
      fine_override_o   <= 1'b0;
      fine_value_o      <= 7'd0;
      refused           <= 1'b0;
    end else if (reg_we_i) begin
      refused <= !in_range;
      if (in_range) begin
        case (reg_addr_i)
          A_CTRL: begin
            if (reg_wdata_i[0]) train_toggle_o <= ~train_toggle_o;
            idle_o     <= reg_wdata_i[1];
            recal_en_o <= reg_wdata_i[2];
            source_o   <= reg_wdata_i[4:3];
          end
          A_TPU: begin
            tpu_override_o <= reg_wdata_i[15];
            tpu_value_o    <= value[3:0];
          end
          A_TPD: begin
            tpd_override_o <= reg_wdata_i[15];
            tpd_value_o    <= value[3:0];
          end
          A_COARSE: begin
            coarse_override_o <= reg_wdata_i[15];
            coarse_value_o    <= value[4:0];
          end
          A_FINE: begin
            fine_override_o <= reg_wdata_i[15];
            fine_value_o    <= value[6:0];
          end
          A_PRESET:   preset_o         <= reg_wdata_i[2:0];
          A_INTERVAL: recal_interval_o <= reg_wdata_i;
          A_TIMEOUT:  timeout_o        <= reg_wdata_i;
          default: ;
        endcase
      end
    end
  end

  // READ-BACK
  // Each code reads as the code in use in the low byte, the trained code in the high byte and
  // the override flag in bit 15.
  logic [15:0] read_value;

  always_comb begin : read_mux
    case (reg_addr_i)
      A_CTRL:     read_value = {11'd0, source_o, recal_en_o, idle_o, 1'b0};
      A_STATUS:   read_value = {4'd0, state_i, refused, busy_i, idle_i, ready_i, err_i};
      A_TPU:      read_value = {tpu_override_o, 3'd0, tpu_trained_i, 4'd0,
                                tpu_override_o ? tpu_value_o : tpu_trained_i};
      A_TPD:      read_value = {tpd_override_o, 3'd0, tpd_trained_i, 4'd0,
                                tpd_override_o ? tpd_value_o : tpd_trained_i};
      A_COARSE:   read_value = {coarse_override_o, 2'd0, coarse_trained_i, 3'd0,
                                coarse_override_o ? coarse_value_o : coarse_trained_i};
      A_FINE:     read_value = {fine_override_o, fine_trained_i, 1'b0,
                                fine_override_o ? fine_value_o : fine_trained_i};
      A_PRESET:   read_value = {13'd0, preset_o};
      A_NC:       read_value = {11'd0, nc_i};
      A_NR2:      read_value = {8'd0, nr2_i};
      A_NF2:      read_value = {8'd0, nf2_i};
      A_HALF:     read_value = {5'd0, half_i};
      A_INTERVAL: read_value = recal_interval_o;
      A_TIMEOUT:  read_value = timeout_o;
      default:    read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : read_register
    if (!rst_ni) reg_rdata_o <= 16'd0;
    else         reg_rdata_o <= read_value;
  end

endmodule

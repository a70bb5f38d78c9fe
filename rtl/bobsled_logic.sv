// Lane logic on ck250: training sequencer, calibration searches, serializer and registers.
module bobsled_logic #(
  parameter int BIAS_CYCLES   = 64,  // reset step: reference current and replica bias
  parameter int LOAD_CYCLES   = 32,  // line and serializer settle after a code load
  // PD settle after a line code change. The dline bench shows the line at code 31 holding old
  // edges for 4.5 ns at ss and q settling 300 ps after the next set edge, so q answers for a
  // new code about 5.8 ns after the output flop moves it. With four cycles the first sample is
  // captured 12 ns after that, three being the least that still works.
  parameter int SETTLE_CYCLES = 4
) (
  input  logic        ck250_i,
  input  logic        word_clk_i,
  input  logic        rst_ni,

  // data
  input  logic [15:0] word_i,
  output logic [7:0]  main_o,
  output logic [7:0]  post_o,

  // register bus on word_clk
  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [15:0] reg_rdata_o,

  // status
  output logic        ready_o,
  output logic        idle_o,
  output logic [3:0]  err_o,        // recal failed, time-out, dl_span_err, zq_err

  // driver
  output logic [3:0]  tpu_o,
  output logic [3:0]  tpd_o,
  output logic [3:0]  ps_o,         // ps8..ps11 take the post stream

  // impedance replicas and comparator
  input  logic        zq_cmp_i,
  output logic        zq_en_o,
  output logic        zq_sel_o,
  output logic [3:0]  zq_pu_o,
  output logic [3:0]  zq_pd_o,

  // live delay line, set path and PD
  input  logic        pd_q_i,
  output logic [30:0] dl_coarse_o,  // thermometer, select k is 1 while the code is above k
  output logic [6:0]  dl_fine_o,
  output logic        dl_sw_o,
  output logic        pd_swap_o,
  output logic        pd_en_o
);

  // RESETS
  logic rst_n;       // ck250 domain
  logic word_rst_n;  // word_clk domain

  bobsled_reset_sync u_reset_sync (
    .clk_i (ck250_i),
    .rst_ni(rst_ni),
    .rst_no(rst_n)
  );

  bobsled_reset_sync u_word_reset_sync (
    .clk_i (word_clk_i),
    .rst_ni(rst_ni),
    .rst_no(word_rst_n)
  );

  // REGISTERS
  // word_clk is ck250 divided by two in the same divider chain, so the register outputs are
  // used in the ck250 domain directly and timed as related clocks.
  logic        train_toggle;
  logic        idle_request;
  logic        recal_enable;
  logic [1:0]  source;
  logic [2:0]  preset;
  logic [15:0] recal_interval;
  logic [15:0] timeout_setting;
  logic        tpu_override, tpd_override, coarse_override, fine_override;
  logic [3:0]  tpu_value, tpd_value;
  logic [4:0]  coarse_value;
  logic [6:0]  fine_value;

  typedef enum logic [3:0] {
    S_RESET      = 4'd0,
    S_IMPEDANCE  = 4'd1,
    S_DELAY_LINE = 4'd2,
    S_TAPS       = 4'd3,
    S_READY      = 4'd4,
    S_SETTLE     = 4'd5,
    S_STOPPED    = 4'd6
  } state_t;

  state_t     state;
  logic       recal;            // the searches are a periodic recalibration
  logic [3:0] err;
  logic [3:0] tpu_trained;
  logic [3:0] tpd_trained;
  logic [4:0] coarse_trained;
  logic [6:0] fine_trained;
  logic [3:0] tpu_pending;      // recalibration result held until the line also passes
  logic [3:0] tpd_pending;

  // SEARCHES
  logic        zq_start, zq_abort, zq_busy, zq_done, zq_error;
  logic [3:0]  zq_pu_found, zq_pd_found;
  logic        dl_start, dl_abort, dl_busy, dl_done, dl_span_error;
  logic [4:0]  dl_coarse_found;
  logic [6:0]  dl_fine_found;
  logic [4:0]  dl_nc;
  logic [7:0]  dl_nr2, dl_nf2;
  logic [10:0] dl_half;
  logic [4:0]  search_coarse;
  logic [6:0]  search_fine;
  logic        search_sw, search_swap;

  bobsled_zq_cal u_zq_cal (
    .clk_i    (ck250_i),
    .rst_ni   (rst_n),
    .start_i  (zq_start),
    .abort_i  (zq_abort),
    .cmp_i    (zq_cmp_i),
    .busy_o   (zq_busy),
    .done_o   (zq_done),
    .error_o  (zq_error),
    .pu_code_o(zq_pu_found),
    .pd_code_o(zq_pd_found),
    .zq_en_o  (zq_en_o),
    .zq_sel_o (zq_sel_o),
    .zq_pu_o  (zq_pu_o),
    .zq_pd_o  (zq_pd_o)
  );

  bobsled_dl_cal #(
    .SETTLE_CYCLES(SETTLE_CYCLES)
  ) u_dl_cal (
    .clk_i        (ck250_i),
    .rst_ni       (rst_n),
    .start_i      (dl_start),
    .abort_i      (dl_abort),
    .pd_i         (pd_q_i),
    .busy_o       (dl_busy),
    .done_o       (dl_done),
    .span_error_o (dl_span_error),
    .coarse_o     (dl_coarse_found),
    .fine_o       (dl_fine_found),
    .nc_o         (dl_nc),
    .nr2_o        (dl_nr2),
    .nf2_o        (dl_nf2),
    .half_o       (dl_half),
    .line_coarse_o(search_coarse),
    .line_fine_o  (search_fine),
    .line_sw_o    (search_sw),
    .line_swap_o  (search_swap)
  );

  // SEQUENCER
  logic        send;          // data goes out this cycle
  logic        word_seen;
  logic        train_seen;    // train_toggle already acted on
  logic [19:0] step_count;    // cycles in this step, saturating
  logic [19:0] step_limit;
  logic [7:0]  wait_count;
  logic [7:0]  prescale;      // 256 cycles per interval unit
  logic [15:0] interval_count;

  assign send = (state == S_READY) && !idle_request;

  logic [3:0] limit_exponent;

  assign limit_exponent = state == S_RESET      ? timeout_setting[3:0] :
                          state == S_IMPEDANCE  ? timeout_setting[7:4] :
                          state == S_DELAY_LINE ? timeout_setting[11:8] : timeout_setting[15:12];
  assign step_limit = 20'd16 << limit_exponent;

  logic timed_out;
  assign timed_out = (state == S_RESET || state == S_IMPEDANCE || state == S_DELAY_LINE || state == S_TAPS)
                     && step_count >= step_limit;

  task automatic enter(input state_t next);
    state      <= next;
    step_count <= 20'd0;
    wait_count <= 8'd0;
  endtask

  always_ff @(posedge ck250_i or negedge rst_n) begin : sequencer
    if (!rst_n) begin
      state          <= S_RESET;
      recal          <= 1'b0;
      err            <= 4'd0;
      tpu_trained    <= 4'd8;    // mid-range until the first search
      tpd_trained    <= 4'd8;
      coarse_trained <= 5'd6;    // unused until the first calibration
      fine_trained   <= 7'd64;
      tpu_pending    <= 4'd0;
      tpd_pending    <= 4'd0;
      train_seen     <= 1'b0;
      step_count     <= 20'd0;
      wait_count     <= 8'd0;
      prescale       <= 8'd0;
      interval_count <= 16'd0;
      zq_start       <= 1'b0;
      zq_abort       <= 1'b0;
      dl_start       <= 1'b0;
      dl_abort       <= 1'b0;
    end else begin
      zq_start <= 1'b0;
      zq_abort <= 1'b0;
      dl_start <= 1'b0;
      dl_abort <= 1'b0;
      if (step_count != 20'hfffff) step_count <= step_count + 20'd1;

      if (train_toggle != train_seen) begin
        // TRAINING REQUEST
        train_seen <= train_toggle;
        recal      <= 1'b0;
        err        <= 4'd0;
        zq_abort   <= 1'b1;
        dl_abort   <= 1'b1;
        enter(S_RESET);
      end else if (timed_out) begin
        // TIME-OUT
        // The delay-line search is not aborted when an impedance time-out starts it in the same
        // cycle, because an abort wins over a start.
        zq_abort <= 1'b1;
        err[2]   <= 1'b1;
        if (!recal && state == S_IMPEDANCE) begin
          dl_start <= 1'b1;
          enter(S_DELAY_LINE);
        end else begin
          dl_abort <= 1'b1;
          if (recal) begin
            err[3] <= 1'b1;
            enter(S_SETTLE);
          end else begin
            enter(S_STOPPED);
          end
        end
      end else if (recal && !idle_request && (state == S_IMPEDANCE || state == S_DELAY_LINE)) begin
        // IDLE EXIT DURING RECALIBRATION
        zq_abort <= 1'b1;
        dl_abort <= 1'b1;
        enter(S_SETTLE);
      end else begin
        case (state)
          S_RESET: begin
            if (wait_count != 8'hff) wait_count <= wait_count + 8'd1;
            if (wait_count >= 8'(BIAS_CYCLES) && word_seen) begin
              zq_start <= 1'b1;
              enter(S_IMPEDANCE);
            end
          end

          S_IMPEDANCE: begin
            if (zq_done) begin
              if (zq_error) begin
                err[0] <= 1'b1;
                if (recal) begin
                  err[3] <= 1'b1;
                  enter(S_SETTLE);
                end else begin
                  dl_start <= 1'b1;
                  enter(S_DELAY_LINE);
                end
              end else begin
                if (recal) begin
                  tpu_pending <= zq_pu_found;
                  tpd_pending <= zq_pd_found;
                end else begin
                  tpu_trained <= zq_pu_found;
                  tpd_trained <= zq_pd_found;
                end
                dl_start <= 1'b1;
                enter(S_DELAY_LINE);
              end
            end
          end

          S_DELAY_LINE: begin
            if (dl_done) begin
              if (dl_span_error) begin
                err[1] <= 1'b1;
                if (recal) begin
                  err[3] <= 1'b1;
                  enter(S_SETTLE);
                end else begin
                  enter(S_STOPPED);
                end
              end else begin
                coarse_trained <= dl_coarse_found;
                fine_trained   <= dl_fine_found;
                if (recal) begin
                  tpu_trained <= tpu_pending;
                  tpd_trained <= tpd_pending;
                  enter(S_SETTLE);
                end else begin
                  enter(S_TAPS);
                end
              end
            end
          end

          S_TAPS, S_SETTLE: begin
            wait_count <= wait_count + 8'd1;
            if (wait_count == 8'(LOAD_CYCLES - 1)) begin
              recal <= 1'b0;
              enter(S_READY);
            end
          end

          S_READY: begin
            // PERIODIC RECALIBRATION
            if (idle_request && recal_enable) begin
              prescale <= prescale + 8'd1;
              if (prescale == 8'hff) interval_count <= interval_count + 16'd1;
              if (interval_count >= recal_interval) begin
                prescale       <= 8'd0;
                interval_count <= 16'd0;
                recal          <= 1'b1;
                zq_start       <= 1'b1;
                enter(S_IMPEDANCE);
              end
            end else begin
              prescale       <= 8'd0;
              interval_count <= 16'd0;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // DATA PATH
  bobsled_serializer u_serializer (
    .ck250_i    (ck250_i),
    .rst_ni     (rst_n),
    .word_clk_i (word_clk_i),
    .word_rst_ni(word_rst_n),
    .word_i     (word_i),
    .send_i     (send),
    .source_i   (source),
    .word_seen_o(word_seen),
    .main_o     (main_o),
    .post_o     (post_o)
  );

  bobsled_regs u_regs (
    .clk_i            (word_clk_i),
    .rst_ni           (word_rst_n),
    .reg_addr_i       (reg_addr_i),
    .reg_wdata_i      (reg_wdata_i),
    .reg_we_i         (reg_we_i),
    .reg_rdata_o      (reg_rdata_o),
    .train_toggle_o   (train_toggle),
    .idle_o           (idle_request),
    .recal_en_o       (recal_enable),
    .source_o         (source),
    .preset_o         (preset),
    .recal_interval_o (recal_interval),
    .timeout_o        (timeout_setting),
    .tpu_override_o   (tpu_override),
    .tpu_value_o      (tpu_value),
    .tpd_override_o   (tpd_override),
    .tpd_value_o      (tpd_value),
    .coarse_override_o(coarse_override),
    .coarse_value_o   (coarse_value),
    .fine_override_o  (fine_override),
    .fine_value_o     (fine_value),
    .err_i            (err),
    .ready_i          (ready_o),
    .idle_i           (idle_o),
    .busy_i           (zq_busy || dl_busy),
    .state_i          (state),
    .tpu_trained_i    (tpu_trained),
    .tpd_trained_i    (tpd_trained),
    .coarse_trained_i (coarse_trained),
    .fine_trained_i   (fine_trained),
    .nc_i             (dl_nc),
    .nr2_i            (dl_nr2),
    .nf2_i            (dl_nf2),
    .half_i           (dl_half)
  );

  // OUTPUT FLOPS
  // dl_sw_o and pd_swap_o move only on a rising edge of ck250, which is a fixed phase of ck, and
  // only at the start of a settle window. That edge follows a falling edge of ck by the divider
  // delay, so the line block must pass sw through a latch that is open while ck is low to keep
  // the change off the set path's edge.
  logic [4:0] line_coarse;  // code on the live line

  assign line_coarse = dl_busy ? search_coarse : (coarse_override ? coarse_value : coarse_trained);

  always_ff @(posedge ck250_i or negedge rst_n) begin : outputs
    if (!rst_n) begin
      ready_o     <= 1'b0;
      idle_o      <= 1'b1;
      err_o       <= 4'd0;
      tpu_o       <= 4'd8;
      tpd_o       <= 4'd8;
      ps_o        <= 4'd0;
      dl_coarse_o <= 31'd0;
      dl_fine_o   <= 7'd0;
      dl_sw_o     <= 1'b0;
      pd_swap_o   <= 1'b0;
      pd_en_o     <= 1'b0;
    end else begin
      ready_o   <= state == S_READY;
      idle_o    <= !send;
      err_o     <= err;
      tpu_o     <= tpu_override ? tpu_value : tpu_trained;
      tpd_o     <= tpd_override ? tpd_value : tpd_trained;
      for (int k = 0; k < 4; k++) ps_o[k] <= preset > 3'(k);
      for (int k = 0; k < 31; k++) dl_coarse_o[k] <= line_coarse > 5'(k);
      dl_fine_o <= dl_busy ? search_fine : (fine_override ? fine_value : fine_trained);
      dl_sw_o   <= dl_busy && search_sw;
      pd_swap_o <= dl_busy && search_swap;
      pd_en_o   <= dl_busy;
    end
  end

endmodule

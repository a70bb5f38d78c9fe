// Lane logic on ck250: training sequencer, calibration searches, serializer and registers.
module bobsled_logic
  import bobsled_regmap_pkg::*;
#(
  parameter int BIAS_CYCLES   = 64,  // reset step: reference current and replica bias
  parameter int LOAD_CYCLES   = 32,  // line and serializer settle after a code load
  // PD settle after a line code change. The dline bench shows the line at code 31 holding old
  // edges for 4.5 ns at ss and q settling 300 ps after the next set edge, so q answers for a
  // new code about 5.8 ns after the output flop moves it. With four cycles the first sample is
  // captured 12 ns after that, three being the least that still works.
  parameter int SETTLE_CYCLES = 4,
  // Duty detector settle for the half-period trim, counted from the outputs to the synchroniser
  parameter int TRIM_START_CYCLES  = 64,  // after the enable and each pattern change
  parameter int TRIM_SETTLE_CYCLES = 44,  // after each code change
  // Serializer latency from main_o to the driver, in whole ck250 cycles (capture flop and latch tree)
  parameter int IDLE_DELAY    = 1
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
  output logic        idle_o,       // driver idle, delayed by the serializer latency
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
  output logic        dl_half_o,    // half-weight fine unit
  output logic        pd_swap_o,
  output logic        pd_en_o,

  // duty detector
  input  logic        dcd_q_i,
  output logic        dcd_en_o,
  output logic        dcd_sel_o,    // 0 reads main_p and main_n, 1 ck1g and ck1g_b
  output logic        dcd_swap_o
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
  // used in the ck250 domain directly and timed as related clocks. The three controls that
  // steer the sequencer pass one ck250 flop first to keep their fan-out off the bus timing.
  logic        train_toggle_word, idle_request_word, recal_enable_word;
  logic        train_toggle;
  logic        idle_request;
  logic        idle_staged;      // first ck250 stage of the idle request
  logic        recal_enable;
  logic [1:0]  source;
  logic [2:0]  preset;
  logic [15:0] recal_interval;
  logic [15:0] timeout_setting;
  logic [3:0]  trim_timeout;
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
    S_STOPPED    = 4'd6,
    S_TRIM       = 4'd7
  } state_t;

  state_t     state;
  logic       recal;            // the searches are a periodic recalibration
  logic [3:0] err;
  logic [3:0] tpu_trained;
  logic [3:0] tpd_trained;
  logic [4:0] coarse_trained;
  logic [6:0] fine_trained;
  logic       half_trained;
  logic [7:0] trim_trained;     // t of the trained line codes
  logic       stuck_trained;    // trim flags of the trained line codes
  logic       range_trained;
  logic [3:0] tpu_pending;      // recalibration result held until the line also passes
  logic [3:0] tpd_pending;
  logic [4:0]  nc_used;         // search results of the trained line codes
  logic [7:0]  nr2_used;
  logic [7:0]  nf2_used;
  logic [10:0] half_used;
  logic        redo_used;
  logic        recal_aborted;   // an idle exit stopped a recalibration
  logic        line_found;      // the line search has codes to apply
  logic        trims_found;     // the impedance search has codes to apply

  always_ff @(posedge ck250_i or negedge rst_n) begin : control_flops
    if (!rst_n) begin
      train_toggle <= 1'b0;
      idle_staged  <= CTRL_IDLE_RESET;
      idle_request <= CTRL_IDLE_RESET;
      recal_enable <= CTRL_RECAL_EN_RESET;
    end else begin
      train_toggle <= train_toggle_word;
      idle_staged  <= idle_request_word;
      idle_request <= idle_staged;
      recal_enable <= recal_enable_word;
    end
  end

  // SEARCHES
  logic        zq_start, zq_abort, zq_busy, zq_done, zq_error;
  logic [1:0]  zq_step;
  logic [3:0]  zq_pu_found, zq_pd_found;
  logic        dl_start, dl_abort, dl_busy, dl_done, dl_finishing, dl_span_error;
  logic [4:0]  dl_coarse_found;
  logic [6:0]  dl_fine_found;
  logic [4:0]  dl_nc;
  logic [7:0]  dl_nr2, dl_nf2;
  logic [10:0] dl_half;
  logic        dl_redo;
  logic [2:0]  dl_step;
  logic        trim_start, trim_abort, trim_busy, trim_ending, trim_stuck, trim_range;
  logic [7:0]  trim_found;
  logic [2:0]  trim_search;
  logic [6:0]  trim_fine;
  logic        trim_half;
  logic        trim_live;
  logic        trim_en, trim_swap, trim_pattern;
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
    .step_o   (zq_step),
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
    .finishing_o  (dl_finishing),
    .span_error_o (dl_span_error),
    .coarse_o     (dl_coarse_found),
    .fine_o       (dl_fine_found),
    .nc_o         (dl_nc),
    .nr2_o        (dl_nr2),
    .nf2_o        (dl_nf2),
    .half_o       (dl_half),
    .redo_o       (dl_redo),
    .step_o       (dl_step),
    .line_coarse_o(search_coarse),
    .line_fine_o  (search_fine),
    .line_sw_o    (search_sw),
    .line_swap_o  (search_swap)
  );

  bobsled_trim #(
    .START_CYCLES (TRIM_START_CYCLES),
    .SETTLE_CYCLES(TRIM_SETTLE_CYCLES)
  ) u_trim (
    .clk_i     (ck250_i),
    .rst_ni    (rst_n),
    .start_i   (trim_start),
    .abort_i   (trim_abort),
    .fine0_i   (dl_fine_found),
    .dcd_q_i   (dcd_q_i),
    .busy_o    (trim_busy),
    .ending_o  (trim_ending),
    .done_o    (),
    .stuck_o   (trim_stuck),
    .range_o   (trim_range),
    .trim_o    (trim_found),
    .search_o  (trim_search),
    .fine_o    (trim_fine),
    .half_o    (trim_half),
    .live_o    (trim_live),
    .dcd_en_o  (trim_en),
    .dcd_swap_o(trim_swap),
    .pattern_o (trim_pattern)
  );

  // SEQUENCER
  logic        send;          // data goes out this cycle
  logic        word_seen;
  logic        train_seen;    // train_toggle already acted on
  logic        train_pending; // train_toggle differs from train_seen, a cycle late
  logic [19:0] step_count;    // cycles in this step, saturating, from the second cycle
  logic        entered;       // first cycle of a step, its counts not yet cleared
  logic        exit_pending;  // idle left during a recalibration search, a cycle late
  logic        past_reset;    // state is not S_RESET, set with it
  logic        loading;       // state is S_TAPS or S_SETTLE, set with it
  logic        in_impedance;  // state is S_IMPEDANCE, set with it
  logic        in_delay_line; // state is S_DELAY_LINE, set with it
  logic        in_trim;       // state is S_TRIM, set with it
  logic        in_ready;      // state is S_READY, set with it
  logic        trim_leave;    // the trim ended in S_TRIM a cycle ago, so its done is up now
  logic        line_handoff;  // the line holds the search's load or the trim's code, see CODES ON THE OUTPUTS
  logic        load_free;     // no search holds the line and no code waits to be taken
  logic        searches_busy; // a search or the trim was busy in the last cycle
  logic [19:0] step_mask;     // bits of step_count at or above the step's time-out
  logic [7:0]  wait_count;
  logic [7:0]  prescale;      // 256 cycles per interval unit
  logic [15:0] interval_count;
  logic        interval_due;  // interval_count >= recal_interval, taken in mid-unit
  logic        bias_done;     // wait_count >= BIAS_CYCLES, registered a cycle ahead
  logic        load_done;     // wait_count == LOAD_CYCLES - 1, registered a cycle ahead

  assign send = in_ready && !idle_request;
  assign load_free = !searches_busy && !line_found;

  // COUNTERS
  logic [19:0] step_next;
  logic [7:0]  wait_next;
  logic [7:0]  prescale_next;
  logic [15:0] interval_next;
  logic        interval_reached;

  bobsled_adder #(.WIDTH(20)) u_step_count (
    .a_i(step_count), .b_i(20'd0), .carry_i(1'b1), .sum_o(step_next), .carry_o()
  );

  bobsled_adder #(.WIDTH(8)) u_wait_count (
    .a_i(wait_count), .b_i(8'd0), .carry_i(1'b1), .sum_o(wait_next), .carry_o()
  );

  bobsled_adder #(.WIDTH(8)) u_prescale (
    .a_i(prescale), .b_i(8'd0), .carry_i(1'b1), .sum_o(prescale_next), .carry_o()
  );

  // interval_count moves once in 256 cycles, so three-cycle adders serve it.
  bobsled_split_adder #(.WIDTH(16), .LOW(8)) u_interval_count (
    .clk_i(ck250_i), .rst_ni(rst_n), .a_i(interval_count), .b_i(16'd0), .carry_i(1'b1),
    .sum_o(interval_next), .carry_o()
  );

  bobsled_split_adder #(.WIDTH(16), .LOW(8)) u_interval_compare (
    .clk_i(ck250_i), .rst_ni(rst_n), .a_i(interval_count), .b_i(~recal_interval), .carry_i(1'b1),
    .sum_o(), .carry_o(interval_reached)
  );

  // TIME-OUT
  // The limit 16 << n is a power of two, so the step has timed out once any bit of step_count at
  // or above bit n + 4 is set. The mask and the test are registered, so a time-out acts one cycle
  // after the count reaches the limit. The counts restart from the entered flag rather than from
  // the branch that enters a step, which keeps the sequencer's decisions off their 28 flops, and
  // the flags that read them are held clear in that first cycle.
  logic [3:0] limit_exponent;
  logic       timed_step;   // this state has a time-out
  logic       timed_out;

  assign limit_exponent = state == S_RESET      ? timeout_setting[3:0] :
                          state == S_IMPEDANCE  ? timeout_setting[7:4] :
                          state == S_DELAY_LINE ? timeout_setting[11:8] :
                          state == S_TRIM       ? trim_timeout : timeout_setting[15:12];
  assign timed_step = (state == S_RESET || state == S_IMPEDANCE || state == S_DELAY_LINE || state == S_TRIM ||
                       state == S_TAPS);

  task automatic enter(input state_t next);
    state        <= next;
    past_reset   <= next != S_RESET;
    loading      <= next == S_TAPS || next == S_SETTLE;
    in_impedance  <= next == S_IMPEDANCE;
    in_delay_line <= next == S_DELAY_LINE;
    in_trim       <= next == S_TRIM;
    in_ready      <= next == S_READY;
    entered      <= 1'b1;
    timed_out    <= 1'b0;
    exit_pending <= 1'b0;
    bias_done    <= 1'b0;
    load_done    <= 1'b0;
  endtask


  always_ff @(posedge ck250_i or negedge rst_n) begin : sequencer
    if (!rst_n) begin
      state          <= S_RESET;
      past_reset     <= 1'b0;
      loading        <= 1'b0;
      in_impedance   <= 1'b0;
      in_delay_line  <= 1'b0;
      in_trim        <= 1'b0;
      in_ready       <= 1'b0;
      trim_leave     <= 1'b0;
      line_handoff   <= 1'b0;
      recal          <= 1'b0;
      err            <= 4'd0;
      tpu_trained    <= TPU_TRAINED_RESET;     // mid-range until the first search
      tpd_trained    <= TPD_TRAINED_RESET;
      coarse_trained <= COARSE_TRAINED_RESET;  // unused until the first calibration
      fine_trained   <= FINE_TRAINED_RESET;
      half_trained   <= TRIM_HALF_RESET;
      trim_trained   <= TRIM_TRIM_RESET;
      stuck_trained  <= CAL_STATUS_TRIM_STUCK_RESET;
      range_trained  <= CAL_STATUS_TRIM_RANGE_RESET;
      tpu_pending    <= 4'd0;
      tpd_pending    <= 4'd0;
      nc_used        <= NC_RESET[4:0];
      nr2_used       <= NR2_RESET[7:0];
      nf2_used       <= NF2_RESET[7:0];
      half_used      <= HALF_RESET[10:0];
      redo_used      <= 1'b0;
      line_found     <= 1'b0;
      searches_busy  <= 1'b0;
      trims_found    <= 1'b0;
      recal_aborted  <= 1'b0;
      train_seen     <= 1'b0;
      train_pending  <= 1'b0;
      step_count     <= 20'd0;
      entered        <= 1'b0;
      exit_pending   <= 1'b0;
      step_mask      <= '1;
      timed_out      <= 1'b0;
      wait_count     <= 8'd0;
      prescale       <= 8'd0;
      interval_count <= 16'd0;
      interval_due   <= 1'b0;
      bias_done      <= 1'b0;
      load_done      <= 1'b0;
      zq_start       <= 1'b0;
      zq_abort       <= 1'b0;
      dl_start       <= 1'b0;
      dl_abort       <= 1'b0;
      trim_start     <= 1'b0;
      trim_abort     <= 1'b0;
    end else begin
      zq_start <= 1'b0;
      zq_abort <= 1'b0;
      dl_start <= 1'b0;
      dl_abort <= 1'b0;
      trim_start <= 1'b0;
      trim_abort <= 1'b0;
      entered       <= 1'b0;
      trim_leave    <= in_trim && trim_ending;
      // The hand-off covers the cycle that the search reports in, the trim and the cycle that takes
      // the codes. The branches below keep it through the trim.
      line_handoff  <= dl_finishing;
      // The busy flags are taken a cycle late, which only starts a load wait one cycle later after an
      // abort, to keep their fan-in off the wait counter.
      searches_busy <= zq_busy || dl_busy || trim_busy;
      train_pending <= train_toggle != train_seen;
      exit_pending  <= recal && !idle_request && !entered &&
                       (state == S_IMPEDANCE || state == S_DELAY_LINE || state == S_TRIM);
      step_mask     <= 20'hffff0 << limit_exponent;
      timed_out     <= timed_step && !entered && |(step_count & step_mask);
      bias_done     <= !entered && wait_count >= 8'(BIAS_CYCLES - 1);
      load_done     <= !entered && wait_count == 8'(LOAD_CYCLES - 2) && load_free;
      if (entered)                      step_count <= 20'd1;
      else if (step_count != 20'hfffff) step_count <= step_next;
      if (prescale == 8'h80) interval_due <= interval_reached;

      // WAIT COUNT
      // Counts in the reset step and in the load waits, never while a search still holds the line.
      if (entered)              wait_count <= {7'd0, !past_reset || (loading && load_free)};
      else if (!past_reset) begin
        if (wait_count != 8'hff) wait_count <= wait_next;
      end else if (loading && load_free) begin
        wait_count <= wait_next;
      end

      // CODES IN USE
      // The codes and their search results are taken a cycle after the trim reports, from one
      // flop, so the sequencer's priority logic stays off their enables. The trim's results hold
      // until the next trim starts, so they are still there.
      trims_found <= 1'b0;
      if (trims_found && recal) begin
        tpu_pending <= zq_pu_found;
        tpd_pending <= zq_pd_found;
      end else if (trims_found) begin
        tpu_trained <= zq_pu_found;
        tpd_trained <= zq_pd_found;
      end

      line_found <= 1'b0;
      if (line_found) begin
        coarse_trained <= dl_coarse_found;
        fine_trained   <= trim_fine;
        half_trained   <= trim_half;
        trim_trained   <= trim_found;
        stuck_trained  <= trim_stuck;
        range_trained  <= trim_range;
        nc_used        <= dl_nc;
        nr2_used       <= dl_nr2;
        nf2_used       <= dl_nf2;
        half_used      <= dl_half;
        redo_used      <= dl_redo;
        if (recal) begin
          tpu_trained   <= tpu_pending;
          tpd_trained   <= tpd_pending;
          recal_aborted <= 1'b0;
        end
      end

      if (train_pending) begin
        // TRAINING REQUEST
        train_seen    <= train_toggle;
        train_pending <= 1'b0;
        recal         <= 1'b0;
        err           <= 4'd0;
        recal_aborted <= 1'b0;
        zq_abort      <= 1'b1;
        dl_abort      <= 1'b1;
        trim_abort    <= 1'b1;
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
          dl_abort   <= 1'b1;
          trim_abort <= 1'b1;
          if (recal) begin
            err[3] <= 1'b1;
            enter(S_SETTLE);
          end else begin
            enter(S_STOPPED);
          end
        end
      end else if (exit_pending) begin
        // IDLE EXIT DURING RECALIBRATION
        zq_abort      <= 1'b1;
        dl_abort      <= 1'b1;
        trim_abort    <= 1'b1;
        recal_aborted <= 1'b1;
        enter(S_SETTLE);
      end else if (!past_reset) begin
        // STEPS
        // The branches are picked by the flags set with the state, not by decoding it, to keep
        // the decode off the next-state path. S_STOPPED has no branch.
        if (bias_done && word_seen) begin
          zq_start <= 1'b1;
          enter(S_IMPEDANCE);
        end
      end else if (in_impedance) begin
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
            trims_found <= 1'b1;
            dl_start    <= 1'b1;
            enter(S_DELAY_LINE);
          end
        end
      end else if (in_delay_line) begin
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
            trim_start   <= 1'b1;
            line_handoff <= 1'b1;
            enter(S_TRIM);
          end
        end
      end else if (in_trim) begin
        // A stuck or out-of-range trim leaves t at 0 and training goes on.
        line_handoff <= 1'b1;
        if (trim_leave) begin
          line_found <= 1'b1;
          if (recal) begin
            enter(S_SETTLE);
          end else begin
            enter(S_TAPS);
          end
        end
      end else if (loading) begin
        // The load wait starts once an aborted search has let go of the line, so the line
        // always has LOAD_CYCLES with its final codes before ready.
        if (load_done) begin
          recal <= 1'b0;
          enter(S_READY);
        end
      end else if (in_ready) begin
        // PERIODIC RECALIBRATION
        if (idle_request && recal_enable) begin
          prescale <= prescale_next;
          if (prescale == 8'hff) interval_count <= interval_next;
          if (interval_due) begin
            prescale       <= 8'd0;
            interval_count <= 16'd0;
            interval_due   <= 1'b0;
            recal          <= 1'b1;
            zq_start       <= 1'b1;
            enter(S_IMPEDANCE);
          end
        end else begin
          prescale       <= 8'd0;
          interval_count <= 16'd0;
          interval_due   <= 1'b0;
        end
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
    .pattern_en_i(trim_busy),
    .pattern_i  (trim_pattern),
    .word_seen_o(word_seen),
    .main_o     (main_o),
    .post_o     (post_o)
  );

  // CODES ON THE OUTPUTS
  // Trim, preset and line codes reach their outputs only while no data byte is in the serializer
  // and the driver idles, so a register write made while data flows waits for the next idle.
  logic [IDLE_DELAY + 2:0] sent;    // see DRIVER IDLE
  logic        driver_idle;         // the value of idle_o, kept apart from its port flop
  logic [3:0]  tpu_flop, tpd_flop;  // trim codes less their reset values
  logic        codes_free;          // the outputs may take new codes
  logic        history_busy;        // a data flag in sent_history, kept in its own flop
  logic        code_pending;        // a written code waits for idle
  logic [24:0] sources_q;           // the codes' sources a cycle late, tpu down to half
  logic [4:0]  code_differs;        // each code's output differs from its source, two cycles late
  logic [3:0]  tpu_next, tpd_next;
  logic [3:0]  ps_next;             // thermometer of the preset
  logic [4:0]  coarse_next;
  logic [30:0] selects_next;        // thermometer of coarse_next
  logic [6:0]  fine_next;
  logic        half_next;
  logic [4:0]  coarse_used;         // binary copy of dl_coarse_o

  assign codes_free  = !history_busy && !send;

  // The trim flops hold the code less its reset value, so they clear at reset and drive the pins
  // without the slow clock-to-output of a set flop.
  assign tpu_o = tpu_flop ^ TPU_CODE_RESET;
  assign tpd_o = tpd_flop ^ TPD_CODE_RESET;
  assign tpu_next    = tpu_override ? tpu_value : tpu_trained;
  assign tpd_next    = tpd_override ? tpd_value : tpd_trained;
  // From the search's last cycle to the cycle that takes the trained codes, the line holds the search's
  // load and then the trim's code, so it never falls back to the old codes in between. The hand-off
  // select is one flop, and an override is applied last, because its flops on word_clk arrive
  // latest. The coarse thermometer is decoded from each source's flops ahead of the selects, so the
  // selects drive the output flops through the multiplexers alone.
  logic       line_held;        // a search, the trim or the hand-off owns the line
  logic [4:0] coarse_line;
  logic [6:0] fine_line;

  assign line_held    = dl_busy || line_handoff;
  assign coarse_line  = dl_busy ? search_coarse : line_handoff ? dl_coarse_found : coarse_trained;
  assign fine_line    = dl_busy ? search_fine : line_handoff ? (trim_live ? trim_fine : dl_fine_found) :
                        fine_trained;
  assign coarse_next  = (coarse_override && !line_held) ? coarse_value : coarse_line;

  function automatic logic [30:0] thermometer(input logic [4:0] code);
    for (int k = 0; k < 31; k++) thermometer[k] = code > 5'(k);
  endfunction

  // Kept as nets, so that synthesis does not share one decoder behind the multiplexers again.
  (* keep *) logic [30:0] value_selects;
  (* keep *) logic [30:0] search_selects;
  (* keep *) logic [30:0] found_selects;
  (* keep *) logic [30:0] trained_selects;

  assign value_selects   = thermometer(coarse_value);
  assign search_selects  = thermometer(search_coarse);
  assign found_selects   = thermometer(dl_coarse_found);
  assign trained_selects = thermometer(coarse_trained);
  assign selects_next    = (coarse_override && !line_held) ? value_selects :
                           dl_busy ? search_selects : line_handoff ? found_selects : trained_selects;
  assign fine_next    = (fine_override && !line_held) ? fine_value : fine_line;
  assign half_next    = !dl_busy && (line_handoff ? trim_live && trim_half : !fine_override && half_trained);

  always_comb begin : preset_slices
    for (int k = 0; k < 4; k++) ps_next[k] = preset > 3'(k);
  end

  // REGISTERS
  bobsled_regs u_regs (
    .clk_i            (word_clk_i),
    .rst_ni           (word_rst_n),
    .reg_addr_i       (reg_addr_i),
    .reg_wdata_i      (reg_wdata_i),
    .reg_we_i         (reg_we_i),
    .reg_rdata_o      (reg_rdata_o),
    .train_toggle_o   (train_toggle_word),
    .idle_o           (idle_request_word),
    .recal_en_o       (recal_enable_word),
    .source_o         (source),
    .preset_o         (preset),
    .recal_interval_o (recal_interval),
    .timeout_o        (timeout_setting),
    .trim_timeout_o   (trim_timeout),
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
    .idle_i           (driver_idle),
    .busy_i           (zq_busy || dl_busy || trim_busy),
    .state_i          (state),
    .recal_aborted_i  (recal_aborted),
    .code_pending_i   (code_pending),
    .line_step_i      (dl_step),
    .line_redo_i      (dl_redo),
    .redo_in_use_i    (redo_used),
    .zq_step_i        (zq_step),
    .trim_search_i    (trim_search),
    .trim_stuck_i     (stuck_trained),
    .trim_range_i     (range_trained),
    .tpu_used_i       (tpu_o),
    .tpd_used_i       (tpd_o),
    .coarse_used_i    (coarse_used),
    .fine_used_i      (dl_fine_o),
    .half_used_i      (dl_half_o),
    .tpu_trained_i    (tpu_trained),
    .tpd_trained_i    (tpd_trained),
    .coarse_trained_i (coarse_trained),
    .fine_trained_i   (fine_trained),
    .nc_i             (nc_used),
    .nr2_i            (nr2_used),
    .nf2_i            (nf2_used),
    .half_i           (half_used),
    .trim_i           (trim_trained)
  );

  // The detector reads the final stage in training. Its ck1g input is kept for tracking in data.
  assign dcd_sel_o = 1'b0;

  // DRIVER IDLE
  // sent[1] flags a data byte on main_o now, sent[k] the byte k - 1 cycles back and sent[0] the
  // byte launched at the next edge. The driver idles at cycle m only when the bytes on main_o at
  // m - IDLE_DELAY and m - IDLE_DELAY - 1 were both idle, so a latency with a fraction of a cycle
  // still sees whole idle bytes. The history runs one stage past the port flop, so the logic
  // reads the driver's idle from it (driver_idle) and the port flop drives the pin alone. The
  // flop holds the inverse of idle_o, so that it clears at reset like the rest.
  logic [IDLE_DELAY + 2:1] sent_history;  // data flags of the bytes already launched
  logic                    driver_active; // inverse of idle_o

  assign sent        = {sent_history, send};
  assign driver_idle = !(sent[IDLE_DELAY + 1] || sent[IDLE_DELAY + 2]);
  assign idle_o      = !driver_active;

  always_ff @(posedge ck250_i or negedge rst_n) begin : idle_history
    if (!rst_n) begin
      sent_history <= '0;
      history_busy <= 1'b0;
    end else begin
      sent_history <= sent[IDLE_DELAY + 1:0];
      history_busy <= |sent[IDLE_DELAY + 1:0];
    end
  end

  // OUTPUT FLOPS
  // dl_sw_o and pd_swap_o move only on a rising edge of ck250, which is a fixed phase of ck, and
  // only at the start of a settle window. That edge follows a falling edge of ck by the divider
  // delay, so the line block must pass sw through a latch that is open while ck is low to keep
  // the change off the set path's edge.
  always_ff @(posedge ck250_i or negedge rst_n) begin : outputs
    if (!rst_n) begin
      ready_o       <= 1'b0;
      driver_active <= 1'b0;
      err_o         <= 4'd0;
      tpu_flop      <= 4'd0;
      tpd_flop      <= 4'd0;
      ps_o          <= 4'd0;
      dl_coarse_o   <= 31'd0;
      coarse_used   <= COARSE_CODE_RESET;
      dl_fine_o     <= FINE_CODE_RESET;
      dl_half_o     <= TRIM_HALF_RESET;
      dl_sw_o       <= 1'b0;
      pd_swap_o     <= 1'b0;
      pd_en_o       <= 1'b0;
      dcd_en_o      <= 1'b0;
      dcd_swap_o    <= 1'b0;
      sources_q     <= '0;
      code_differs  <= 5'd0;
      code_pending  <= 1'b0;
    end else begin
      ready_o       <= in_ready;
      driver_active <= sent[IDLE_DELAY] || sent[IDLE_DELAY + 1];
      err_o         <= err;
      dl_sw_o       <= dl_busy && search_sw;
      pd_swap_o     <= dl_busy && search_swap;
      pd_en_o       <= dl_busy;
      dcd_en_o      <= trim_en;
      dcd_swap_o    <= trim_swap;
      sources_q     <= {tpu_next, tpd_next, ps_next, coarse_next, fine_next, half_next};
      code_differs  <= {sources_q[24:21] != tpu_o, sources_q[20:17] != tpd_o, sources_q[16:13] != ps_o,
                        sources_q[12:8] != coarse_used, sources_q[7:0] != {dl_fine_o, dl_half_o}};
      code_pending  <= !codes_free && (|code_differs);
      if (codes_free) begin
        tpu_flop    <= tpu_next ^ TPU_CODE_RESET;
        tpd_flop    <= tpd_next ^ TPD_CODE_RESET;
        ps_o        <= ps_next;
        coarse_used <= coarse_next;
        dl_fine_o   <= fine_next;
        dl_half_o   <= half_next;
        dl_coarse_o <= selects_next;
      end
    end
  end

endmodule

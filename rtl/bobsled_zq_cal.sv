// Impedance search of the pull-up on replica A and then the pull-down on replica B.
module bobsled_zq_cal (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       abort_i,
  input  logic       cmp_i,        // comparator decision, asynchronous
  output logic       busy_o,
  output logic [1:0] step_o,       // 0 none, 1 pull-up on replica A, 2 pull-down on replica B
  output logic       done_o,       // one cycle, with error_o and the codes
  output logic       error_o,
  output logic [3:0] pu_code_o,
  output logic [3:0] pd_code_o,
  output logic       zq_en_o,      // replicas, half-step legs and ladder on
  output logic       zq_sel_o,     // 0 replica A, 1 replica B
  output logic [3:0] zq_pu_o,
  output logic [3:0] zq_pd_o
);

  // COMPARATOR DECISION
  // 1 when the compared node is above the VDD/3 tap. Replica A rises with the pull-up code and
  // replica B falls with the pull-down code, so a weak leg reads 0 on A and 1 on B.
  logic decision;  // synchronised comparator output

  bobsled_sync u_cmp_sync (
    .clk_i (clk_i),
    .rst_ni(rst_ni),
    .d_i   (cmp_i),
    .q_o   (decision)
  );

  typedef enum logic [2:0] {
    S_IDLE,
    S_PU_SEARCH,
    S_PU_HIGH,
    S_PU_LOW,
    S_PD_SEARCH,
    S_PD_HIGH,
    S_PD_LOW
  } state_t;

  state_t     state;       // test now on the replica
  logic [2:0] phase;       // eight ck250 cycles per decision
  logic       first;       // first window, no decision to read yet
  logic [1:0] bit_index;   // search bit under test
  logic [3:0] code;        // search result so far
  logic [3:0] pu_found;    // pull-up result, reused by replica B

  // DECISION WINDOW
  // The comparator runs free on word_clk / 2 in the zcal assembly, so its edges fall at any phase of
  // the window. The decision read at phase 2 entered the synchroniser at phase 0, 24 ns after the code
  // moved. It comes from the last comparator edge that resolved before then, which is at least 7 ns
  // after the code moved, because the comparator fires every 16 ns and decides within 1 ns.
  logic       act;         // read the decision and move the replica code, registered at phase 1
  logic       pull_down;   // replica B is under test
  logic       too_weak;    // replica under test is weaker than the target
  logic [3:0] found;       // search result after this decision

  // Both outcomes of a decision, and the step that takes it, are registered from the state,
  // code and bit under test, which stand still through the window, so the decision only
  // selects between flops.
  logic [3:0] found_weak;   // code with the bit under test set
  logic [3:0] trial_weak;   // next trial after a weak read
  logic [3:0] trial_strong; // next trial after a strong read
  logic [3:0] code_below;   // code - 1
  logic       code_zero;    // code is 0
  logic       at_search;    // a binary search step
  logic       at_high;      // neighbour check at the found code
  logic       at_low;       // neighbour check one code below
  logic       at_pull_up;   // replica A is under test
  logic       last_bit;     // the search tests its last bit
  logic [3:0] pu_if_weak;   // replica codes after a weak or a strong read
  logic [3:0] pu_if_strong;
  logic [3:0] pd_if_weak;
  logic [3:0] pd_if_strong;

  // Replica code after a read, for replica A (pull_up) or B. Trial t is tested at code t - 1 with
  // the half-step leg in, so the search ends on the nearest code.
  function automatic logic [3:0] replica_next(input logic pull_up, input logic read_weak, input logic [3:0] current);
    replica_next = current;
    if (at_search && at_pull_up == pull_up) begin
      if (!last_bit) replica_next = read_weak ? trial_weak : trial_strong;
      else           replica_next = read_weak ? found_weak : code;
    end else if (at_high && at_pull_up == pull_up && !read_weak && !code_zero) begin
      replica_next = code_below;
    end else if (at_low && at_pull_up && read_weak) begin
      replica_next = pull_up ? code : 4'd7;
    end
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin : outcomes
    if (!rst_ni) begin
      found_weak   <= 4'd0;
      trial_weak   <= 4'd0;
      trial_strong <= 4'd0;
      code_below   <= 4'd0;
      code_zero    <= 1'b0;
      at_search    <= 1'b0;
      at_high      <= 1'b0;
      at_low       <= 1'b0;
      at_pull_up   <= 1'b0;
      last_bit     <= 1'b0;
      pu_if_weak   <= 4'd0;
      pu_if_strong <= 4'd0;
      pd_if_weak   <= 4'd0;
      pd_if_strong <= 4'd0;
    end else begin
      found_weak   <= code | (4'd1 << bit_index);
      trial_weak   <= (code | (4'd1 << bit_index) | (4'd1 << (bit_index - 2'd1))) - 4'd1;
      trial_strong <= (code | (4'd1 << (bit_index - 2'd1))) - 4'd1;
      code_below   <= code - 4'd1;
      code_zero    <= code == 4'd0;
      at_search    <= state == S_PU_SEARCH || state == S_PD_SEARCH;
      at_high      <= state == S_PU_HIGH || state == S_PD_HIGH;
      at_low       <= state == S_PU_LOW || state == S_PD_LOW;
      at_pull_up   <= state == S_PU_SEARCH || state == S_PU_HIGH || state == S_PU_LOW;
      last_bit     <= bit_index == 2'd0;
      pu_if_weak   <= replica_next(1'b1, 1'b1, zq_pu_o);
      pu_if_strong <= replica_next(1'b1, 1'b0, zq_pu_o);
      pd_if_weak   <= replica_next(1'b0, 1'b1, zq_pd_o);
      pd_if_strong <= replica_next(1'b0, 1'b0, zq_pd_o);
    end
  end

  assign pull_down  = (state == S_PD_SEARCH) || (state == S_PD_HIGH) || (state == S_PD_LOW);
  assign too_weak   = at_pull_up ? ~decision : decision;
  assign found      = too_weak ? found_weak : code;
  assign step_o     = state == S_IDLE ? 2'd0 : pull_down ? 2'd2 : 2'd1;

  task automatic fail();
    state   <= S_IDLE;
    busy_o  <= 1'b0;
    done_o  <= 1'b1;
    error_o <= 1'b1;
    zq_en_o <= 1'b0;
  endtask

  always_ff @(posedge clk_i or negedge rst_ni) begin : search
    if (!rst_ni) begin
      state     <= S_IDLE;
      phase     <= 3'd0;
      first     <= 1'b0;
      bit_index <= 2'd0;
      code      <= 4'd0;
      pu_found  <= 4'd0;
      busy_o    <= 1'b0;
      done_o    <= 1'b0;
      error_o   <= 1'b0;
      pu_code_o <= 4'd0;
      pd_code_o <= 4'd0;
      zq_en_o   <= 1'b0;
      zq_sel_o  <= 1'b0;
      zq_pu_o   <= 4'd0;
      zq_pd_o   <= 4'd0;
      act       <= 1'b0;
    end else begin
      done_o <= 1'b0;
      act    <= (state != S_IDLE) && (phase == 3'd1) && !abort_i && !start_i;

      if (state != S_IDLE) begin
        phase <= phase + 3'd1;

        if (act && first) begin
          first <= 1'b0;
        end else if (act) begin
          zq_pu_o <= too_weak ? pu_if_weak : pu_if_strong;
          zq_pd_o <= too_weak ? pd_if_weak : pd_if_strong;

          if (at_search) begin
            code <= found;
            if (!last_bit)       bit_index <= bit_index - 2'd1;
            else if (at_pull_up) state     <= S_PU_HIGH;
            else                 state     <= S_PD_HIGH;
          end

          // Neighbour check: code k plus half a step must read strong and k - 1 plus half a
          // step weak. Code 0 has no test point below it, so it always fails.
          if (at_high) begin
            if (too_weak || code_zero) begin
              fail();
            end else if (at_pull_up) begin
              state <= S_PU_LOW;
            end else begin
              state <= S_PD_LOW;
            end
          end

          if (at_low && at_pull_up) begin
            if (!too_weak) begin
              fail();
            end else begin
              state     <= S_PD_SEARCH;
              pu_found  <= code;
              bit_index <= 2'd3;
              code      <= 4'd0;
              zq_sel_o  <= 1'b1;
            end
          end

          if (at_low && !at_pull_up) begin
            state   <= S_IDLE;
            busy_o  <= 1'b0;
            done_o  <= 1'b1;
            zq_en_o <= 1'b0;
            if (!too_weak) begin
              error_o <= 1'b1;
            end else begin
              pu_code_o <= pu_found;
              pd_code_o <= code;
            end
          end
        end
      end else begin
        phase <= 3'd0;
      end

      // ABORT AND START
      // These override the search step above, which keeps them off its decisions.
      if (abort_i) begin
        state   <= S_IDLE;
        phase   <= 3'd0;
        busy_o  <= 1'b0;
        done_o  <= 1'b0;
        zq_en_o <= 1'b0;
      end else if (start_i) begin
        state     <= S_PU_SEARCH;
        phase     <= 3'd0;
        first     <= 1'b1;
        bit_index <= 2'd3;
        code      <= 4'd0;
        busy_o    <= 1'b1;
        error_o   <= 1'b0;
        zq_en_o   <= 1'b1;
        zq_sel_o  <= 1'b0;
        zq_pu_o   <= 4'd7;   // trial 8
        zq_pd_o   <= 4'd0;
      end
    end
  end

endmodule

// Impedance search of the pull-up on replica A and then the pull-down on replica B.
module bobsled_zq_cal (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       abort_i,
  input  logic       cmp_i,        // comparator decision, asynchronous
  output logic       busy_o,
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
  logic       act;         // read the decision and move the replica code
  logic       pull_down;   // replica B is under test
  logic       too_weak;    // replica under test is weaker than the target
  logic [3:0] found;       // search result after this decision
  logic [3:0] next_trial;  // replica code of the next search step

  assign act        = (state != S_IDLE) && (phase == 3'd2);
  assign pull_down  = (state == S_PD_SEARCH) || (state == S_PD_HIGH) || (state == S_PD_LOW);
  assign too_weak   = pull_down ? decision : ~decision;
  assign found      = too_weak ? (code | (4'd1 << bit_index)) : code;
  assign next_trial = (found | (4'd1 << (bit_index - 2'd1))) - 4'd1;

  always_ff @(posedge clk_i or negedge rst_ni) begin : search
    if (!rst_ni) begin
      state     <= S_IDLE;
      phase     <= 3'd0;
      first     <= 1'b0;
      bit_index <= 2'd3;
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
    end else begin
      done_o <= 1'b0;

      if (abort_i) begin
        state   <= S_IDLE;
        phase   <= 3'd0;
        busy_o  <= 1'b0;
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
      end else if (state != S_IDLE) begin
        phase <= phase + 3'd1;

        if (act && first) begin
          first <= 1'b0;
        end else if (act) begin
          case (state)
            // Trial t is tested at code t - 1 with the half-step leg in, so the search ends on
            // the nearest code.
            S_PU_SEARCH, S_PD_SEARCH: begin
              code <= found;
              if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
                if (state == S_PU_SEARCH) zq_pu_o <= next_trial;
                else                      zq_pd_o <= next_trial;
              end else begin
                if (state == S_PU_SEARCH) begin
                  state   <= S_PU_HIGH;
                  zq_pu_o <= found;
                end else begin
                  state   <= S_PD_HIGH;
                  zq_pd_o <= found;
                end
              end
            end

            // Neighbour check: code k plus half a step must read strong and k - 1 plus half a
            // step weak. Code 0 has no test point below it, so it always fails.
            S_PU_HIGH, S_PD_HIGH: begin
              if (too_weak || code == 4'd0) begin
                state   <= S_IDLE;
                busy_o  <= 1'b0;
                done_o  <= 1'b1;
                error_o <= 1'b1;
                zq_en_o <= 1'b0;
              end else begin
                if (state == S_PU_HIGH) begin
                  state   <= S_PU_LOW;
                  zq_pu_o <= code - 4'd1;
                end else begin
                  state   <= S_PD_LOW;
                  zq_pd_o <= code - 4'd1;
                end
              end
            end

            S_PU_LOW: begin
              if (!too_weak) begin
                state   <= S_IDLE;
                busy_o  <= 1'b0;
                done_o  <= 1'b1;
                error_o <= 1'b1;
                zq_en_o <= 1'b0;
              end else begin
                state     <= S_PD_SEARCH;
                pu_found  <= code;
                bit_index <= 2'd3;
                code      <= 4'd0;
                zq_sel_o  <= 1'b1;
                zq_pu_o   <= code;
                zq_pd_o   <= 4'd7;
              end
            end

            S_PD_LOW: begin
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

            default: state <= S_IDLE;
          endcase
        end
      end else begin
        phase <= 3'd0;
      end
    end
  end

endmodule

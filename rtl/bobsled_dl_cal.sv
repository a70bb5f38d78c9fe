// Delay-line calibration: coarse walk, rest and fine searches in both PD positions, half-period load.
module bobsled_dl_cal #(
  parameter int SETTLE_CYCLES = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        abort_i,
  input  logic        pd_i,          // PD output, asynchronous
  output logic        busy_o,
  output logic        done_o,        // one cycle, with span_error_o and the results
  output logic        finishing_o,   // the search reports its load at the next edge
  output logic        span_error_o,
  output logic [4:0]  coarse_o,
  output logic [6:0]  fine_o,
  output logic [4:0]  nc_o,          // Nc of the walk, one lower after a boundary redo
  output logic [7:0]  nr2_o,         // Nr in half steps
  output logic [7:0]  nf2_o,         // Nf in half steps
  output logic [10:0] half_o,        // H in fine steps
  output logic        redo_o,        // the rest searches were redone one coarse code lower
  output logic [2:0]  step_o,        // 0 none, 1 walk, 2 to 5 searches, 6 load arithmetic
  output logic [4:0]  line_coarse_o, // line code while searching
  output logic [6:0]  line_fine_o,
  output logic        line_sw_o,
  output logic        line_swap_o
);

  localparam int COARSE_LAST = 31;
  localparam int MIN_NC = 4;

  logic pd_sync;  // synchronised PD output

  bobsled_sync u_pd_sync (
    .clk_i (clk_i),
    .rst_ni(rst_ni),
    .d_i   (pd_i),
    .q_o   (pd_sync)
  );

  typedef enum logic [3:0] {
    S_IDLE     = 4'd0,
    S_SETTLE   = 4'd1,
    S_SAMPLE   = 4'd2,
    S_DECIDE   = 4'd3,
    S_SUMS     = 4'd4,
    S_START    = 4'd5,
    S_MULTIPLY = 4'd6,
    S_HALF     = 4'd7,
    S_DIVIDE   = 4'd8,
    S_FINE     = 4'd9
  } state_t;

  typedef enum logic [2:0] {
    M_NONE         = 3'd0,
    M_WALK         = 3'd1,
    M_REST_NORMAL  = 3'd2,
    M_REST_SWAPPED = 3'd3,
    M_FINE_NORMAL  = 3'd4,
    M_FINE_SWAPPED = 3'd5
  } mode_t;

  state_t      state;
  mode_t       mode;
  logic [2:0]  settle_count;
  logic [2:0]  sample_count;
  logic [3:0]  ones;             // PD samples read 1 so far
  logic        majority;         // registered majority of eight
  logic        tied;             // registered tie of four
  logic        seen_zero;        // walk has read a 0
  logic        in_run;           // walk is inside a run of 1s that follows a 0
  logic [4:0]  last_one;         // last code of that run
  logic        take_walk;        // nc_o takes last_one
  logic        take_redo;        // nc_o takes nc_down
  logic [2:0]  bit_index;
  logic [6:0]  sar_code;
  logic [6:0]  rest_normal;
  logic [6:0]  rest_swapped;
  logic [6:0]  fine_normal;
  logic [6:0]  fine_swapped;
  logic [1:0]  phase;            // cycle of a three-cycle add
  logic [12:0] product;          // Nc*Nf2 + Nr2 + 2 = 4H + 0..3
  logic [12:0] addend;           // Nf2 shifted to the bit of Nc under test
  logic [4:0]  multiplier;       // bits of Nc not yet used
  logic [4:0]  coarse_start;     // floor(Nc/2) - 1, never above the coarse code
  logic [14:0] offset;           // 3*Nf2 + 4*coarse_start*Nf2
  logic [14:0] offset_addend;    // 4*Nf2 shifted to the bit of coarse_start under test
  logic [3:0]  offset_bits;      // bits of coarse_start not yet used
  logic        multiply_left;    // multiplier or offset_bits not yet zero, a cycle late
  logic        coarse_full;      // coarse_o is 31, a cycle late
  logic [9:0]  nf2_plus_four;    // 3*Nf2 + 4
  logic [14:0] remainder;        // 8H - 3*Nf2 - 4*coarse*Nf2

  // MAJORITY OF EIGHT
  // The eighth sample is counted into flops, and the next cycle acts on them, to keep the PD
  // synchroniser off the search arithmetic. A tie of four reads again without a new settle, so a
  // PD dithering on its edge holds the step until the sequencer's time-out.
  logic [3:0] total;  // ones including this sample

  assign total = ones + {3'd0, pd_sync};

  // DECISION INPUTS
  // Everything the decision cycle needs besides the majority is registered from values that
  // have been still since the settle began.
  logic [4:0] coarse_up;         // line_coarse_o + 1
  logic [4:0] nc_down;           // nc_o - 1
  logic       last_coarse;       // line_coarse_o is the last code
  logic       walk_short;        // last_one is below MIN_NC
  logic       normal_lowest;     // rest_normal is 0
  logic       code_zero;         // sar_code is 0
  logic [6:0] code_if_one;       // sar_code with the bit under test set
  logic [6:0] trial_if_one;      // next trial code after a 1
  logic [6:0] trial_if_zero;     // next trial code after a 0
  logic       walking;           // the coarse walk is under way
  logic       last_bit;          // the search tests its last bit
  logic       swapped;           // the PD inputs are swapped in this search
  logic [3:0] ending;            // last bit of rest normal, rest swapped, fine normal, fine swapped

  always_ff @(posedge clk_i or negedge rst_ni) begin : decision_inputs
    if (!rst_ni) begin
      coarse_up     <= 5'd0;
      nc_down       <= 5'd0;
      last_coarse   <= 1'b0;
      walk_short    <= 1'b0;
      normal_lowest <= 1'b0;
      code_zero     <= 1'b0;
      code_if_one   <= 7'd0;
      trial_if_one  <= 7'd0;
      trial_if_zero <= 7'd0;
      multiply_left <= 1'b0;
      coarse_full   <= 1'b0;
      walking       <= 1'b0;
      last_bit      <= 1'b0;
      swapped       <= 1'b0;
      ending        <= 4'd0;
    end else begin
      coarse_up     <= line_coarse_o + 5'd1;
      nc_down       <= nc_o - 5'd1;
      last_coarse   <= line_coarse_o == 5'(COARSE_LAST);
      walk_short    <= last_one < 5'(MIN_NC);
      normal_lowest <= rest_normal == 7'd0;
      code_zero     <= sar_code == 7'd0;
      code_if_one   <= sar_code | (7'd1 << bit_index);
      trial_if_one  <= sar_code | (7'd1 << bit_index) | (7'd1 << (bit_index - 3'd1));
      trial_if_zero <= sar_code | (7'd1 << (bit_index - 3'd1));
      multiply_left <= multiplier != 5'd0 || offset_bits != 4'd0;
      coarse_full   <= coarse_o == 5'd31;
      walking       <= mode == M_WALK;
      last_bit      <= bit_index == 3'd0;
      swapped       <= mode == M_REST_SWAPPED || mode == M_FINE_SWAPPED;
      ending        <= {mode == M_FINE_SWAPPED, mode == M_FINE_NORMAL, mode == M_REST_SWAPPED,
                        mode == M_REST_NORMAL} & {4{bit_index == 3'd0}};
    end
  end

  // SEARCH STEP
  logic       sar_one;   // read as the search uses it, swapped position inverted
  logic [6:0] sar_next;  // search code after this read
  logic       lowest;    // a rest search ended at its lowest code

  assign sar_one  = swapped ? ~majority : majority;
  assign sar_next = sar_one ? code_if_one : sar_code;
  assign lowest   = normal_lowest || (code_zero && !sar_one);

  // Coarse code after the decision, for a read of 1 and of 0, registered from the step under test
  logic [4:0] coarse_if_one;
  logic [4:0] coarse_if_zero;
  logic [4:0] coarse_decided;

  function automatic logic [4:0] coarse_after(input logic read_one);
    coarse_after = 5'd0;
    if (walking)                     coarse_after = (!read_one && in_run) ? last_one : coarse_up;
    else if (!last_bit || ending[3]) coarse_after = line_coarse_o;
    else if (ending[0])              coarse_after = nc_o;
    else if (ending[1] && !redo_o && (normal_lowest || (code_zero && !read_one)))
      coarse_after = nc_down;  // boundary redo
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin : coarse_outcomes
    if (!rst_ni) begin
      coarse_if_one  <= 5'd0;
      coarse_if_zero <= 5'd0;
    end else begin
      coarse_if_one  <= coarse_after(1'b1);
      coarse_if_zero <= coarse_after(1'b0);
    end
  end

  assign coarse_decided = sar_one ? coarse_if_one : coarse_if_zero;

  // LOAD ARITHMETIC
  // H = floor((Nc*Nf + Nr)/2 + 1/2) = floor((Nc*Nf2 + Nr2 + 2)/4)
  // coarse = floor((H - 3Nf/4)/Nf) = floor((8H - 3*Nf2) / (4*Nf2)), found by subtracting 4*Nf2 from
  // R = 8H - 3*Nf2 - 4*c0*Nf2 with c0 = floor(Nc/2) - 1, which is never above it since
  // 8H - 3*Nf2 >= (2*Nc - 3)*Nf2
  // fine = floor((2H - coarse*Nf2 + 1)/2) = floor((R + 3*Nf2 + 4)/8), since 2H - coarse*Nf2 = (R + 3*Nf2)/4,
  // which puts fine in [3Nf/4, 7Nf/4) and leaves the trim room either way
  // The wide sums take three cycles each (bobsled_split_adder) and the narrow ones one.
  logic [7:0]  rest_sum;         // Nr2 = rest normal + rest swapped + 1
  logic [7:0]  fine_sum;         // Nf2 = fine normal + fine swapped + 1
  logic [7:0]  rest_sum_q;       // the two sums a cycle late
  logic [7:0]  fine_sum_q;
  logic [8:0]  product_start;    // Nr2 + 2
  logic [9:0]  nf2_three;        // 3*Nf2, from nf2_o
  logic [9:0]  nf2_three_q;      // a cycle late
  logic [9:0]  nf2_three_four;   // 3*Nf2 + 4, from nf2_three_q
  logic [12:0] product_next;     // product + addend
  logic [14:0] offset_next;      // offset + offset_addend
  logic [14:0] first_remainder;  // 8H - offset
  logic        first_carry;      // clear when 8H is below offset
  logic [14:0] next_remainder;   // remainder less one coarse step
  logic        next_carry;       // clear when the step does not fit
  logic [14:0] fine_total;       // R + Nf2 + 4

  bobsled_adder #(.WIDTH(7)) u_rest_sum (
    .a_i(rest_normal), .b_i(rest_swapped), .carry_i(1'b1), .sum_o(rest_sum[6:0]), .carry_o(rest_sum[7])
  );

  bobsled_adder #(.WIDTH(7)) u_fine_sum (
    .a_i(fine_normal), .b_i(fine_swapped), .carry_i(1'b1), .sum_o(fine_sum[6:0]), .carry_o(fine_sum[7])
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin : sum_flops
    if (!rst_ni) begin
      rest_sum_q  <= 8'd0;
      fine_sum_q  <= 8'd0;
      nf2_three_q <= 10'd0;
    end else begin
      rest_sum_q  <= rest_sum;
      fine_sum_q  <= fine_sum;
      nf2_three_q <= nf2_three;
    end
  end

  bobsled_adder #(.WIDTH(8)) u_product_start (
    .a_i(nr2_o), .b_i(8'd2), .carry_i(1'b0), .sum_o(product_start[7:0]), .carry_o(product_start[8])
  );

  bobsled_adder #(.WIDTH(10)) u_nf2_three (
    .a_i({2'd0, nf2_o}), .b_i({1'b0, nf2_o, 1'b0}), .carry_i(1'b0), .sum_o(nf2_three), .carry_o()
  );

  bobsled_adder #(.WIDTH(10)) u_nf2_three_four (
    .a_i(nf2_three_q), .b_i(10'd4), .carry_i(1'b0), .sum_o(nf2_three_four), .carry_o()
  );

  bobsled_split_adder #(.WIDTH(13), .LOW(7)) u_product (
    .clk_i(clk_i), .rst_ni(rst_ni), .a_i(product), .b_i(addend), .carry_i(1'b0),
    .sum_o(product_next), .carry_o()
  );

  bobsled_split_adder #(.WIDTH(15), .LOW(8)) u_offset (
    .clk_i(clk_i), .rst_ni(rst_ni), .a_i(offset), .b_i(offset_addend), .carry_i(1'b0),
    .sum_o(offset_next), .carry_o()
  );

  bobsled_split_adder #(.WIDTH(15), .LOW(8)) u_first_remainder (
    .clk_i(clk_i), .rst_ni(rst_ni), .a_i({1'b0, product[12:2], 3'd0}), .b_i(~offset), .carry_i(1'b1),
    .sum_o(first_remainder), .carry_o(first_carry)
  );

  bobsled_split_adder #(.WIDTH(15), .LOW(8)) u_next_remainder (
    .clk_i(clk_i), .rst_ni(rst_ni), .a_i(remainder), .b_i(~{5'd0, nf2_o, 2'd0}), .carry_i(1'b1),
    .sum_o(next_remainder), .carry_o(next_carry)
  );

  bobsled_split_adder #(.WIDTH(15), .LOW(8)) u_fine_total (
    .clk_i(clk_i), .rst_ni(rst_ni), .a_i(remainder), .b_i({5'd0, nf2_plus_four}), .carry_i(1'b0),
    .sum_o(fine_total), .carry_o()
  );

  // LINE CONTROLS
  // Codes, mode and state change together at the start of a settle window, never while samples
  // are taken, and sw and the PD position follow from the mode.
  logic searching;  // a search step holds the line

  assign searching   = (state == S_SETTLE || state == S_SAMPLE || state == S_DECIDE);
  assign line_sw_o   = searching && (mode == M_FINE_NORMAL || mode == M_FINE_SWAPPED);
  assign line_swap_o = searching && (mode == M_REST_SWAPPED || mode == M_FINE_SWAPPED);
  assign step_o      = searching ? mode : (state == S_IDLE ? 3'd0 : 3'd6);
  assign finishing_o = state == S_FINE && phase == 2'd2 && fine_total[14:10] == 5'd0;

  task automatic apply(input logic [4:0] coarse, input logic [6:0] fine);
    line_coarse_o <= coarse;
    line_fine_o   <= fine;
    settle_count  <= 3'(SETTLE_CYCLES);
    state         <= S_SETTLE;
  endtask

  task automatic finish(input logic failed);
    state        <= S_IDLE;
    busy_o       <= 1'b0;
    done_o       <= 1'b1;
    span_error_o <= failed;
  endtask

  task automatic search(input mode_t next, input logic [4:0] coarse);
    mode      <= next;
    bit_index <= 3'd6;
    sar_code  <= 7'd0;
    apply(coarse, 7'd64);
  endtask

  always_ff @(posedge clk_i or negedge rst_ni) begin : search_steps
    if (!rst_ni) begin
      state         <= S_IDLE;
      mode          <= M_NONE;
      settle_count  <= 3'd0;
      sample_count  <= 3'd0;
      ones          <= 4'd0;
      majority      <= 1'b0;
      tied          <= 1'b0;
      seen_zero     <= 1'b0;
      in_run        <= 1'b0;
      last_one      <= 5'd0;
      take_walk     <= 1'b0;
      take_redo     <= 1'b0;
      bit_index     <= 3'd0;
      sar_code      <= 7'd0;
      rest_normal   <= 7'd0;
      rest_swapped  <= 7'd0;
      fine_normal   <= 7'd0;
      fine_swapped  <= 7'd0;
      phase         <= 2'd0;
      product       <= 13'd0;
      addend        <= 13'd0;
      multiplier    <= 5'd0;
      coarse_start  <= 5'd0;
      offset        <= 15'd0;
      offset_addend <= 15'd0;
      offset_bits   <= 4'd0;
      nf2_plus_four <= 10'd0;
      remainder     <= 15'd0;
      busy_o        <= 1'b0;
      done_o        <= 1'b0;
      span_error_o  <= 1'b0;
      coarse_o      <= 5'd0;
      fine_o        <= 7'd0;
      nc_o          <= 5'd0;
      nr2_o         <= 8'd0;
      nf2_o         <= 8'd0;
      half_o        <= 11'd0;
      redo_o        <= 1'b0;
      line_coarse_o <= 5'd0;
      line_fine_o   <= 7'd0;
    end else begin
      done_o <= 1'b0;

      // Nc is taken a cycle after the decision that finds it, because the next use is a whole
      // search later.
      take_walk <= 1'b0;
      take_redo <= 1'b0;
      if (take_walk) nc_o <= last_one;
      if (take_redo) nc_o <= nc_down;

      case (state)
        S_SETTLE: begin
          if (settle_count == 3'd0) begin
            state        <= S_SAMPLE;
            sample_count <= 3'd0;
            ones         <= 4'd0;
          end else begin
            settle_count <= settle_count - 3'd1;
          end
        end

        S_SAMPLE: begin
          sample_count <= sample_count + 3'd1;
          ones         <= total;
          if (sample_count == 3'd7) begin
            majority <= total > 4'd4;
            tied     <= total == 4'd4;
            state    <= S_DECIDE;
          end
        end

        S_DECIDE: begin
          if (tied) begin
            state        <= S_SAMPLE;
            sample_count <= 3'd0;
            ones         <= 4'd0;

          // COARSE WALK
          end else if (walking) begin
            if (majority) begin
              if (seen_zero) begin
                in_run   <= 1'b1;
                last_one <= line_coarse_o;
              end
            end else if (in_run) begin
              take_walk <= 1'b1;
            end else begin
              seen_zero <= 1'b1;
            end

            if (!majority && in_run) begin
              if (walk_short) finish(1'b1);
              else            search(M_REST_NORMAL, coarse_decided);
            end else if (last_coarse) begin
              finish(1'b1);
            end else begin
              apply(coarse_decided, 7'd0);
            end

          // BINARY SEARCHES
          end else if (!last_bit) begin
            bit_index <= bit_index - 3'd1;
            sar_code  <= sar_next;
            apply(coarse_decided, sar_one ? trial_if_one : trial_if_zero);
          end else if (ending[0]) begin
            rest_normal <= sar_next;
            search(M_REST_SWAPPED, coarse_decided);

          // Boundary rule: when either rest search ends at its lowest code, the PD offset has
          // pushed that position's transition below coarse Nc, so both searches are redone once
          // at Nc - 1 and Nc - 1 is kept.
          end else if (ending[1]) begin
            rest_swapped <= sar_next;
            if (lowest && !redo_o) begin
              redo_o    <= 1'b1;
              take_redo <= 1'b1;
              search(M_REST_NORMAL, coarse_decided);
            end else begin
              search(M_FINE_NORMAL, coarse_decided);
            end
          end else if (ending[2]) begin
            fine_normal <= sar_next;
            search(M_FINE_SWAPPED, coarse_decided);
          end else begin
            fine_swapped <= sar_next;
            phase        <= 2'd0;
            state        <= S_SUMS;
          end
        end

        // LOAD ARITHMETIC
        // Each wide sum and its carry come from flops in the third cycle of their state. 3*Nf2 and
        // 3*Nf2 + 4 are registered in the last two cycles of S_SUMS. The load takes 29 to 32 cycles
        // at the corners' figures and at most 112.
        S_SUMS: begin
          phase <= phase + 2'd1;
          if (phase == 2'd1) begin
            nr2_o        <= rest_sum_q;
            nf2_o        <= fine_sum_q;
            coarse_start <= {1'b0, nc_o[4:1]} - 5'd1;
          end
          if (phase == 2'd3) state <= S_START;
        end

        S_START: begin
          product       <= {4'd0, product_start};
          addend        <= {5'd0, nf2_o};
          multiplier    <= nc_o;
          offset        <= {5'd0, nf2_three_q};
          offset_addend <= {5'd0, nf2_o, 2'd0};
          offset_bits   <= coarse_start[3:0];
          nf2_plus_four <= nf2_three_four;
          phase         <= 2'd0;
          state         <= S_MULTIPLY;
        end

        S_MULTIPLY: begin
          phase <= phase + 2'd1;
          if (phase == 2'd1 && !multiply_left) begin
            phase <= 2'd0;
            state <= S_HALF;
          end else if (phase == 2'd2) begin
            phase <= 2'd0;
            if (multiplier[0])  product <= product_next;
            if (offset_bits[0]) offset  <= offset_next;
            addend        <= addend << 1;
            offset_addend <= offset_addend << 1;
            multiplier    <= multiplier >> 1;
            offset_bits   <= offset_bits >> 1;
          end
        end

        S_HALF: begin
          phase <= phase + 2'd1;
          if (phase == 2'd2) begin
            phase     <= 2'd0;
            half_o    <= product[12:2];
            remainder <= first_remainder;
            coarse_o  <= coarse_start;
            state     <= S_DIVIDE;
            if (!first_carry) finish(1'b1);
          end
        end

        S_DIVIDE: begin
          phase <= phase + 2'd1;
          if (phase == 2'd2) begin
            phase <= 2'd0;
            if (next_carry) begin
              remainder <= next_remainder;
              coarse_o  <= coarse_o + 5'd1;
              if (coarse_full) finish(1'b1);
            end else begin
              state <= S_FINE;
            end
          end
        end

        S_FINE: begin
          phase <= phase + 2'd1;
          if (phase == 2'd2) begin
            fine_o <= fine_total[9:3];
            finish(fine_total[14:10] != 5'd0);
          end
        end

        default: ;
      endcase

      // ABORT AND START
      // These override the step above, which keeps them off its decisions.
      if (abort_i) begin
        state  <= S_IDLE;
        busy_o <= 1'b0;
        done_o <= 1'b0;
      end else if (start_i) begin
        busy_o       <= 1'b1;
        span_error_o <= 1'b0;
        mode         <= M_WALK;
        seen_zero    <= 1'b0;
        in_run       <= 1'b0;
        redo_o       <= 1'b0;
        nc_o         <= 5'd0;
        nr2_o        <= 8'd0;
        nf2_o        <= 8'd0;
        half_o       <= 11'd0;
        apply(5'd1, 7'd0);
      end
    end
  end

endmodule

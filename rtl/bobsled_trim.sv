// Half-period trim: four searches of the live fine code against the duty detector, then their combine.
module bobsled_trim #(
  parameter int START_CYCLES  = 64,  // detector settle after its enable and after a pattern change
  parameter int SETTLE_CYCLES = 44   // detector settle after a code change
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       abort_i,
  input  logic [6:0] fine0_i,      // f0 of the half-period load, still while the trim runs
  input  logic       dcd_q_i,      // detector decision, asynchronous
  output logic       busy_o,
  output logic       ending_o,     // one cycle, the cycle before done_o
  output logic       done_o,       // one cycle, with the flags, trim_o and the final code
  output logic       stuck_o,
  output logic       range_o,
  output logic [7:0] trim_o,       // t, two's complement, 0 after either flag
  output logic [2:0] search_o,     // 0 none, 1 to 4 the search running
  output logic [6:0] fine_o,       // live fine code f0 + floor(t/2)
  output logic       half_o,       // live half unit, t mod 2
  output logic       live_o,       // fine_o and half_o hold this trim's code, until a cycle after done
  output logic       dcd_en_o,
  output logic       dcd_swap_o,
  output logic       pattern_o     // 0 sends 1010 (even bits 1), 1 sends 0101
);

  localparam int WAIT_BITS = $clog2((START_CYCLES > SETTLE_CYCLES ? START_CYCLES : SETTLE_CYCLES) + 4);

  logic q_sync;  // synchronised detector decision

  bobsled_sync u_q_sync (
    .clk_i (clk_i),
    .rst_ni(rst_ni),
    .d_i   (dcd_q_i),
    .q_o   (q_sync)
  );

  typedef enum logic [2:0] {
    S_IDLE    = 3'd0,
    S_SETTLE  = 3'd1,
    S_SAMPLE  = 3'd2,
    S_DECIDE  = 3'd3,
    S_PAIRS   = 3'd4,
    S_SUM     = 3'd5,
    S_COMBINE = 3'd6,
    S_APPLY   = 3'd7   // two cycles, counted by applied
  } state_t;

  state_t               state;
  logic [1:0]           search;        // search under way, 0 to 3
  logic [WAIT_BITS-1:0] wait_count;
  logic                 wait_zero;     // wait_count is 0, kept in its own flop to keep the adder off the branch
  logic [2:0]           sample_count;
  logic [3:0]           ones;          // samples read 1 so far
  logic                 majority;      // registered majority of eight
  logic                 tied;          // registered tie of four
  logic [2:0]           bit_index;
  logic [5:0]           code;          // u of the search, bits above bit_index decided
  logic [5:0]           trial;         // code with the bit under test set
  logic [7:0]           trial_t;       // t in use, trial - 32 or the result
  logic [3:0][5:0]      found;         // u_4 down to u_1
  logic [6:0]           first_pair;    // u_1 + u_2
  logic [6:0]           second_pair;   // u_3 + u_4
  logic [7:0]           sum;           // u_1 + u_2 + u_3 + u_4
  logic [3:0]           low;           // each search pinned at 0
  logic [3:0]           high;          // each search pinned at 63
  logic                 stuck_found;   // stuck, registered with sum
  logic                 range_found;   // pinned and not stuck, registered with sum
  logic                 applied;       // second cycle of S_APPLY
  logic                 busy_seen;     // busy_o a cycle late

  logic searching;  // a search holds the code

  assign searching  = busy_o && (state == S_SETTLE || state == S_SAMPLE || state == S_DECIDE);
  assign search_o   = searching ? {1'b0, search} + 3'd1 : 3'd0;
  assign dcd_swap_o = busy_o && search[0];
  assign pattern_o  = busy_o && search[1];

  // LIVE CODE
  // f = f0 + floor(t/2) and the half unit is t mod 2, with f clamped to 0..127 and the half unit
  // off where it would leave them. The sum is registered before the clamp, so a code reaches fine_o
  // two cycles after trial_t.
  logic [8:0] fine_next;  // f0 + floor(t/2), signed
  logic [8:0] fine_sum;   // fine_next a cycle late
  logic       half_sum;   // t mod 2 a cycle late

  bobsled_adder #(.WIDTH(9)) u_fine_sum (
    .a_i({2'b00, fine0_i}), .b_i({{2{trial_t[7]}}, trial_t[7:1]}), .carry_i(1'b0), .sum_o(fine_next), .carry_o()
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin : live_code
    if (!rst_ni) begin
      fine_sum <= 9'd0;
      half_sum <= 1'b0;
      fine_o   <= 7'd0;
      half_o   <= 1'b0;
    end else begin
      fine_sum <= fine_next;
      half_sum <= trial_t[0];
      if (fine_sum[8]) begin
        fine_o <= 7'd0;
        half_o <= 1'b0;
      end else if (fine_sum[7]) begin
        fine_o <= 7'd127;
        half_o <= 1'b0;
      end else begin
        fine_o <= fine_sum[6:0];
        half_o <= half_sum;
      end
    end
  end

  // MAJORITY OF EIGHT
  logic [3:0] total;  // ones including this sample
  logic       read;   // r = q ^ swap ^ pattern, 1 when the trim is too long

  assign total = ones + {3'd0, q_sync};
  assign read  = majority ^ search[0] ^ search[1];

  // COMBINE
  // t = floor((u_1 + u_2 + u_3 + u_4 - 124)/4), the mean of the four midpoints u_k - 31.5 to the
  // nearest half step, ties upward.
  logic [6:0] first_next, second_next;
  logic [7:0] sum_next;
  logic [8:0] centred;  // sum - 124, signed
  logic       stuck;
  logic       pinned;

  bobsled_adder #(.WIDTH(6)) u_first_pair (
    .a_i(found[0]), .b_i(found[1]), .carry_i(1'b0), .sum_o(first_next[5:0]), .carry_o(first_next[6])
  );

  bobsled_adder #(.WIDTH(6)) u_second_pair (
    .a_i(found[2]), .b_i(found[3]), .carry_i(1'b0), .sum_o(second_next[5:0]), .carry_o(second_next[6])
  );

  bobsled_adder #(.WIDTH(7)) u_sum (
    .a_i(first_pair), .b_i(second_pair), .carry_i(1'b0), .sum_o(sum_next[6:0]), .carry_o(sum_next[7])
  );

  bobsled_adder #(.WIDTH(9)) u_centred (
    .a_i({1'b0, sum}), .b_i(9'h184), .carry_i(1'b0), .sum_o(centred), .carry_o()
  );

  assign stuck   = (low[0] && high[1]) || (high[0] && low[1]) || (low[2] && high[3]) || (high[2] && low[3]);
  assign pinned  = |{low, high};

  // WAIT COUNT
  // The count is loaded with the settling plus three, so that exactly that many cycles pass between
  // the code reaching the outputs and the edge that takes the first sample into the synchroniser.
  logic [WAIT_BITS-1:0] wait_next;

  bobsled_adder #(.WIDTH(WAIT_BITS)) u_wait_count (
    .a_i(wait_count), .b_i('1), .carry_i(1'b0), .sum_o(wait_next), .carry_o()
  );

  task automatic apply(input logic [5:0] u, input int cycles);
    trial_t    <= {{3{~u[5]}}, u[4:0]};
    wait_count <= WAIT_BITS'(cycles + 3);
    wait_zero  <= 1'b0;
    state      <= S_SETTLE;
  endtask

  task automatic begin_search(input logic [1:0] next, input int cycles);
    search    <= next;
    bit_index <= 3'd5;
    code      <= 6'd0;
    trial     <= 6'd32;
    apply(6'd32, cycles);
  endtask

  always_ff @(posedge clk_i or negedge rst_ni) begin : trim_steps
    if (!rst_ni) begin
      state        <= S_IDLE;
      search       <= 2'd0;
      wait_count   <= '0;
      wait_zero    <= 1'b1;
      sample_count <= 3'd0;
      ones         <= 4'd0;
      majority     <= 1'b0;
      tied         <= 1'b0;
      bit_index    <= 3'd0;
      code         <= 6'd0;
      trial        <= 6'd0;
      trial_t      <= 8'd0;
      found        <= '0;
      first_pair   <= 7'd0;
      second_pair  <= 7'd0;
      sum          <= 8'd0;
      low          <= 4'd0;
      high         <= 4'd0;
      stuck_found  <= 1'b0;
      range_found  <= 1'b0;
      busy_o       <= 1'b0;
      ending_o     <= 1'b0;
      done_o       <= 1'b0;
      stuck_o      <= 1'b0;
      range_o      <= 1'b0;
      trim_o       <= 8'd0;
      dcd_en_o     <= 1'b0;
      live_o       <= 1'b0;
      busy_seen    <= 1'b0;
      applied      <= 1'b0;
    end else begin
      ending_o  <= 1'b0;
      done_o    <= 1'b0;
      busy_seen <= busy_o;
      live_o    <= busy_seen;

      case (state)
        S_SETTLE: begin
          if (wait_zero) begin
            state        <= S_SAMPLE;
            sample_count <= 3'd0;
            ones         <= 4'd0;
          end else begin
            wait_count <= wait_next;
            wait_zero  <= wait_count == WAIT_BITS'(1);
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

        // A tie of four reads again without a new settle, so a dithering detector holds the step
        // until the sequencer's time-out.
        S_DECIDE: begin
          if (tied) begin
            state        <= S_SAMPLE;
            sample_count <= 3'd0;
            ones         <= 4'd0;
          end else if (bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
            if (!read) begin
              code  <= trial;
              trial <= trial | (6'd1 << (bit_index - 3'd1));
              apply(trial | (6'd1 << (bit_index - 3'd1)), SETTLE_CYCLES);
            end else begin
              trial <= code | (6'd1 << (bit_index - 3'd1));
              apply(code | (6'd1 << (bit_index - 3'd1)), SETTLE_CYCLES);
            end
          end else begin
            found[search] <= read ? code : trial;
            low[search]   <= read && code == 6'd0;
            high[search]  <= !read && trial == 6'd63;
            if (search == 2'd3) state <= S_PAIRS;
            else if (search == 2'd1) begin_search(2'd2, START_CYCLES);
            else begin_search(search + 2'd1, SETTLE_CYCLES);
          end
        end

        S_PAIRS: begin
          first_pair  <= first_next;
          second_pair <= second_next;
          state       <= S_SUM;
        end

        // The flags are registered here to keep the pinned tests off the paths into trial_t and trim_o.
        S_SUM: begin
          sum         <= sum_next;
          stuck_found <= stuck;
          range_found <= !stuck && pinned;
          state       <= S_COMBINE;
        end

        // Either flag puts the line back at t = 0.
        S_COMBINE: begin
          stuck_o <= stuck_found;
          range_o <= range_found;
          trial_t <= (stuck_found || range_found) ? 8'd0 : {centred[8], centred[8:2]};
          trim_o  <= (stuck_found || range_found) ? 8'd0 : {centred[8], centred[8:2]};
          applied <= 1'b0;
          state   <= S_APPLY;
        end

        // The final code reaches fine_o and half_o at the end of the second cycle.
        S_APPLY: begin
          applied  <= 1'b1;
          ending_o <= !applied;
          if (applied) begin
            state    <= S_IDLE;
            busy_o   <= 1'b0;
            done_o   <= 1'b1;
            dcd_en_o <= 1'b0;
          end
        end

        default: ;
      endcase

      // ABORT AND START
      if (abort_i) begin
        state    <= S_IDLE;
        busy_o   <= 1'b0;
        ending_o <= 1'b0;
        done_o   <= 1'b0;
        dcd_en_o <= 1'b0;
        trial_t  <= 8'd0;
      end else if (start_i) begin
        busy_o   <= 1'b1;
        dcd_en_o <= 1'b1;
        stuck_o  <= 1'b0;
        range_o  <= 1'b0;
        trim_o   <= 8'd0;
        low      <= 4'd0;
        high     <= 4'd0;
        begin_search(2'd0, START_CYCLES);
      end
    end
  end

endmodule

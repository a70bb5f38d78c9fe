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
  output logic        span_error_o,
  output logic [4:0]  coarse_o,
  output logic [6:0]  fine_o,
  output logic [4:0]  nc_o,
  output logic [7:0]  nr2_o,         // Nr in half steps
  output logic [7:0]  nf2_o,         // Nf in half steps
  output logic [10:0] half_o,        // H in fine steps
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

  typedef enum logic [2:0] {
    S_IDLE,
    S_SETTLE,
    S_SAMPLE,
    S_HALF,
    S_DIVIDE
  } state_t;

  typedef enum logic [2:0] {
    M_WALK,
    M_REST_NORMAL,
    M_REST_SWAPPED,
    M_FINE_NORMAL,
    M_FINE_SWAPPED
  } mode_t;

  state_t      state;
  mode_t       mode;
  logic [2:0]  settle_count;
  logic [2:0]  sample_count;
  logic [3:0]  ones;          // PD samples read 1 so far
  logic        seen_zero;     // walk has read a 0
  logic        in_run;        // walk is inside a run of 1s that follows a 0
  logic [4:0]  last_one;      // last code of that run
  logic [2:0]  bit_index;
  logic [6:0]  sar_code;
  logic [6:0]  rest_normal;
  logic [6:0]  rest_swapped;
  logic [6:0]  fine_normal;
  logic [15:0] remainder;     // 8H - Nf2 less the divisor taken so far
  logic [15:0] taken;         // coarse code times Nf2

  // MAJORITY OF EIGHT
  // A tie of four reads again without a new settle, so a PD dithering on its edge holds the step
  // until the sequencer's time-out.
  logic [3:0] total;     // ones including this sample
  logic       tie;
  logic       reading;   // majority of the eight samples
  logic       sar_one;   // read as the search uses it, swapped position inverted
  logic [6:0] sar_next;  // search code after this read

  assign total    = ones + {3'd0, pd_sync};
  assign tie      = (total == 4'd4);
  assign reading  = (total > 4'd4);
  assign sar_one  = (mode == M_REST_SWAPPED || mode == M_FINE_SWAPPED) ? ~reading : reading;
  assign sar_next = sar_one ? (sar_code | (7'd1 << bit_index)) : sar_code;

  // HALF PERIOD
  // H = floor((Nc*Nf + Nr)/2 + 1/2) with Nf and Nr held in half steps.
  logic [12:0] half_sum;    // 4H + 0..3
  logic [15:0] eight_half;  // 8H
  logic [15:0] divisor;     // 4*Nf2, one coarse step in quarter fine steps
  logic [15:0] twice_fine;  // 2H - coarse*Nf2 + 1

  assign half_sum   = {8'd0, nc_o} * {5'd0, nf2_o} + {5'd0, nr2_o} + 13'd2;
  assign eight_half = {2'd0, half_sum[12:2], 3'd0};
  assign divisor    = {6'd0, nf2_o, 2'd0};
  assign twice_fine = {4'd0, half_o, 1'b0} - taken + 16'd1;

  // LINE CONTROLS
  // Codes, sw and the PD position change together from these flops at the start of a settle
  // window, never while samples are taken.
  task automatic apply(input logic [4:0] coarse, input logic [6:0] fine, input logic sw, input logic swap);
    line_coarse_o <= coarse;
    line_fine_o   <= fine;
    line_sw_o     <= sw;
    line_swap_o   <= swap;
    settle_count  <= 3'(SETTLE_CYCLES);
    state         <= S_SETTLE;
  endtask

  task automatic finish(input logic failed);
    state        <= S_IDLE;
    busy_o       <= 1'b0;
    done_o       <= 1'b1;
    span_error_o <= failed;
    line_swap_o  <= 1'b0;
    line_sw_o    <= 1'b0;
  endtask

  always_ff @(posedge clk_i or negedge rst_ni) begin : search
    if (!rst_ni) begin
      state         <= S_IDLE;
      mode          <= M_WALK;
      settle_count  <= 3'd0;
      sample_count  <= 3'd0;
      ones          <= 4'd0;
      seen_zero     <= 1'b0;
      in_run        <= 1'b0;
      last_one      <= 5'd0;
      bit_index     <= 3'd6;
      sar_code      <= 7'd0;
      rest_normal   <= 7'd0;
      rest_swapped  <= 7'd0;
      fine_normal   <= 7'd0;
      remainder     <= 16'd0;
      taken         <= 16'd0;
      busy_o        <= 1'b0;
      done_o        <= 1'b0;
      span_error_o  <= 1'b0;
      coarse_o      <= 5'd0;
      fine_o        <= 7'd0;
      nc_o          <= 5'd0;
      nr2_o         <= 8'd0;
      nf2_o         <= 8'd0;
      half_o        <= 11'd0;
      line_coarse_o <= 5'd0;
      line_fine_o   <= 7'd0;
      line_sw_o     <= 1'b0;
      line_swap_o   <= 1'b0;
    end else begin
      done_o <= 1'b0;

      if (abort_i) begin
        state       <= S_IDLE;
        busy_o      <= 1'b0;
        line_swap_o <= 1'b0;
        line_sw_o   <= 1'b0;
      end else if (start_i) begin
        busy_o       <= 1'b1;
        span_error_o <= 1'b0;
        mode         <= M_WALK;
        seen_zero    <= 1'b0;
        in_run       <= 1'b0;
        nc_o         <= 5'd0;
        nr2_o        <= 8'd0;
        nf2_o        <= 8'd0;
        half_o       <= 11'd0;
        apply(5'd1, 7'd0, 1'b0, 1'b0);
      end else begin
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
              ones <= 4'd0;
              if (!tie) begin
                case (mode)
                  // COARSE WALK
                  M_WALK: begin
                    if (reading) begin
                      if (seen_zero) begin
                        in_run   <= 1'b1;
                        last_one <= line_coarse_o;
                      end
                    end else if (in_run) begin
                      nc_o <= last_one;
                    end else begin
                      seen_zero <= 1'b1;
                    end

                    if (!reading && in_run) begin
                      if (last_one < 5'(MIN_NC)) begin
                        finish(1'b1);
                      end else begin
                        mode      <= M_REST_NORMAL;
                        bit_index <= 3'd6;
                        sar_code  <= 7'd0;
                        apply(last_one, 7'd64, 1'b0, 1'b0);
                      end
                    end else if (line_coarse_o == 5'(COARSE_LAST)) begin
                      finish(1'b1);
                    end else begin
                      apply(line_coarse_o + 5'd1, 7'd0, 1'b0, 1'b0);
                    end
                  end

                  // BINARY SEARCHES
                  default: begin
                    if (bit_index != 3'd0) begin
                      bit_index <= bit_index - 3'd1;
                      sar_code  <= sar_next;
                      apply(line_coarse_o, sar_next | (7'd1 << (bit_index - 3'd1)), line_sw_o, line_swap_o);
                    end else begin
                      bit_index <= 3'd6;
                      sar_code  <= 7'd0;
                      case (mode)
                        M_REST_NORMAL: begin
                          rest_normal <= sar_next;
                          mode        <= M_REST_SWAPPED;
                          apply(nc_o, 7'd64, 1'b0, 1'b1);
                        end
                        M_REST_SWAPPED: begin
                          rest_swapped <= sar_next;
                          mode         <= M_FINE_NORMAL;
                          apply(5'd0, 7'd64, 1'b1, 1'b0);
                        end
                        M_FINE_NORMAL: begin
                          fine_normal <= sar_next;
                          mode        <= M_FINE_SWAPPED;
                          apply(5'd0, 7'd64, 1'b1, 1'b1);
                        end
                        default: begin
                          nr2_o       <= {1'b0, rest_normal} + {1'b0, rest_swapped} + 8'd1;
                          nf2_o       <= {1'b0, fine_normal} + {1'b0, sar_next} + 8'd1;
                          state       <= S_HALF;
                          line_swap_o <= 1'b0;
                          line_sw_o   <= 1'b0;
                        end
                      endcase
                    end
                  end
                endcase
              end
            end
          end

          // LOAD ARITHMETIC
          // coarse = floor((8H - Nf2) / (4*Nf2)) by repeated subtraction, fine = (2H - coarse*Nf2 + 1) >> 1.
          S_HALF: begin
            half_o <= half_sum[12:2];
            taken  <= 16'd0;
            if (eight_half < {8'd0, nf2_o}) begin
              finish(1'b1);
            end else begin
              remainder <= eight_half - {8'd0, nf2_o};
              coarse_o  <= 5'd0;
              state     <= S_DIVIDE;
            end
          end

          S_DIVIDE: begin
            if (remainder >= divisor) begin
              remainder <= remainder - divisor;
              taken     <= taken + {8'd0, nf2_o};
              coarse_o  <= coarse_o + 5'd1;
              if (coarse_o == 5'd31) finish(1'b1);
            end else begin
              fine_o <= twice_fine[7:1];
              finish(twice_fine[15:1] > 15'd127);
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule

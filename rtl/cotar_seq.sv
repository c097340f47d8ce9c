// Burst sequencer for the Cotar gain-of-2 stage: enable, wake wait and non-overlapping phases.
module cotar_seq #(
  parameter int SAMPLE_CYCLES   = 35,  // phase 1 on the bottom plates, 175 ns at 200 MHz
  parameter int TOP_LEAD_CYCLES = 1,   // top plates open this much before the bottom plates
  parameter int GAP_CYCLES      = 3,   // 15 ns, so 10 ns is left after output skew at the slow corner
  parameter int AMPLIFY_CYCLES  = 39   // phase 2, 195 ns
) (
  input  logic       clk,
  input  logic       rst,
  input  logic       start,
  input  logic [7:0] wake_count,    // cycles from en to the first phase 1, at least one
  input  logic [7:0] burst_length,  // conversions in a burst, zero is read as one
  output logic       en,
  output logic       sample_top,
  output logic       sample_bottom,
  output logic       amplify,
  output logic       done,          // one cycle at the end of each phase 2
  output logic       busy
);

  typedef enum logic [2:0] {IDLE, WAKE, SAMPLE, GAP_BEFORE, AMPLIFY, GAP_AFTER} state_t;

  state_t     state;
  logic [7:0] tick;
  logic [7:0] wake_target;
  logic [7:0] remaining;

  assign busy = state != IDLE;

  always_ff @(posedge clk) begin
    if (rst) begin
      state         <= IDLE;
      tick          <= '0;
      wake_target   <= '0;
      remaining     <= '0;
      en            <= 1'b0;
      sample_top    <= 1'b0;
      sample_bottom <= 1'b0;
      amplify       <= 1'b0;
      done          <= 1'b0;
    end else begin
      done <= 1'b0;
      tick <= tick + 8'd1;

      case (state)
        IDLE: begin
          tick <= '0;
          if (start) begin
            en          <= 1'b1;
            tick        <= 8'd1;
            wake_target <= (wake_count == 8'd0) ? 8'd1 : wake_count;
            remaining   <= (burst_length == 8'd0) ? 8'd1 : burst_length;
            state       <= WAKE;
          end
        end

        WAKE: begin
          if (tick >= wake_target) begin
            sample_top    <= 1'b1;
            sample_bottom <= 1'b1;
            tick          <= 8'd1;
            state         <= SAMPLE;
          end
        end

        // Top plates first, so the sample is taken on the summing nodes alone
        SAMPLE: begin
          if (tick == 8'(SAMPLE_CYCLES - TOP_LEAD_CYCLES))
            sample_top <= 1'b0;
          if (tick == 8'(SAMPLE_CYCLES)) begin
            sample_bottom <= 1'b0;
            tick          <= 8'd1;
            state         <= GAP_BEFORE;
          end
        end

        GAP_BEFORE: begin
          if (tick == 8'(GAP_CYCLES)) begin
            amplify <= 1'b1;
            tick    <= 8'd1;
            state   <= AMPLIFY;
          end
        end

        AMPLIFY: begin
          if (tick == 8'(AMPLIFY_CYCLES)) begin
            amplify <= 1'b0;
            done    <= 1'b1;
            tick    <= 8'd1;
            state   <= GAP_AFTER;
          end
        end

        GAP_AFTER: begin
          if (tick == 8'(GAP_CYCLES)) begin
            tick <= 8'd1;
            if (remaining > 8'd1) begin
              remaining     <= remaining - 8'd1;
              sample_top    <= 1'b1;
              sample_bottom <= 1'b1;
              state         <= SAMPLE;
            end else begin
              en    <= 1'b0;
              tick  <= '0;
              state <= IDLE;
            end
          end
        end

        // An unused state code powers down with every switch open
        default: begin
          en            <= 1'b0;
          sample_top    <= 1'b0;
          sample_bottom <= 1'b0;
          amplify       <= 1'b0;
          state         <= IDLE;
        end
      endcase
    end
  end

endmodule

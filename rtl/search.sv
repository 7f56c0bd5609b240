// We trim the gyrator gm by searching for the DAC code at which the pilot phase detector flips from
// lead to lag. After start and one settling trial we step down from code 127, eight codes at a
// time, until the first lead, bisect the bracket around it, then walk one code at a time to repair
// a decision spoiled by ringing, and hold the result with done and half asserted until reset.
// sample is high over the last cycle of each trial, so the comparator's latch fires only on the
// deciding edge. Manual mode parks the search and copies code_in to the DAC, so a search runs again
// once manual is released while start is high.
module search #(
    parameter int COARSE_STEP = 8,
    parameter int WAIT_CYCLES = 32,
    parameter int AZ_CYCLES = 8,
    parameter int MAX_WALK = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       manual,
    input  logic [6:0] code_in,
    output logic [6:0] code,
    output logic       half,
    output logic       az,
    output logic       sample,
    output logic       en,
    output logic       done
);

  typedef enum logic [2:0] {IDLE, SETTLE, COARSE, BISECT, FIRST, UP, DOWN, FINISHED} state_t;

  state_t state;
  logic [$clog2(WAIT_CYCLES)-1:0] timer;
  logic [$clog2(MAX_WALK)-1:0] steps;
  logic [6:0] low;
  logic [7:0] high;
  logic [7:0] low_next, high_next;
  logic finished;

  wire lead = cmp;
  wire decide = timer == WAIT_CYCLES - 1;
  wire last_step = steps == MAX_WALK - 1;
  wire walk_ends = lead ? state == DOWN || code == 127 || last_step
                        : state == UP || code == 0 || last_step;

  assign half = finished;
  assign done = finished;

  // Bisection bracket after this decision
  always_comb begin
    low_next = {1'b0, low};
    high_next = high;
    if (state == COARSE) begin
      low_next = code == 0 ? 8'd0 : 8'(code - 1);
      high_next = code + COARSE_STEP + 1 > 128 ? 8'd128 : 8'(code + COARSE_STEP + 1);
    end else if (lead) begin
      low_next = {1'b0, code};
    end else begin
      high_next = {1'b0, code};
    end
  end

  // Everything runs on the falling edge, so the code and az settle half a period before the
  // rising edge on which the comparator decides, and cmp is read half a period after it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      code <= 7'd64;
      timer <= '0;
      steps <= '0;
      low <= '0;
      high <= '0;
      en <= 1'b0;
      az <= 1'b0;
      finished <= 1'b0;
    end else if (manual) begin
      state <= IDLE;
      code <= code_in;
      en <= 1'b0;
      az <= 1'b0;
      finished <= 1'b0;
    end else if (state == IDLE) begin
      if (start) begin
        state <= SETTLE;
        code <= 7'd127;
        timer <= '0;
        en <= 1'b1;
        az <= 1'b1;
      end
    end else if (state != FINISHED) begin
      timer <= decide ? '0 : timer + 1'b1;
      az <= decide || timer + 1 < AZ_CYCLES;

      if (decide) begin
        steps <= '0;

        case (state)
          // The first trial only lets the filter settle from the jump to code 127 and the switch
          // to search mode, which ring through the whole trial at ss_1p08V_85C, so its decision
          // is dropped.
          SETTLE:
            state <= COARSE;

          // Coarse steps from the top
          // A lag at code 0 or a lead at 127 leaves no bracket to bisect, so we walk from there,
          // and the walk retests 127 itself as there is no code above it.
          COARSE:
            if (!lead && code != 0) begin
              code <= code < COARSE_STEP ? 7'd0 : 7'(code - COARSE_STEP);
            end else if (!lead) begin
              state <= FIRST;
              code <= 7'd1;
            end else if (code == 127) begin
              state <= DOWN;
            end else begin
              state <= BISECT;
              low <= low_next[6:0];
              high <= high_next;
              code <= 7'((low_next + high_next) >> 1);
            end

          // Bisection, then the walk starts one code above the result
          BISECT: begin
            low <= low_next[6:0];
            high <= high_next;
            if (high_next - low_next > 1) begin
              code <= 7'((low_next + high_next) >> 1);
            end else if (low_next == 127) begin
              state <= DOWN;
              code <= 7'd127;
            end else begin
              state <= FIRST;
              code <= 7'(low_next + 1);
            end
          end

          // One-code walk
          default: begin
            steps <= steps + 1'b1;
            if (walk_ends) begin
              state <= FINISHED;
              en <= 1'b0;
              az <= 1'b0;
              finished <= 1'b1;
            end else if (lead) begin
              state <= UP;
            end else begin
              state <= DOWN;
            end

            if (lead && !walk_ends) begin
              code <= code + 1'b1;
            end else if (!lead && code != 0) begin
              code <= code - 1'b1;
            end
          end
        endcase
      end
    end
  end

  // Latch strobe over the deciding cycle
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample <= 1'b0;
    end else begin
      sample <= !manual && state != IDLE && state != FINISHED && timer + 1 == WAIT_CYCLES - 1;
    end
  end

endmodule

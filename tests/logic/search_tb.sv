`timescale 1ns/1ps
// Self-checking testbench for the gm search logic

// Every target with a behavioural phase detector, clean and with one spoiled decision
module search_sweep #(
    parameter int COARSE_STEP = 16
) (
    output int failures,
    output int decisions_max,
    output int walk_misses,
    output bit finished
);

  localparam int WAIT_CYCLES = 32;
  localparam int AZ_CYCLES = 8;
  localparam int WINDOW = 25;
  localparam int RING = 4;
  localparam int EDGE_LIMIT = 64 * WAIT_CYCLES;

  logic clk = 0;
  logic rst_n = 0;
  logic start = 0;
  logic cmp = 0;
  logic [6:0] code;
  logic half, az, sample, en, done;

  int target;
  int flip = -1;
  int decisions;
  int trial_codes[64];
  int edges;
  int trial_code;
  int seed = COARSE_STEP;

  search #(.COARSE_STEP(COARSE_STEP)) dut (
      .clk, .rst_n, .start, .cmp, .manual(1'b0), .code_in(7'd0),
      .code, .half, .az, .sample, .en, .done
  );

  always #5 clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("miss: step=%0d target=%0d flip=%0d %s", COARSE_STEP, target, flip, what);
  endtask

  // Phase detector
  // Each trial starts on the first rising edge with en high and lasts WAIT_CYCLES rising edges.
  // We drive random cmp on all other rising edges to prove that only the decision counts.
  always @(posedge clk) begin
    if (en !== 1) begin
      if (sample === 1) fail("sample high while disabled");
      edges = 0;
    end else begin
      if (az !== (edges < AZ_CYCLES)) fail($sformatf("az wrong at edge %0d", edges));
      if (sample !== (edges == WAIT_CYCLES - 1)) fail($sformatf("sample wrong at edge %0d", edges));
      if (edges == 0) trial_code = code;
      if (code !== 7'(trial_code)) fail("code moved within a trial");
      edges++;
      if (edges == WAIT_CYCLES) begin
        if (decisions < 64) trial_codes[decisions] = code;
        cmp <= (int'(code) > target - WINDOW && int'(code) <= target) ^ (decisions == flip);
        decisions++;
        edges = 0;
      end else begin
        cmp <= $random(seed);
      end
    end
  end

  // One search from reset
  task automatic run(input int new_target, input int new_flip);
    target = new_target;
    flip = new_flip;
    decisions = 0;
    @(posedge clk);
    rst_n = 0;
    start = 0;
    @(posedge clk);
    rst_n = 1;
    start = 1;
    for (int i = 0; i < EDGE_LIMIT && !done; i++) @(posedge clk);
    repeat (2 * WAIT_CYCLES) @(posedge clk);
  endtask

  initial begin
    failures = 0;
    decisions_max = 0;
    walk_misses = 0;
    finished = 0;

    for (int t = 0; t < 128; t++) begin
      int clean_decisions;
      int clean_codes[64];
      int walk_start;

      // Clean run
      run(t, -1);
      if (!(code === 7'(t) && half === 1 && done === 1 && en === 0 && az === 0))
        fail($sformatf("got=%0d half=%b done=%b en=%b az=%b", code, half, done, en, az));
      clean_decisions = decisions;
      foreach (clean_codes[k]) clean_codes[k] = trial_codes[k];
      if (decisions > decisions_max) decisions_max = decisions;

      // One spoiled decision near the target
      // The walk moves the code by one step and so barely rings, and no search can repair a flip
      // of its final decision, so we count misses there apart from the failures.
      walk_start = clean_decisions - (t == 127 ? 1 : 2);
      for (int k = 0; k < clean_decisions; k++) begin
        if (clean_codes[k] < t - RING || clean_codes[k] > t + RING) continue;
        run(t, k);
        if (k < walk_start) begin
          if (!(code === 7'(t) && done === 1)) fail($sformatf("got=%0d done=%b", code, done));
        end else if (code !== 7'(t)) begin
          walk_misses++;
        end
      end
    end

    finished = 1;
  end

endmodule

// Reset, unknown outputs and manual mode
module search_tb;

  logic clk = 0;
  logic rst_n = 1;
  logic start = 0;
  logic cmp = 0;
  logic manual = 0;
  logic [6:0] code_in = 0;
  logic [6:0] code;
  logic half, az, sample, en, done;

  int failures = 0;
  int seed = 1;
  bit watching = 0;

  int failures_16, failures_8, decisions_16, decisions_8, walk_16, walk_8;
  bit finished_16, finished_8;

  search_sweep #(.COARSE_STEP(16)) sweep_16 (failures_16, decisions_16, walk_16, finished_16);
  search_sweep #(.COARSE_STEP(8)) sweep_8 (failures_8, decisions_8, walk_8, finished_8);

  search dut (.clk, .rst_n, .start, .cmp, .manual, .code_in, .code, .half, .az, .sample, .en, .done);

  always #5 clk = ~clk;

  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      $display("miss: reset %s (code=%b half=%b az=%b sample=%b en=%b done=%b)", what, code, half, az, sample, en, done);
    end
  endtask

  task automatic scramble();
    start = $random(seed);
    cmp = $random(seed);
    manual = $random(seed);
    code_in = $random(seed);
  endtask

  // No unknown output on any clock edge once watching
  // Icarus mishandles $isunknown on a concatenation, so we check a named vector.
  wire [11:0] outputs = {sample, done, en, az, half, code};
  always @(clk) if (watching) check(!$isunknown(outputs), "unknown output");

  initial begin
    // Random inputs under reset
    #1 rst_n = 0;
    scramble();
    @(posedge clk);
    watching = 1;
    repeat (40) begin
      @(posedge clk);
      scramble();
      @(negedge clk);
      #1 check(code === 7'd64 && {half, az, sample, en, done} === 5'b0, "value under reset");
    end

    // Whole search with random comparator
    @(posedge clk);
    {manual, start} = 2'b01;
    rst_n = 1;
    repeat (64 * 32) begin
      @(posedge clk);
      cmp = $random(seed);
      if (done) break;
    end
    check(done === 1 && half === 1 && en === 0 && az === 0 && sample === 0, "search did not finish");
    repeat (100) @(posedge clk);
    check(done === 1, "result not held");

    // Manual mode
    manual = 1;
    repeat (20) begin
      @(posedge clk);
      code_in = $random(seed);
      @(negedge clk);
      #1 check(code === code_in && {half, az, sample, en, done} === 5'b0, "manual code");
    end

    // Reset in the middle of a search
    manual = 0;
    repeat (200) @(posedge clk);
    check(en === 1, "search did not restart after manual");
    #2 rst_n = 0;
    #1 check(code === 7'd64 && {half, az, sample, en, done} === 5'b0, "asynchronous reset");
    watching = 0;

    wait (finished_16 && finished_8);
    $display("walk_flip_misses = %0d", walk_16 + walk_8);
    $display("decisions_max = %0d", decisions_8);
    $display("failures = %0d", failures + failures_16 + failures_8);
    $finish;
  end

endmodule

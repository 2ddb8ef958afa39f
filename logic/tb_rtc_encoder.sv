// Encoder testbench

`timescale 1ns / 1ps

module tb_rtc_encoder;

  localparam real PERIOD = 20.0;
  localparam int RING = 16;
  localparam int BIN_WIDTH = 4;
  localparam int OUTPUTS = RING + BIN_WIDTH;
  localparam int STREAM_LENGTH = 1024;
  localparam int SEED = 7919;
  localparam logic [RING-1:0] FIFTH_CODE_CELLS = 16'h801f;
  localparam int POWERED_DOWN_CHECKS = 43;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'bx;
  logic                  rtc_en = 1'bx;
  logic                  pd = 1'b0;
  logic [7:0]            code = 'x;
  wire  [RING-1:0]       unary;
  wire  [BIN_WIDTH-1:0]  bin;

  int seed = SEED;
  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  bit checking = 1'b0;
  bit known_run = 1'b0;
  int known_checks = 0;
  int powered_down_checks = 0;
  bit clock_running = 1'b1;

  rtc_encoder #(.RING(RING), .BIN_WIDTH(BIN_WIDTH)) dut (
    .clk(clk), .rst_n(rst_n), .rtc_en(rtc_en), .pd(pd), .code(code), .unary(unary), .bin(bin)
  );

  // Stop the clock at either level by clearing clock_running just after that edge
  always #(PERIOD / 2)
    if (clock_running)
      clk = ~clk;

  // Start cells after release, stepped by hand from the seed
  function automatic int known_start(input int index);
    case (index)
      0:       return 0;
      4:       return 15;
      16:      return 13;
      20:      return 5;
      32:      return 3;
      48:      return 11;
      60:      return 10;
      default: return -1;
    endcase
  endfunction

  function automatic logic [3:0] opening_msb(input int index);
    case (index)
      0: return 4'd7;
      1: return 4'd4;
      2: return 4'd5;
      3: return 4'd2;
      4: return 4'd6;
      5: return 4'd3;
      6: return 4'd1;
      default: return 4'd5;
    endcase
  endfunction

  // Feedback bit stream of the shift register
  // Entry t + 14 holds the bit entering q1 at shift t, so s(t + 1) = s(t) xor s(t - 14).
  bit stream [0:STREAM_LENGTH+14];

  initial begin
    for (int t = 0; t < 14; t++)
      stream[t] = 1'b0;
    stream[14] = 1'b1;
    for (int t = 0; t < STREAM_LENGTH; t++)
      stream[t+15] = stream[t+14] ^ stream[t];
  end

  function automatic int stream_start(input int shifts);
    int slot = 0;
    for (int j = 0; j < $clog2(RING); j++)
      if (stream[shifts-j+14])
        slot += 1 << j;
    return slot;
  endfunction

  function automatic logic [RING-1:0] run_cells(input int first, input int length);
    logic [RING-1:0] cells = '0;
    for (int k = 0; k < length; k++)
      cells[(first + k) % RING] = 1'b1;
    return cells;
  endfunction

  function automatic int run_start(input logic [RING-1:0] cells);
    for (int slot = 0; slot < RING; slot++)
      if (cells[slot] === 1'b1 && cells[(slot + RING - 1) % RING] === 1'b0)
        return slot;
    return -1;
  endfunction

  // Reference model, which counts only the edges with PD low
  int                    model_index;
  int                    model_start;
  logic [RING-1:0]       model_unary;
  logic [BIN_WIDTH-1:0]  model_bin;
  bit                    model_fresh;

  always @(posedge clk or negedge rst_n or posedge pd) begin
    if (!rst_n) begin
      model_index = 0;
      model_start = 0;
      model_unary = '0;
      model_bin = '0;
      model_fresh = 1'b0;
    end else if (pd === 1'b1) begin
      model_unary = '0;
      model_bin = '0;
      model_fresh = 1'b0;
    end else begin
      if (model_index >= 4 && model_index % 4 == 0 && rtc_en === 1'b1)
        model_start = stream_start(model_index);
      model_unary = run_cells(model_start, code[7:4]);
      model_bin = code[3:0];
      model_index++;
      model_fresh = 1'b1;
    end
  end

  // Compare every output with the model
  task automatic check(input string where);
    logic [OUTPUTS-1:0] seen;
    logic [OUTPUTS-1:0] wanted;
    int index;
    int expected;

    seen = {unary, bin};
    wanted = {model_unary, model_bin};
    checks++;
    if (pd === 1'b1)
      powered_down_checks++;
    for (int b = 0; b < OUTPUTS; b++)
      if (seen[b] !== 1'b0 && seen[b] !== 1'b1)
        unknowns++;

    if (seen !== wanted || $isunknown(seen) || $isunknown(wanted)) begin
      failures++;
      if (failures <= 10)
        $display("  mismatch %s at %0t: unary %b bin %b, model %b %b",
                 where, $time, unary, bin, model_unary, model_bin);
    end

    // Check each code's start once, while the outputs still show it
    if (!known_run || rst_n !== 1'b1 || model_index == 0 || !model_fresh)
      return;
    model_fresh = 1'b0;
    index = model_index - 1;
    expected = known_start(index);
    if (expected < 0)
      return;
    known_checks++;
    if (run_start(unary) != expected) begin
      failures++;
      $display("  code %0d starts at cell %0d, expected %0d", index, run_start(unary), expected);
    end
    if (model_start != expected) begin
      failures++;
      $display("  model starts code %0d at cell %0d, expected %0d", index, model_start, expected);
    end
    if (index == 4 && unary !== FIFTH_CODE_CELLS) begin
      failures++;
      $display("  code 4 selects %b, expected %b", unary, FIFTH_CODE_CELLS);
    end
  endtask

  always @(negedge clk)
    if (checking)
      check("cycle");

  function automatic logic [7:0] next_code(input int index);
    logic [7:0] value = $random(seed);
    if (index < 8)
      value[7:4] = opening_msb(index);
    else if (known_start(index) >= 0 && value[7:4] == 0)
      value[7:4] = 4'd1;
    return value;
  endfunction

  // Power-downs of run 4, around the hops at codes 4, 16, 20, 32, 48, 76 and 80
  typedef enum {NO_POWER_DOWN, CLOCK_RUNNING, STOPPED_HIGH, STOPPED_LOW} power_down_kind;

  function automatic int running_edges(input int index);
    case (index)
      3:       return 3;
      27:      return 1;
      47:      return 5;
      75:      return 2;
      80:      return 2;
      default: return 0;
    endcase
  endfunction

  function automatic power_down_kind power_down_after(input int index);
    if (running_edges(index) > 0)
      return CLOCK_RUNNING;
    case (index)
      9, 19, 59, 74: return STOPPED_HIGH;
      16, 32, 60, 90: return STOPPED_LOW;
      default: return NO_POWER_DOWN;
    endcase
  endfunction

  // Resume the clock between ticks of its generator
  task automatic resume_clock();
    #(PERIOD / 4);
    clock_running = 1'b1;
  endtask

  // Power down around the code just driven at a falling edge. With the clock running or
  // stopped high, that code is registered first. Stopped low, the clock halts ahead of
  // the edge that registers it, so the outputs still show the code before.
  task automatic power_down(input string name, input power_down_kind kind, input int edges);
    logic [7:0] held_code;
    logic       held_rtc_en;

    held_code = code;
    held_rtc_en = rtc_en;
    case (kind)
      CLOCK_RUNNING: begin
        @(posedge clk);
        #(PERIOD / 4);
      end
      STOPPED_HIGH: begin
        @(posedge clk);
        clock_running = 1'b0;
        #(PERIOD / 4);
      end
      STOPPED_LOW: begin
        clock_running = 1'b0;
        #(PERIOD / 4);
      end
      default: $fatal(1, "power_down: no kind given");
    endcase

    // Assert PD with a new code on the inputs, which no edge may register
    check({name, ", before power-down"});
    pd = 1'b1;
    code = $random(seed);
    rtc_en = ~held_rtc_en;
    #1;
    check({name, ", power-down asserted"});

    // Let the clock run with PD high, or hold it and check again
    if (kind == CLOCK_RUNNING) begin
      repeat (edges) @(posedge clk);
      #(PERIOD / 4);
    end else begin
      #(PERIOD);
      check({name, ", clock stopped in power-down"});
    end

    // Release PD between edges and check that the outputs stay clear until the next edge
    pd = 1'b0;
    code = held_code;
    rtc_en = held_rtc_en;
    #1;
    check({name, ", power-down released"});
    if (kind != CLOCK_RUNNING) begin
      #(PERIOD);
      check({name, ", clock still stopped"});
      resume_clock();
    end
  endtask

  // Drive one code per cycle from the falling edge on, with the power-downs of a run
  task automatic drive_codes(input string name, input int total, input int disable_at,
                             input int enable_at, input bit known, input bit power_downs);
    power_down_kind kind;

    known_run = known;
    for (int index = 0; index < total; index++) begin
      if (index > 0)
        @(negedge clk);
      code = next_code(index);
      rtc_en = !(index >= disable_at && index < enable_at);
      kind = power_down_after(index);
      if (power_downs && kind != NO_POWER_DOWN)
        power_down($sformatf("%s code %0d", name, index), kind, running_edges(index));
    end
  endtask

  // Release reset at a falling edge and drive one code per cycle
  task automatic release_and_run(input string name, input int total, input int disable_at,
                                 input int enable_at, input bit known);
    @(negedge clk);
    rst_n = 1'b1;
    $display("%s: release, %0d codes, rtc_en low for codes %0d to %0d",
             name, total, disable_at, enable_at - 1);
    drive_codes(name, total, disable_at, enable_at, known, 1'b0);
  endtask

  // Reset in power-down and release reset before PD, so that code 0 follows the fall of PD
  task automatic reset_in_power_down(input string name);
    @(posedge clk);
    #(PERIOD / 4);
    pd = 1'b1;
    code = $random(seed);
    #1;
    check({name, ", power-down asserted"});
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check({name, ", reset in power-down"});
    @(negedge clk);
    rst_n = 1'b1;
    #1;
    check({name, ", reset released in power-down"});
    repeat (3) @(negedge clk);
    #(PERIOD / 4);
    pd = 1'b0;
    $display("%s: reset and release in power-down, failures so far %0d", name, failures);
  endtask

  // Assert reset between clock edges and check that it clears at once
  task automatic reset_mid_cycle(input string name);
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    code = $random(seed);
    #1;
    check(name);
    $display("%s: reset asserted between edges, failures so far %0d", name, failures);
    repeat (2) @(negedge clk);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Assert reset with a nonblocking write, so the flops already wait for its edge
    rst_n <= 1'b0;
    #1;
    checking = 1'b1;
    check("time zero");
    $display("reset asserted at time zero with unknown code and rtc_en");
    repeat (2) @(negedge clk);

    release_and_run("run 1", 150, 70, 91, 1'b1);
    reset_mid_cycle("run 1");
    release_and_run("run 2", 250, 130, 175, 1'b1);
    reset_mid_cycle("run 2");
    release_and_run("run 3", 40, 0, 40, 1'b0);

    reset_in_power_down("run 4");
    $display("run 4: PD falls, 100 codes with 13 power-downs, rtc_en low for codes 70 to 79");
    drive_codes("run 4", 100, 70, 80, 1'b1, 1'b1);

    @(negedge clk);
    #1;
    if (known_checks != 21) begin
      failures++;
      $display("  %0d known start positions checked, expected 21", known_checks);
    end
    if (powered_down_checks != POWERED_DOWN_CHECKS) begin
      failures++;
      $display("  %0d checks in power-down, expected %0d", powered_down_checks, POWERED_DOWN_CHECKS);
    end
    $display("%0d checks, %0d of them on known start positions, %0d in power-down",
             checks, known_checks, powered_down_checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule

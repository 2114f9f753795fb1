// Self-checking bench of the wake-up sequencer against a behavioural model.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 100.0;
  localparam int KICK_EDGE = 3;  // third rising edge after pd and reset release
  localparam int GUARD = 4;
  localparam int REPORTED = 20;

  logic       free_clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       clk;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic [6:0] cycles = 7'd0;
  logic       kick;
  logic       fastchg;
  logic       ready;

  int failures = 0;
  int checks = 0;

  // The gate only changes while the free clock is low, so clk never glitches.
  always #(PERIOD / 2) free_clk = ~free_clk;
  assign clk = free_clk & clock_on;

  sequencer dut (.*);

  // REFERENCE MODEL
  int   edges;
  logic model_boost;
  logic model_ready;

  always @(posedge clk or posedge pd or negedge rst_n)
    if (pd || !rst_n) edges <= 0;
    else if (edges < 1000) edges <= edges + 1;

  assign model_boost = cycles != 0 && edges >= KICK_EDGE && edges < KICK_EDGE + cycles;
  assign model_ready = edges >= KICK_EDGE + cycles + GUARD;

  // COMPARISON
  task automatic compare(input string output_name, input logic actual, input logic expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= REPORTED)
        $display("mismatch at %t: %s = %b, model %b (edges %0d, cycles %0d)", $time, output_name,
                 actual, expected, edges, cycles);
    end
  endtask

  task automatic compare_all();
    compare("kick", kick, model_boost);
    compare("fastchg", fastchg, model_boost);
    compare("ready", ready, model_ready);
  endtask

  always @(negedge free_clk) compare_all();
  always @(posedge pd) #1 compare_all();
  always @(negedge rst_n) #1 compare_all();

  // STIMULUS HELPERS
  task automatic between_edges(input real delay);
    @(posedge free_clk);
    #(delay);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge free_clk);
  endtask

  task automatic expect_ready(input string name);
    if (model_ready !== 1'b1 || ready !== 1'b1) begin
      failures++;
      $display("%s: sequence did not reach ready at %t", name, $time);
    end
  endtask

  task automatic power_down();
    between_edges(20);
    pd = 1'b1;
    wait_cycles(3);
  endtask

  task automatic wake(input int count, input string name);
    cycles = 7'(count);
    between_edges(30);
    pd = 1'b0;
    wait_cycles(KICK_EDGE + count + GUARD + 4);
    expect_ready(name);
  endtask

  // CASES
  initial begin
    $timeformat(-9, 0, " ns", 0);
    wait_cycles(2);
    between_edges(35);
    rst_n = 1'b1;
    wait_cycles(3);

    // ordinary wake-up
    wake(0, "count 0");
    power_down();
    wake(1, "count 1");
    power_down();
    wake(80, "count 80");
    power_down();
    wake(127, "count 127");

    // short PD pulse between clock edges
    between_edges(20);
    pd = 1'b1;
    #60 pd = 1'b0;
    wait_cycles(KICK_EDGE + 127 + GUARD + 4);
    expect_ready("60 ns pulse");
    power_down();

    // PD again during the count
    cycles = 7'd80;
    between_edges(30);
    pd = 1'b0;
    wait_cycles(KICK_EDGE + 40);
    between_edges(45);
    pd = 1'b1;
    wait_cycles(2);
    wake(80, "PD during the count");

    // PD again during the guard
    power_down();
    cycles = 7'd10;
    between_edges(30);
    pd = 1'b0;
    wait_cycles(KICK_EDGE + 10 + 2);
    between_edges(70);
    pd = 1'b1;
    wait_cycles(2);
    wake(10, "PD during the guard");

    // short PD pulse during the count
    between_edges(20);
    pd = 1'b1;
    #60 pd = 1'b0;
    wait_cycles(5);
    between_edges(20);
    pd = 1'b1;
    #60 pd = 1'b0;
    wait_cycles(KICK_EDGE + 10 + GUARD + 4);
    expect_ready("60 ns pulse during the count");

    // clock stopped while PD is high, PD released before the clock returns
    between_edges(20);
    pd = 1'b1;
    @(negedge free_clk) clock_on = 1'b0;
    wait_cycles(5);
    #25 pd = 1'b0;
    wait_cycles(5);
    @(negedge free_clk) clock_on = 1'b1;
    wait_cycles(KICK_EDGE + 10 + GUARD + 4);
    expect_ready("clock stopped, PD released first");

    // clock stopped while PD is high, clock back before PD falls
    between_edges(20);
    pd = 1'b1;
    @(negedge free_clk) clock_on = 1'b0;
    wait_cycles(4);
    @(negedge free_clk) clock_on = 1'b1;
    wake(10, "clock stopped, clock back first");

    // reset released while PD is low
    between_edges(40);
    rst_n = 1'b0;
    wait_cycles(3);
    cycles = 7'd80;
    between_edges(55);
    rst_n = 1'b1;
    wait_cycles(KICK_EDGE + 80 + GUARD + 4);
    expect_ready("reset released while PD is low");

    // reset pulse between clock edges during the count
    wait_cycles(2);
    power_down();
    between_edges(30);
    pd = 1'b0;
    wait_cycles(KICK_EDGE + 20);
    between_edges(10);
    rst_n = 1'b0;
    #60 rst_n = 1'b1;
    wait_cycles(KICK_EDGE + 80 + GUARD + 4);
    expect_ready("reset pulse during the count");

    $display("compared %0d outputs", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

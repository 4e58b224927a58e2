`timescale 1ns/1ps

// kensel_bist from power-up: reset held and released, start low, then a full March C- on
// the macro model and a reset in the middle of a second run. Every output is checked for
// unknown bits 0.5 ns after reset asserts and 1 ns after every rising edge from then on.
// Prints "result unknown_outputs=N" once the full run is done.
module reset_tb;

  localparam int CYCLES_LIMIT = 2500;

  logic       clock = 1'b0;
  logic       reset_n;
  logic       start = 1'b0;
  logic       done, fail;
  logic [5:0] fail_address;
  logic [1:0] fail_bit;
  logic       ce, we;
  logic [5:0] address;
  logic [3:0] data;
  logic [3:0] q;

  bist_harness harness (.*);

  always #10 clock = !clock;

  int  unknown_outputs = 0;
  int  observations = 0;
  bit  checking = 1'b0;

  task automatic observe(input logic value, input string name);
    observations++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("unknown: %s at %0.1f ns", name, $realtime);
    end
  endtask

  task automatic observe_outputs();
    observe(^done, "done");
    observe(^fail, "fail");
    observe(^fail_address, "fail_address");
    observe(^fail_bit, "fail_bit");
    observe(^ce, "ce");
    observe(^we, "we");
    observe(^address, "address");
    observe(^data, "data");
  endtask

  always @(posedge clock)
    if (checking) begin
      #1 observe_outputs();
    end

  int cycles;

  initial begin
    #2 reset_n = 1'b0;
    #0.5 observe_outputs();
    checking = 1'b1;
    repeat (4) @(negedge clock);
    reset_n = 1'b1;
    repeat (5) @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLES_LIMIT) begin
      @(negedge clock);
      cycles++;
    end
    if (done !== 1'b1 || fail !== 1'b0) begin
      $display("failed: reset test: the full run ended with done %b and fail %b", done, fail);
      $finish;
    end
    repeat (3) @(negedge clock);

    // reset in the middle of a second run
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    repeat (100) @(negedge clock);
    #3 reset_n = 1'b0;
    #0.5 observe_outputs();
    repeat (3) @(negedge clock);
    reset_n = 1'b1;
    repeat (5) @(negedge clock);

    $display("%0d observations after %0d cycles of the full run", observations, cycles);
    $display("result unknown_outputs=%0d", unknown_outputs);
    $finish;
  end

endmodule

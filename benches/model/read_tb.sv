`timescale 1ns/1ps

// Alternating writes and reads at 50 MHz: the model's read access as seen at Q, and its
// mean power over the run.
module read_tb;
  parameter real ACCESS_NS = 3.0;
  parameter real OUTPUT_HOLD_NS = 2.0;
  parameter real READ_PJ = 1.0;
  parameter real WRITE_PJ = 1.0;
  parameter real IDLE_PJ = 1.0;
  parameter real LEAKAGE_UW = 0.0;

  localparam real PERIOD_NS = 20.0;
  localparam real INPUT_DELAY_NS = 5.0;
  localparam int WORDS = 32;

  logic       clock = 0;
  logic       enable = 0;
  logic       write = 0;
  logic [5:0] address = 0;
  logic [3:0] data = 0;
  wire  [3:0] q;

  kensel_macro #(
    .ACCESS_NS(ACCESS_NS), .OUTPUT_HOLD_NS(OUTPUT_HOLD_NS), .READ_PJ(READ_PJ),
    .WRITE_PJ(WRITE_PJ), .IDLE_PJ(IDLE_PJ), .LEAKAGE_UW(LEAKAGE_UW)
  ) macro (.CLK(clock), .CE(enable), .WE(write), .A(address), .D(data), .Q(q));

  always #(PERIOD_NS / 2) clock = ~clock;

  realtime last_change;
  realtime access_ns = 0.0;
  int      errors = 0;

  always @(q) last_change = $realtime;

  function automatic logic [3:0] pattern(input logic [5:0] word);
    return 4'(word * 7 + 3);
  endfunction

  // a read issued at one edge is checked just before the next
  task automatic check(input logic [5:0] word);
    realtime edge_time = $realtime;
    #(PERIOD_NS - 0.5);
    if (q !== pattern(word))
      errors++;
    if (last_change - edge_time > access_ns)
      access_ns = last_change - edge_time;
  endtask

  initial begin
    @(posedge clock);
    for (int k = 0; k < 2 * WORDS; k++) begin
      #(INPUT_DELAY_NS);
      enable = 1;
      write = k % 2 == 0;
      address = 6'(2 * (k / 2));
      data = pattern(address);
      @(posedge clock);
      if (!write)
        fork
          check(address);
        join_none
    end
    #(INPUT_DELAY_NS);
    enable = 0;
    repeat (2) @(posedge clock);
    $display("access_ns = %0.4f", access_ns);
    $display("errors = %0d", errors);
    $display("time_ns = %0.3f", $realtime);
    macro.report();
    $finish;
  end
endmodule

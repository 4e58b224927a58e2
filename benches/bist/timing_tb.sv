`timescale 1ns/1ps

// The macro model alone: read and write timing, setup and hold violations, unknown
// inputs, an unknown clock and the energy count. Each cycle is 20 ns, with the inputs set
// 5 ns before the edge unless a case moves them. Prints "result failures=N" at the end.
module timing_tb;

  logic       CLK = 1'b0;
  logic       CE = 1'b0;
  logic       WE = 1'b0;
  logic [5:0] A = 6'd0;
  logic [3:0] D = 4'd0;
  logic [3:0] Q;

  kensel_macro macro (.*);

  int failures = 0;
  int reads = 0;
  int writes = 0;
  int idles = 0;

  task automatic expect_q(input logic [3:0] expected, input string label);
    if (Q !== expected) begin
      failures++;
      $display("failed: %s: Q is %b at %0.3f ns, expected %b", label, Q, $realtime, expected);
    end
  endtask

  task automatic expect_true(input bit condition, input string label);
    if (!condition) begin
      failures++;
      $display("failed: %s", label);
    end
  endtask

  // as the model counts the inputs it samples
  task automatic count(input logic ce, input logic we);
    if (ce === 1'b0)
      idles++;
    else if (we === 1'b1)
      writes++;
    else
      reads++;
  endtask

  task automatic set_inputs(input logic ce, input logic we, input logic [5:0] address,
                            input logic [3:0] data);
    CE = ce;
    WE = we;
    A = address;
    D = data;
  endtask

  // from the edge to the next cycle's inputs
  task automatic finish_cycle(input realtime since_edge);
    #(10.0 - since_edge) CLK = 1'b0;
    #5;
  endtask

  task automatic cycle(input logic ce, input logic we, input logic [5:0] address,
                       input logic [3:0] data);
    set_inputs(ce, we, address, data);
    #5 CLK = 1'b1;
    count(ce, we);
    finish_cycle(0.0);
  endtask

  task automatic write(input logic [5:0] address, input logic [3:0] data);
    cycle(1'b1, 1'b1, address, data);
  endtask

  task automatic idle();
    cycle(1'b0, 1'b0, 6'd0, 4'd0);
  endtask

  task automatic read(input logic [5:0] address, input logic [3:0] expected, input string label);
    cycle(1'b1, 1'b0, address, 4'd0);
    expect_q(expected, label);
  endtask

  initial begin
    idle();
    idle();

    // write, read, output timing
    write(6'd3, 4'b1010);
    read(6'd3, 4'b1010, "read after write");
    write(6'd2, 4'b0110);
    set_inputs(1'b1, 1'b0, 6'd2, 4'd0);
    #5 CLK = 1'b1;
    count(1'b1, 1'b0);
    #2.4 expect_q(4'b1010, "old word before output hold");
    #0.2 expect_q(4'bxxxx, "unknown between output hold and access");
    #0.6 expect_q(4'b0110, "word after access");
    finish_cycle(3.2);

    // Q holds through write and idle cycles
    write(6'd4, 4'b0101);
    expect_q(4'b0110, "Q through a write");
    idle();
    expect_q(4'b0110, "Q through an idle cycle");

    // hold violations in writes
    set_inputs(1'b1, 1'b1, 6'd6, 4'b1111);
    #5 CLK = 1'b1;
    count(1'b1, 1'b1);
    #0.05 D = 4'b0000;
    finish_cycle(0.05);
    read(6'd6, 4'bxxxx, "data moved 0.05 ns after the write edge");

    write(6'd8, 4'b0000);
    write(6'd9, 4'b0000);
    write(6'd10, 4'b0000);
    set_inputs(1'b1, 1'b1, 6'd8, 4'b1111);
    #5 CLK = 1'b1;
    count(1'b1, 1'b1);
    #0.05 A = 6'd9;
    finish_cycle(0.05);
    read(6'd8, 4'bxxxx, "address moved after the write edge, first word");
    read(6'd9, 4'bxxxx, "address moved after the write edge, second word");
    read(6'd10, 4'b0000, "address moved after the write edge, other word");

    // setup violations
    write(6'd11, 4'b0000);
    set_inputs(1'b1, 1'b1, 6'd11, 4'b1001);
    #4.5 D = 4'b0110;
    #0.5 CLK = 1'b1;
    count(1'b1, 1'b1);
    finish_cycle(0.0);
    read(6'd11, 4'bxxxx, "data moved 0.5 ns before the write edge");

    write(6'd12, 4'b0011);
    set_inputs(1'b1, 1'b0, 6'd13, 4'd0);
    #4.5 A = 6'd12;
    #0.5 CLK = 1'b1;
    count(1'b1, 1'b0);
    finish_cycle(0.0);
    expect_q(4'bxxxx, "address moved 0.5 ns before the read edge");

    // chip enable: setup before a write, hold after an idle cycle
    write(6'd20, 4'b0000);
    set_inputs(1'b0, 1'b1, 6'd20, 4'b1111);
    #4.5 CE = 1'b1;
    #0.5 CLK = 1'b1;
    count(1'bx, 1'b1);
    finish_cycle(0.0);
    read(6'd20, 4'bxxxx, "chip enable rose 0.5 ns before a write edge");

    write(6'd22, 4'b0000);
    set_inputs(1'b0, 1'b1, 6'd22, 4'b1111);
    #5 CLK = 1'b1;
    count(1'b0, 1'b1);
    #0.05 CE = 1'b1;
    finish_cycle(0.05);
    read(6'd22, 4'bxxxx, "chip enable rose 0.05 ns after an idle edge");

    // write enable moved after a read edge
    write(6'd21, 4'b0000);
    set_inputs(1'b1, 1'b0, 6'd21, 4'b1111);
    #5 CLK = 1'b1;
    count(1'b1, 1'b0);
    #0.05 WE = 1'b1;
    finish_cycle(0.05);
    expect_q(4'bxxxx, "write enable moved after a read edge, output");
    read(6'd21, 4'bxxxx, "write enable moved after a read edge, word");

    // inputs moved in the edge's own time step of a read
    write(6'd24, 4'b1001);
    write(6'd25, 4'b1001);
    write(6'd26, 4'b0110);
    read(6'd26, 4'b0110, "read before the same-step cases");
    set_inputs(1'b1, 1'b0, 6'd24, 4'd0);
    #5 A = 6'd25;
    CLK = 1'b1;
    count(1'b1, 1'b0);
    #0.001 expect_q(4'b0110, "address moved before the edge in its step, at the edge");
    #2.45 expect_q(4'b0110, "address moved before the edge in its step, before output hold");
    #0.9 expect_q(4'bxxxx, "address moved before the edge in its step, after access");
    finish_cycle(3.351);

    read(6'd26, 4'b0110, "read between the same-step cases");
    set_inputs(1'b1, 1'b0, 6'd24, 4'd0);
    #5 CLK = 1'b1;
    A = 6'd25;
    count(1'b1, 1'b0);
    #0.001 expect_q(4'b0110, "address moved after the edge in its step, at the edge");
    #2.45 expect_q(4'b0110, "address moved after the edge in its step, before output hold");
    #0.9 expect_q(4'bxxxx, "address moved after the edge in its step, after access");
    finish_cycle(3.351);

    read(6'd26, 4'b0110, "read before the data case");
    set_inputs(1'b1, 1'b0, 6'd24, 4'b0000);
    #5 CLK = 1'b1;
    D = 4'b1111;
    count(1'b1, 1'b0);
    #0.001 expect_q(4'b0110, "data moved in the step of a read edge, at the edge");
    #2.45 expect_q(4'b0110, "data moved in the step of a read edge, before output hold");
    #0.9 expect_q(4'b1001, "data moved in the step of a read edge, after access");
    finish_cycle(3.351);

    // unknown inputs
    read(6'bxxxxxx, 4'bxxxx, "read of an unknown address");
    write(6'd13, 4'b0000);
    write(6'd14, 4'b0000);
    write(6'd15, 4'b0000);
    write(6'b00111x, 4'b1111);
    read(6'd14, 4'bxxxx, "write to address 00111x, word 14");
    read(6'd15, 4'bxxxx, "write to address 00111x, word 15");
    read(6'd13, 4'b0000, "write to address 00111x, word 13");
    write(6'd30, 4'b0101);
    write(6'd27, 4'b0000);
    cycle(1'b1, 1'bx, 6'd27, 4'b1111);
    expect_q(4'bxxxx, "unknown write enable, output");
    read(6'd30, 4'b0101, "read after unknown write enable");
    read(6'd27, 4'bxxxx, "unknown write enable, word");
    cycle(1'bx, 1'b0, 6'd30, 4'b0000);
    expect_q(4'bxxxx, "unknown chip enable in a read");
    write(6'd28, 4'b0011);
    cycle(1'bx, 1'b1, 6'd28, 4'b0101);
    read(6'd28, 4'b0xx1, "unknown chip enable in a write");

    // unknown clock; the written word is unknown even in the bits that D would keep
    write(6'd40, 4'b0101);
    write(6'd41, 4'b1100);
    read(6'd41, 4'b1100, "read before the unknown clock");
    set_inputs(1'b1, 1'b1, 6'd40, 4'b0110);
    #5 CLK = 1'bx;
    #2.4 expect_q(4'b1100, "clock 0 to X in a write, before output hold");
    #0.2 expect_q(4'bxxxx, "clock 0 to X in a write, output");
    finish_cycle(2.6);
    read(6'd40, 4'bxxxx, "clock 0 to X in a write, written word");
    read(6'd41, 4'b1100, "clock 0 to X in a write, other word");

    set_inputs(1'b0, 1'b1, 6'd41, 4'b0011);
    #5 CLK = 1'bx;
    #0.05 A = 6'd42;
    D = 4'b1111;
    #5 expect_q(4'b1100, "clock 0 to X with chip enable low, output");
    finish_cycle(5.05);
    read(6'd41, 4'b1100, "clock 0 to X with chip enable low, word");

    set_inputs(1'b1, 1'b0, 6'd41, 4'd0);
    #5 CLK = 1'bz;
    #0.5 CLK = 1'b1;
    #1.9 expect_q(4'b1100, "clock 0 to Z to 1 in a read, before output hold");
    #0.2 expect_q(4'bxxxx, "clock 0 to Z to 1 in a read, output hold of the first change");
    #2.9 expect_q(4'bxxxx, "clock 0 to Z to 1 in a read, output");
    finish_cycle(5.5);
    read(6'd41, 4'b1100, "clock 0 to Z to 1 in a read, word");

    // a later clean edge replaces the read of an unknown one
    set_inputs(1'b1, 1'b0, 6'd41, 4'd0);
    #5 CLK = 1'bx;
    #0.5 CLK = 1'b0;
    #0.5 CLK = 1'b1;
    count(1'b1, 1'b0);
    #1.4 expect_q(4'b1100, "clock 0 to X to 0 to 1 in a read, before output hold");
    #0.2 expect_q(4'bxxxx, "clock 0 to X to 0 to 1 in a read, output hold of the first change");
    #0.6 expect_q(4'bxxxx, "clock 0 to X to 0 to 1 in a read, before the access of the clean edge");
    #0.9 expect_q(4'b1100, "clock 0 to X to 0 to 1 in a read, output");
    finish_cycle(4.1);

    // a fall through X is no edge
    set_inputs(1'b1, 1'b1, 6'd43, 4'b1001);
    #5 CLK = 1'b1;
    count(1'b1, 1'b1);
    #10 CLK = 1'bx;
    #0.5 CLK = 1'b0;
    #4.5;
    expect_q(4'b1100, "clock 1 to X to 0 after a write, output");
    read(6'd43, 4'b1001, "clock 1 to X to 0 after a write, word");

    // a rise out of X from high may be an edge
    write(6'd44, 4'b0011);
    set_inputs(1'b1, 1'b1, 6'd44, 4'b0110);
    #5 CLK = 1'b1;
    count(1'b1, 1'b1);
    #5 CLK = 1'bx;
    #0.5 CLK = 1'b1;
    #2.4 expect_q(4'b1001, "clock 1 to X to 1 in a write, before output hold");
    #0.2 expect_q(4'bxxxx, "clock 1 to X to 1 in a write, output");
    finish_cycle(8.1);
    read(6'd44, 4'bxxxx, "clock 1 to X to 1 in a write, word");
    read(6'd43, 4'b1001, "clock 1 to X to 1 in a write, other word");

    // energy
    idle();
    expect_true(macro.reads == reads && macro.writes == writes && macro.idles == idles,
                $sformatf("counted %0d reads, %0d writes, %0d idles, expected %0d, %0d, %0d",
                          macro.reads, macro.writes, macro.idles, reads, writes, idles));
    expect_true(macro.dynamic_pj > reads * macro.READ_PJ + writes * macro.WRITE_PJ
                                   + idles * macro.IDLE_PJ - 1.0e-6
                && macro.dynamic_pj < reads * macro.READ_PJ + writes * macro.WRITE_PJ
                                      + idles * macro.IDLE_PJ + 1.0e-6,
                $sformatf("dynamic energy %0.3f pJ", macro.dynamic_pj));
    $display("end_ns %0.3f", $realtime);
    macro.report();
    $display("result failures=%0d", failures);
    $finish;
  end

endmodule

`timescale 1ns/1ps

// Event-driven model of the Kensel macro: 64 words of 4 bits, one access a rising edge
// of CLK with CE high. Setup and hold are checked here, since Icarus skips specify blocks;
// an input that moves inside the window counts as unknown for that edge. A change of CLK
// that may be a rising edge (0 to X or Z, X or Z to 1) makes Q and every word that may be
// written unknown when CE may be high; 1 to X or Z and X or Z to 0 cannot rise and do nothing.
// A read of a row whose word line never rises shows DEAD_WORD from BACKUP_NS after the
// falling edge, when the output latch's backup opens; no row of a good macro is dead.
module kensel_macro #(
  parameter real ACCESS_NS = 3.06,
  parameter real OUTPUT_HOLD_NS = 2.5,
  parameter real BACKUP_NS = 0.5,
  parameter logic [3:0] DEAD_WORD = 4'b1111,
  parameter real SETUP_NS = 1.0,
  parameter real HOLD_NS = 0.1,
  parameter real READ_PJ = 5.0,
  parameter real WRITE_PJ = 4.5,
  parameter real IDLE_PJ = 1.5,
  parameter real LEAKAGE_UW = 0.03
) (
  input  logic       CLK,
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q
);

  logic [3:0] memory [0:63];
  logic [15:0] dead_rows = '0;

  int  reads = 0;
  int  writes = 0;
  int  idles = 0;
  real dynamic_pj = 0.0;

  // inputs at the last edge, as sampled and with later hold violations
  realtime    edge_time = -1.0e9;
  logic       sampled_ce, sampled_we;
  logic [5:0] sampled_a;
  logic [3:0] sampled_d;
  logic       cycle_ce, cycle_we;
  bit         cycle_clock;
  logic [5:0] cycle_a;
  logic [3:0] cycle_d;
  logic [3:0] before_edge [0:63];
  int         read_token = 0;
  int         access_token = 0;
  int         backup_token = -1;
  logic [3:0] read_word;

  // last change of each input; time 0 counts as one
  realtime ce_changed = 0.0;
  realtime we_changed = 0.0;
  realtime a_changed [6];
  realtime d_changed [4];
  logic       last_ce, last_we;
  logic [5:0] last_a;
  logic [3:0] last_d;
  logic       last_clk;

  // a level set at declaration gives no event
  initial last_clk = CLK;

  function automatic bit may_match(input logic [5:0] pattern, input int word);
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (!$isunknown(pattern[bit_index]) && pattern[bit_index] !== word[bit_index])
        return 0;
    return 1;
  endfunction

  function automatic logic [3:0] merge(input logic [3:0] first, input logic [3:0] second);
    logic [3:0] word;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      word[bit_index] = first[bit_index] === second[bit_index] ? first[bit_index] : 1'bx;
    return word;
  endfunction

  // Q goes unknown at the output hold of every read that may have started, even one that a
  // later event has replaced, since that event cannot bring the old word back; only the last
  // read's word reaches Q. The delayed assignments keep their values, which a fork in an
  // automatic task does not in Icarus: its frame is reused by the next call.
  task automatic schedule_read(input logic [3:0] word, input bit dead);
    read_token++;
    read_word = dead ? DEAD_WORD : word;
    Q <= #(OUTPUT_HOLD_NS) 4'bx;
    if (dead)
      backup_token = read_token;
    else
      access_token <= #(ACCESS_NS > OUTPUT_HOLD_NS ? ACCESS_NS : OUTPUT_HOLD_NS) read_token;
  endtask

  always @(access_token)
    if (access_token == read_token)
      Q = read_word;

  always @(negedge CLK)
    if (backup_token == read_token)
      access_token <= #(BACKUP_NS) read_token;

  // One cycle on the array as it stood before the edge; run again with more unknown
  // inputs when one of them moves inside the hold window. After an unknown clock edge a
  // word that may be written is unknown in every bit, not merged with D: a clock pulse of
  // unknown width may leave the write, and the latched data, half done.
  task automatic run_cycle();
    logic certain;
    for (int word = 0; word < 64; word++)
      memory[word] = before_edge[word];
    if (cycle_ce === 1'b0)
      return;
    certain = cycle_clock && cycle_ce === 1'b1 && !$isunknown(cycle_a);
    if (cycle_we !== 1'b0)
      for (int word = 0; word < 64; word++)
        if (may_match(cycle_a, word))
          memory[word] = !cycle_clock ? 4'bx
                       : certain && cycle_we === 1'b1 ? cycle_d : merge(memory[word], cycle_d);
    if (cycle_we !== 1'b1 || !cycle_clock)
      schedule_read(certain && cycle_we === 1'b0 ? memory[cycle_a] : 4'bx,
                    certain && cycle_we === 1'b0 && dead_rows[cycle_a[5:2]]);
  endtask

  // setup: an input that moved less than SETUP_NS before the edge is unknown
  task automatic sample_edge(input bit clock_known);
    edge_time = $realtime;
    sampled_ce = CE;
    sampled_we = WE;
    sampled_a = A;
    sampled_d = D;
    if (edge_time - ce_changed < SETUP_NS) sampled_ce = 1'bx;
    if (edge_time - we_changed < SETUP_NS) sampled_we = 1'bx;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (edge_time - a_changed[bit_index] < SETUP_NS) sampled_a[bit_index] = 1'bx;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (edge_time - d_changed[bit_index] < SETUP_NS) sampled_d[bit_index] = 1'bx;
    cycle_ce = sampled_ce;
    cycle_we = sampled_we;
    cycle_a = sampled_a;
    cycle_d = sampled_d;
    cycle_clock = clock_known;
    for (int word = 0; word < 64; word++)
      before_edge[word] = memory[word];
    if (clock_known)
      count_cycle();
    run_cycle();
  endtask

  // clean and unknown rising edges; energy counts the clean ones
  always @(CLK) begin
    if (last_clk === 1'b0 && CLK === 1'b1)
      sample_edge(1'b1);
    else if (last_clk === 1'b0 && $isunknown(CLK) || $isunknown(last_clk) && CLK === 1'b1)
      sample_edge(1'b0);
    last_clk = CLK;
  end

  // hold: an input that moves less than HOLD_NS after the edge is unknown for it
  function automatic bit in_hold();
    return $realtime - edge_time < HOLD_NS;
  endfunction

  task automatic hold_violation();
    if (sampled_ce !== 1'b0 || cycle_ce !== 1'b0)
      run_cycle();
  endtask

  always @(CE) begin
    if (CE !== last_ce) begin
      ce_changed = $realtime;
      if (in_hold()) begin
        cycle_ce = 1'bx;
        hold_violation();
      end
    end
    last_ce = CE;
  end

  always @(WE) begin
    if (WE !== last_we) begin
      we_changed = $realtime;
      if (in_hold()) begin
        cycle_we = 1'bx;
        hold_violation();
      end
    end
    last_we = WE;
  end

  always @(A) begin
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (A[bit_index] !== last_a[bit_index]) begin
        a_changed[bit_index] = $realtime;
        if (in_hold())
          cycle_a[bit_index] = 1'bx;
      end
    if (in_hold() && cycle_a !== sampled_a)
      hold_violation();
    last_a = A;
  end

  always @(D) begin
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (D[bit_index] !== last_d[bit_index]) begin
        d_changed[bit_index] = $realtime;
        if (in_hold())
          cycle_d[bit_index] = 1'bx;
      end
    if (in_hold() && cycle_d !== sampled_d)
      hold_violation();
    last_d = D;
  end

  // energy
  task automatic count_cycle();
    if (sampled_ce === 1'b0) begin
      idles++;
      dynamic_pj += IDLE_PJ;
    end else if (sampled_we === 1'b1) begin
      writes++;
      dynamic_pj += WRITE_PJ;
    end else begin
      reads++;
      dynamic_pj += READ_PJ;
    end
  endtask

  task automatic report();
    $display("kensel_macro: reads=%0d writes=%0d idles=%0d dynamic_pj=%0.3f leakage_pj=%0.6f",
             reads, writes, idles, dynamic_pj, LEAKAGE_UW * $realtime * 1.0e-3);
  endtask

endmodule

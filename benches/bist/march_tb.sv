`timescale 1ns/1ps

// March C- of kensel_bist on the macro model, with one array fault chosen by +fault=NAME
// (none, stuck_at_0, stuck_at_1, transition, coupling_inversion, coupling_idempotent,
// address). Prints "result failures=N" at the end.
module march_tb;

  localparam int CYCLES_LIMIT = 2500;
  localparam int MARCH_READS = 3 * 5 * 64;
  localparam int MARCH_WRITES = 3 * 5 * 64;

  logic       clock = 1'b0;
  logic       reset_n = 1'b1;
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

  string fault = "none";
  int    failures = 0;

  // faults, as watchers on the model's array
  always @(harness.macro.memory[37])
    if (fault == "stuck_at_0" && harness.macro.memory[37][2] !== 1'b0)
      harness.macro.memory[37][2] = 1'b0;

  always @(harness.macro.memory[10])
    if (fault == "stuck_at_1" && harness.macro.memory[10][1] !== 1'b1)
      harness.macro.memory[10][1] = 1'b1;

  // word 50 bit 3 cannot rise
  logic [3:0] transition_before;
  always @(harness.macro.memory[50]) begin
    if (fault == "transition" && transition_before[3] === 1'b0 && harness.macro.memory[50][3] === 1'b1)
      harness.macro.memory[50][3] = 1'b0;
    transition_before = harness.macro.memory[50];
  end

  // a rise of word 20 bit 0 inverts word 5 bit 0
  logic [3:0] inversion_before;
  always @(harness.macro.memory[20]) begin
    if (fault == "coupling_inversion" && inversion_before[0] === 1'b0 && harness.macro.memory[20][0] === 1'b1)
      harness.macro.memory[5][0] = !harness.macro.memory[5][0];
    inversion_before = harness.macro.memory[20];
  end

  // A rise of word 40 bit 3 sets word 12 bit 3. Bit 3 is 0 in every background, so only
  // down(r0,w1), which raises the aggressor before it reads the victim, finds it.
  logic [3:0] idempotent_before;
  always @(harness.macro.memory[40]) begin
    if (fault == "coupling_idempotent" && idempotent_before[3] === 1'b0 && harness.macro.memory[40][3] === 1'b1)
      harness.macro.memory[12][3] = 1'b1;
    idempotent_before = harness.macro.memory[40];
  end

  // a write of word 33 also writes word 17
  always @(harness.macro.memory[33])
    if (fault == "address")
      harness.macro.memory[17] = harness.macro.memory[33];

  task automatic expect_true(input bit condition, input string label);
    if (!condition) begin
      failures++;
      $display("failed: %s: %s", fault, label);
    end
  endtask

  logic       expect_fail;
  logic [5:0] expect_address;
  logic [1:0] expect_bit;
  logic       fail_at_done;
  int         cycles;

  initial begin
    if (!$value$plusargs("fault=%s", fault))
      fault = "none";
    expect_fail = 1'b1;
    if (fault == "none") begin
      expect_fail = 1'b0; expect_address = 6'd0; expect_bit = 2'd0;
    end else if (fault == "stuck_at_0") begin
      expect_address = 6'd37; expect_bit = 2'd2;
    end else if (fault == "stuck_at_1") begin
      expect_address = 6'd10; expect_bit = 2'd1;
    end else if (fault == "transition") begin
      expect_address = 6'd50; expect_bit = 2'd3;
    end else if (fault == "coupling_inversion") begin
      expect_address = 6'd5; expect_bit = 2'd0;
    end else if (fault == "coupling_idempotent") begin
      expect_address = 6'd12; expect_bit = 2'd3;
    end else if (fault == "address") begin
      expect_address = 6'd17; expect_bit = 2'd0;
    end else if (fault == "dead_row") begin
      // row 5 in a patched copy of the model; its first word read against 0000
      expect_address = 6'd20; expect_bit = 2'd0;
    end else begin
      $display("unknown fault %s", fault);
      $finish(1);
    end

    #1 reset_n = 1'b0;
    repeat (3) @(negedge clock);
    reset_n = 1'b1;
    repeat (3) @(negedge clock);
    expect_true(done === 1'b0 && fail === 1'b0, "done or fail before start");
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;

    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLES_LIMIT) begin
      @(negedge clock);
      cycles++;
    end
    expect_true(done === 1'b1, "done never rose");
    expect_true(fail === expect_fail, $sformatf("fail is %b", fail));
    if (expect_fail && fail === 1'b1)
      expect_true(fail_address === expect_address && fail_bit === expect_bit,
                  $sformatf("first failure at word %0d bit %0d, expected word %0d bit %0d",
                            fail_address, fail_bit, expect_address, expect_bit));
    expect_true(harness.macro.reads == MARCH_READS && harness.macro.writes == MARCH_WRITES,
                $sformatf("%0d reads and %0d writes, expected %0d and %0d",
                          harness.macro.reads, harness.macro.writes, MARCH_READS, MARCH_WRITES));

    // fail and done hold
    fail_at_done = fail;
    repeat (5) @(negedge clock);
    expect_true(done === 1'b1 && fail === fail_at_done, "done or fail did not hold");

    $display("fault %s: done=%b fail=%b word=%0d bit=%0d after %0d cycles",
             fault, done, fail, fail_address, fail_bit, cycles);
    harness.macro.report();
    $display("result failures=%0d", failures);
    $finish;
  end

endmodule

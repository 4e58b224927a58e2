// March C- self-test of the 64-word by 4-bit macro: up(w0); up(r0,w1); up(r1,w0);
// down(r0,w1); down(r1,w0); up(r0), with the backgrounds 0000, 0101 and 0011 in turn.
// Start runs it from idle and done rises once the last read is checked; fail latches with
// the first failing address and the lowest failing bit of that word. The memory inputs come
// from flip-flops, so the macro samples an operation one edge after it is issued, and a read
// word is compared at the edge after that.
module kensel_bist (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  output logic       done,
  output logic       fail,
  output logic [5:0] fail_address,
  output logic [1:0] fail_bit,
  output logic       ce,
  output logic       we,
  output logic [5:0] address,
  output logic [3:0] data,
  input  logic [3:0] q
);

  localparam logic [2:0] LAST_ELEMENT = 3'd5;
  localparam logic [1:0] LAST_BACKGROUND = 2'd2;

  function automatic logic descending(input logic [2:0] element);
    return element == 3'd3 || element == 3'd4;
  endfunction

  logic       running;
  logic       started;
  logic [1:0] background;
  logic [2:0] element;
  logic       second;
  logic [5:0] word;

  logic       check;
  logic [5:0] check_address;
  logic [3:0] expected;

  logic       reading;
  logic       inverse;
  logic       last_operation;
  logic       last_word;
  logic [2:0] next_element;
  logic [3:0] pattern;
  logic       busy;
  logic [3:0] mismatch;
  logic [1:0] lowest;

  // element 0 writes; elements 1 to 4 read then write; element 5 reads
  assign reading = element != 3'd0 && !second;
  assign inverse = reading ? !element[0] : element[0];
  assign last_operation = second || element == 3'd0 || element == LAST_ELEMENT;
  assign last_word = descending(element) ? word == 6'd0 : word == 6'd63;
  assign next_element = element + 3'd1;
  assign busy = running || ce || check;

  always_comb
    case (background)
      2'd1:    pattern = 4'b0101;
      2'd2:    pattern = 4'b0011;
      default: pattern = 4'b0000;
    endcase

  // sequence
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      running <= 1'b0;
      started <= 1'b0;
      background <= 2'd0;
      element <= 3'd0;
      second <= 1'b0;
      word <= 6'd0;
    end else if (!running) begin
      if (start && !busy) begin
        running <= 1'b1;
        started <= 1'b1;
        background <= 2'd0;
        element <= 3'd0;
        second <= 1'b0;
        word <= 6'd0;
      end
    end else if (!last_operation) begin
      second <= 1'b1;
    end else begin
      second <= 1'b0;
      if (!last_word)
        word <= descending(element) ? word - 6'd1 : word + 6'd1;
      else if (element != LAST_ELEMENT) begin
        element <= next_element;
        word <= descending(next_element) ? 6'd63 : 6'd0;
      end else if (background != LAST_BACKGROUND) begin
        background <= background + 2'd1;
        element <= 3'd0;
        word <= 6'd0;
      end else
        running <= 1'b0;
    end

  // memory inputs
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      ce <= 1'b0;
      we <= 1'b0;
      address <= 6'd0;
      data <= 4'd0;
    end else begin
      ce <= running;
      we <= running && !reading;
      address <= word;
      data <= pattern ^ {4{inverse}};
    end

  // read data arrives one edge after the macro samples the read
  always_comb begin
    for (int bit_index = 0; bit_index < 4; bit_index++)
      mismatch[bit_index] = q[bit_index] !== expected[bit_index];
    casez (mismatch)
      4'b???1: lowest = 2'd0;
      4'b??10: lowest = 2'd1;
      4'b?100: lowest = 2'd2;
      default: lowest = 2'd3;
    endcase
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      check <= 1'b0;
      check_address <= 6'd0;
      expected <= 4'd0;
    end else begin
      check <= ce && !we;
      check_address <= address;
      expected <= data;
    end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      done <= 1'b0;
      fail <= 1'b0;
      fail_address <= 6'd0;
      fail_bit <= 2'd0;
    end else if (!running && start && !busy) begin
      done <= 1'b0;
      fail <= 1'b0;
      fail_address <= 6'd0;
      fail_bit <= 2'd0;
    end else begin
      done <= started && !busy;
      if (check && mismatch != 4'd0 && !fail) begin
        fail <= 1'b1;
        fail_address <= check_address;
        fail_bit <= lowest;
      end
    end

endmodule

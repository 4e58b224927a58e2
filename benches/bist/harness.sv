`timescale 1ns/1ps

// kensel_bist on the macro model. The controller's outputs reach the model 0.3 ns after the
// edge, as a flip-flop's clock-to-output would, so they never move in the edge's time step.
module bist_harness (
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
  output logic [3:0] q
);

  wire       macro_ce, macro_we;
  wire [5:0] macro_address;
  wire [3:0] macro_data;
  assign #0.3 macro_ce = ce;
  assign #0.3 macro_we = we;
  assign #0.3 macro_address = address;
  assign #0.3 macro_data = data;

  kensel_bist bist (.*);
  kensel_macro macro (.CLK(clock), .CE(macro_ce), .WE(macro_we), .A(macro_address),
                      .D(macro_data), .Q(q));

endmodule

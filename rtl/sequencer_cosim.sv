// Single-vector wrapper of the sequencer for the ngspice d_cosim bridge.

`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [6:0]  in,   // {thermo, rst_n, clk}
  output logic [13:0] out   // {done, code, res, amp, samp}
);

  sequencer core (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .thermo (in[6:2]),
    .samp   (out[0]),
    .amp    (out[1]),
    .res    (out[2]),
    .code   (out[12:3]),
    .done   (out[13])
  );

endmodule

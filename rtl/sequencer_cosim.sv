// Single-vector wrapper of the sequencer for the ngspice d_cosim bridge.

`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [6:0]  in,   // {thermo, rst_n, clk}
  output logic [17:0] out   // {parity, res_held, samp_held, first, done, code, res, amp, samp}
);

  sequencer core (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .thermo    (in[6:2]),
    .samp      (out[0]),
    .amp       (out[1]),
    .res       (out[2]),
    .code      (out[12:3]),
    .done      (out[13]),
    .first     (out[14]),
    .samp_held (out[15]),
    .res_held  (out[16]),
    .parity    (out[17])
  );

endmodule

# Sequencer under d_cosim: two phase steps per clock edge

In the first d_cosim deck the sequencer advanced two phases on every rising clock edge, so samp fell one clock early and done came one clock late.
The adc_bridge had `in_low=0.6` and `in_high=1.2`, and it reports an unknown level while the input ramps between them.
Icarus counts 0 to x and x to 1 as two separate posedge events, so each clock ramp clocked the counter twice.

We now give every adc_bridge that feeds the sequencer a single threshold at half the supply (`in_low` equal to `in_high`), so there is no unknown state on clk, rst_n or thermo.

A second trap is in the same deck. A `.tran` line followed by `run` in the `.control` block simulates twice, and on the second pass d_cosim reports "mismatched XSPICE/co-simulator input counts: 7/0" and the sequencer outputs no longer move.
Run the transient exactly once per ngspice session (a `tran` command in `.control` and no `.tran` line).

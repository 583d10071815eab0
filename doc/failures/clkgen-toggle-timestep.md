# clkgen: extra CMFB toggle at ff_hot with a coarse time step

At ff_hot in video, p1 and p2 toggled once at a falling clock edge (4.64 us into the run) besides the expected toggle at every rising edge.
Internal probes showed the flip-flop changing state within one time step while its delayed clock was steady high.
This happened with a maximum step of 0.5 ns, both with the first pass-gate master-slave flip-flop and with the edge-triggered NAND flip-flop that replaced it, and at the same instant.
With a maximum step of 0.1 ns the same deck gives exactly one toggle per rising edge, so we take it as a solver artifact and not a circuit race.

The NAND flip-flop was kept because it needs only one clock phase.
Benches that check p1 and p2 toggling should limit the step to 0.1 ns around the clock edges.
A stray toggle only swaps the two CMFB refresh phases for the rest of the run, which does not change the converter's function.

The flip-flop has since been removed. The refresh parity is a register of the sequencer, and clkgen only delays it (clkgen: latches set by coarse time steps).

# Comparator hysteresis through the SR latch

The SR latch was first driven straight from the StrongARM outputs. The gate capacitance that a NAND input presents depends on the state held at its output, so the two latch nodes carried unequal loads that followed the previous decision. The latch resolved a 2 mV input in the direction of the last decision at tt.

We placed a pair of equal inverters between the StrongARM outputs and a NOR latch. The inverter outputs are low in every reset, so the load on both latch nodes is the same whatever q holds.

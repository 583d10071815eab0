# Converter decisions lost to simulator tolerances

The first whole-converter runs at tt gave codes up to 23 LSB off, and a two-conversion check showed a comparator calling -0.113 V below the -Vref/3 threshold, 155 mV beyond its trip point.
The +2Vref/3 comparator alone, ramped slowly on the ladder, tripped 17 mV early at a 0.1 ns maximum step and 0.3 mV late at 0.02 ns.
At the default reltol of 1e-3 the result moved by tens of millivolts with small changes of step or method, while reltol = 1e-4 at a 2 ns step gave the 0.02 ns answer.

Every deck now runs with reltol = 1e-4.
XSPICE also cuts trtol to 1 for all devices once the sequencer's bridges are in the deck, which doubles the time points, so xtrtol = 7 restores the analog default, and KLU takes the place of the sparse solver.
With these settings a video conversion takes about 4 minutes of one core.
The comparator's sensitivity to tolerance is not understood yet and stands as a pending item.

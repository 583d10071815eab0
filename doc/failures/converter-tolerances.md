# Converter decisions lost to simulator tolerances

The first whole-converter runs at tt gave codes up to 23 LSB off, and a two-conversion check showed a comparator calling -0.113 V below the -Vref/3 threshold, 155 mV beyond its trip point.
The +2Vref/3 comparator alone, ramped slowly on the ladder, tripped 17 mV early at a 0.1 ns maximum step and 0.3 mV late at 0.02 ns, and at the default reltol of 1e-3 the result moved by tens of millivolts with small changes of step or method.
We first ran every deck at reltol = 1e-4, which cut the time step and doubled the run times, and the wrong decisions still came back at ff_hot.

Two faults of the comparator lay behind them, each with its own note. The preamplifier balanced exponential currents and so followed the residue common mode (Comparator trip points moved by the residue common mode), and held decisions flipped in single long time steps (Held decisions flipped during the converter runs).
With both mended, two-conversion runs at the default reltol of 1e-3 gave every decision of both conversions as the bus and ladder voltages call for, at tt, ss_cold, ss_hot and ff_hot, and a comparator alone resolved +-4 mV around the +2Vref/3 threshold at tt, ss_cold and ff_hot at 1e-4, and at tt also at 1e-3.
The decks now run at the default reltol.
XSPICE also cuts trtol to 1 for all devices once the sequencer's bridges are in the deck, which doubles the time points, so xtrtol = 7 restores the analog default, and KLU takes the place of the sparse solver.

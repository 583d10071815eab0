# First conversion after a fast supply ramp

The phase generator's note and the design review asked only that rst_n stay low for two clocks
after vdd settles. The startup bench ramps vdd over 5 µs with the bias current on from the start,
so the bias settles during the ramp. After a fast ramp the first conversion is wrong.

## Runs

`signoff sim` runs at tt in video of scratch copies of the startup deck outside CI, on commit
8f86db3 (assembled core's extraction), with vdd, refp, refn and the input ramping in 50 ns and the
input at the centre of code 700.

| rst_n rises | Codes | first_error_lsb |
|---|---|---|
| 0.80 µs (three clocks after vdd settles) | 712 698 698 | 14 |
| 6 µs | 698 698 698 | 0 |

Only tt and video were run. ff_hot, stills and other release times were not.

## Cause

In the first run, when rst_n rose, vbnc stood at 0.49 V of its final 0.90 V. It drives about
10 pF of cascode gates from 2.5 µA. With the cascodes of the vbref replica short of headroom,
vbref stood 13 mV above its final 0.619 V, and the CMFB was preset to it. In the first amplify
phases the output common mode fell to 0.56 V and the residues ran to -1.72 V, past ±Vref. The
second conversion sampled with every bias line settled and read 698.

## Fix

No change to the circuit. The datasheet (rst_n pin and the startup rows), the phase generator's
note and the design review (S4) now ask that vdd take at least 5 µs to ramp up, as the startup
rows do at every locked corner in both modes. A reset length that serves any ramp would need
runs at every corner and in stills, which were not made.

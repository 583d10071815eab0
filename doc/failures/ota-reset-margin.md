# Cf reset margin and slew of the OTA

In the Cf reset (pz high, pa open) the OTA is closed on itself and drives little more than its own outputs, so its crossover lies near the pole of the folding node. With 40 uA of tail and 35 uA in each folding source the cascodes carried only 15 uA, and ota_loop gave 36 deg at tt in video. The folding current was also only 0.9 of the tail, so one cascode cut off whenever the pair slewed.

The fix, measured step by step with ota_loop at tt in video (schematic, runs outside CI):

| Change | Reset margin (deg) | Gain at ±0.4 V per side (dB) |
|---|---|---|
| plain cascodes, tail 40 uA, folding 35 uA | 36 | 74.5 |
| tail 25 uA, sinks 22.5 uA | 55 | 70.4 |
| the same with 100 fF on each output | 62 | 70.4 |
| boosted PMOS cascodes, 100 fF on each output | 47 | 75.9 |
| boosted, L = 4 NMOS side and boosters, 0.45 pF on each output | 64 | 86.8 |

A lower tail lowers the crossover, and a larger share of folding current in the cascodes raises the folding node pole. Most of the margin that the boosters took away came back with the L = 4 boosters and NMOS side. Making the folding fingers 1.5 times wider cost a degree instead, because the folding node gained capacitance.

The 0.45 pF load then turned out to be too slow for the reset itself. In a transient of the ota_loop circuit at tt in video with a residue of 0.8 V and a second boundary (pz high for 20 ns), the outputs slewed at about 16 V/us, from the 12.5 uA that a folded cascode can steer into each output, and at the end of pz they were still 0.16 V apart. The summing nodes followed, so their parasitic charge would be carried into the next cycle. With 50 fF a side the outputs are within 3 mV of each other after 17 ns at tt and within 8 mV when pz ends at ss_cold, the differential Cf voltage at the opening of pz is 1 to 2 mV, and ota_loop still gives 61 deg at ff_hot in video. In stills the outputs settle 20 ns before the end of the 80 ns pz.

The folding sources now have 13 unit fingers against 10 in the tail. In operating points of the OTA and its bias alone, with both inputs at 0.9 V, the folding current is 1.30 to 1.35 times the tail at every corner in both modes.

Later the array gained a clamp that holds each output at vcm while pz is high (Later-cycle gain
on the extracted core). The reset loop then drives the clamp's resistance to vcm instead of its
own outputs alone, and its gain can stay below 1 at every frequency: ota_loop read a peak reset
loop gain of -8.24 dB at ss_hot in video (`signoff sim` on the merged OTA and clamp, outside CI).
Such a loop cannot ring, so the bench prints its margin as 180 deg, and where the gain does reach
1 it prints the margin at the crossing as before.

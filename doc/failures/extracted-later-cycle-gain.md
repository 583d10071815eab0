# Later-cycle gain on the extracted core

Once every bench simulated the extracted core, the mdac bench read a cycle-2 gain of 3.0204 at
ss_cold in video and 2.9811, 2.9845 and 2.9852 at tt, ss_hot and ff_hot in stills, in the
`signoff run` of commit aa85070. Cycle 1 stayed within 3.00055 to 3.00563. On the schematic at
tt the same OTA had read 2.9995 and 3.0009 in video.

The gain of cycle 2 was also sensitive to the time step on the schematic: at tt in video the
old OTA read 3.0086, 2.9941 and 2.9987 at 5, 2 and 1 ns, and the gain-boosted one 3.0009,
2.9985 and 2.9992 (scratch copies of the mdac deck outside CI). Stills at a 20 ns step read
3.011, and 3.0047 at 5 ns, so the deck now takes 5 ns in both modes.

## Cause

Cycle 2 follows a resample phase and a Cf reset, and cycle 1 follows the sample step, in which
pz is high for two periods. We reran the bench's own deck at tt in stills outside CI with the
summing nodes, the top-plate nets and the phases saved, and read each conversion at the edges
of the reset and at the end of amplify (extracted core, commit e6c06f6). It gave 2.98111 again.

| Quantity (differential) | Cycle 1 | Cycle 2 |
|---|---|---|
| Voltage across Cf when pz opens (mV) | -4.4 to +1.0, most near +0.1 | -5.7 to +3.7, not in step with the residue |
| Summing nodes when pz opens (mV) | -0.06 to -0.11 | +4.5 to +8.9 after a positive residue, -4.6 to -9.6 after a negative one, +86 and -68 after ±0.75 V |
| Summing nodes at the end of amplify (mV) | within ±0.03 | within ±0.03 |
| Output drift over the last 100 ns of amplify (mV) | under 0.03 | under 0.03 |

Cf itself is reset well, and the amplify phase settles in both cycles. What differs is where
the reset leaves the summing nodes. Their own capacitance, about 97 fF of extracted wiring
against the supplies plus the OTA's input gates, holds charge in proportion to the summing-node
voltage when pz opens, and at the end of amplify that voltage is back at zero. The difference
reaches the output through Cf, about 0.7 times the summing-node voltage, which gives -1.9 % of
the held residue, or a gain of 2.981.

In stills the reset lasted 100 ns. The OTA slewed back from a residue of 0.345 V at a quarter of
the bias for 70 ns and was then ringing, at +7 mV when pz opened. In video at ss_cold the reset
lasted 24 ns, the outputs were back after 17 ns and then swung past zero, to -10.6, +4.7, -6.4
and +9.5 mV at the opening of pz for the first four conversions, opposite in sign to the residue,
so the gain came out above 3. A scratch rerun of the first four conversions at tt in stills with
reltol 1e-4, and one with a 1 ns step, showed the same summing-node voltages and errors of -10 to
-11 mV on a residue of 0.345 V, so the effect is not a tolerance artifact.

## Attempts

| Change | Run | Cycle 1 | Cycle 2 |
|---|---|---|---|
| none | `signoff run` of commit aa85070, tt, stills | 3.0040 | 2.9811 |
| stills reset from 100 ns to 253 ns at tt (stills timer gate from 21 to 63 µm) | scratch rerun, tt, stills, four conversions | | summing nodes within ±1.1 mV when pz opens |
| the same, with the bias change of the start-up note | `signoff sim` mdac, tt, stills, commit 866120b | 3.0033 | 2.9959 |
| the same | `signoff sim` mdac, ss_hot, stills, commit 866120b | 3.0005 | 2.9963 |
| the same | `signoff sim` mdac, ff_hot, stills, commit 866120b | 3.0057 | 2.9979 |
| the same | `signoff sim` mdac, ss_cold, stills, commit 866120b | 3.0008 | 2.9968 |
| the same, video unchanged | `signoff sim` mdac, tt, video, commit 4b50af5 | 3.0023 | 3.0074 |
| the same, video unchanged | `signoff sim` mdac, ss_cold, video, commit 4b50af5 | 3.0006 | 3.0202 |
| video reset from 24 ns to 26.9 ns at ss_cold (video timer resistor 290 µm instead of 255 µm) | scratch rerun, ss_cold, video, four conversions | | summing nodes at -6.9, -0.9, +0.6 and +6.8 mV when pz opens |
| video reset 30.4 ns at ss_cold (resistor 330 µm) | scratch rerun, ss_cold, video, four conversions | | +0.2, -3.7, +3.8 and -0.8 mV |

The longer stills reset leaves about 700 ns of amplify at 1 MHz, and the cycle-1 gain moved by
-0.02 % at tt. Stills now meet the limit at the corners run, though tt is 0.14 % low, which is
outside the 0.10 % budget, and most of what is left is an offset of about -6 mV in cycle 2 that
the gain fit does not see.

The video reset cannot grow in the same way. The OTA rings with a period of about 20 ns and an
amplitude of about 10 mV after it has slewed back, so a few more nanoseconds only move the phase
at which pz opens, and the 30 ns that would begin to help take the boundary at ss_cold past
40 ns (35.9 ns now). What was left to try was a reset that does not ring.

## Fix

A transmission gate on each side of the array now holds the output at vcm while pz is high
(xpv, the same size as the pz switch). The summing node is tied to the output through pz, so it
opens at vcm whatever residue came before, and the OTA no longer slews back on its own. The
reset loop is now the OTA driving the roughly 1 kOhm of the clamp, and ota_loop reads its margin
as 116 deg at ss_cold in video. The gates drew and routed without a change to the layout script,
the drawn leaves stay DRC and LVS clean, and the coupling rows moved by less than 0.05 fF
(aggressor sums 5.85 and 6.10 fF a side).

| Run (commit of the clamp, video) | Cycle 1 | Cycle 2 |
|---|---|---|
| `signoff sim` mdac, ss_cold, before the clamp | 3.0005 | 3.0209 |
| `signoff sim` mdac, ss_cold | 2.9959 | 3.0009 |
| `signoff sim` mdac, tt | 3.0032 | 3.0020 |
| the same at trtol 1 (scratch configuration) | 3.0035 | 2.9986 |

The tt runs at the two tolerances differ by 0.11 % in cycle 2. At trtol 1 the cycle-2 residues
miss a straight line through the cycle-1 levels by a steady 2.9 to 4.4 mV, and at the
configuration's trtol of 7 by 0 to 4.5 mV from one residue to the next. The mdac bench keeps
the configuration's tolerance, because its row allows ±0.3 % and the scatter is a third of that.

The clamp also upset the switches bench. Its reset group steps the output against a summing
node on the staircase, and with the clamp in place the sensed current included the clamp's
current to vcm, so tau_reset read 1.035 ns at ss_cold against 2.037 ns before (`signoff sim`
of switches, both commits). The clamp's vcm pin in that group now goes to the drive ahead of the
sense source, which reads pz alone again (2.12 ns), and the clamp has a group of its own with
the OTA's and CMFB's output capacitance beside it (1.48 ns at ss_cold at twice the width).

# OTA gain lost at 1.3 V out on a 1.62 V supply

With plain cascodes the OTA had 82 dB at zero swing but 75 dB at ±0.4 V per side at tt, 55 dB at ss_cold and 41 dB at ss_hot (video), in block runs with the OTA and its bias cell alone. At 1.62 V a 1.3 V output leaves 0.32 V for the PMOS folding source and its cascode. The triode-resistor generator held the folding source at 0.27 V (0.33 V at ss_hot), so the cascode was left with 0.04 to 0.09 V and went into triode. With the output common mode held by the CMFB, the differential gain follows the parallel combination of the two output resistances, so one output in triode pulls the whole gain down.

## First boosted version

Each PMOS folding node was held at a replica level by a small NMOS pair with a PMOS mirror load and source followers ahead of it, and the vbpc and vbnc generators were set for folding and sink drops of 0.14 to 0.20 V and 0.24 V. In block runs the gain at ±0.4 V per side rose to 80.6 dB or more at every corner. In the mdac bench at tt the OTA then rang through the Cf reset: after a residue of 0.75 V the output still swung by ±0.05 V at the end of pz and the gain of cycle 2 came out at 3.019. The reset-state margin was only 35 to 39 deg even with plain cascodes (see the note on the Cf reset margin), and the boosters added their own lag to it, so the boosters were taken out again.

## Outcome

The boosters are back, on a loop that now has margin in the reset, and the NMOS side was made stiff enough not to take over as the weak side:

- The Cf reset margin was raised to 66 to 75 deg first (note on the Cf reset margin).
- The booster pairs and their mirror loads went from L = 2 to L = 4. This doubles the booster gain at the same transconductance, so its crossover does not move.
- The NMOS cascodes and sinks went from L = 2 to L = 4 with twice the width per unit. With the boosted PMOS side, the NMOS side at 0.5 V out had become the lower resistance (51 MOhm against about 20 MOhm boosted, ss_hot). The vbref replica and the vbnc generator follow the new unit.
- A trial that also lowered the folding drop by shortening the vbpc triode devices gained only 0.2 dB at ss_hot and was not kept.

| Corner | Gain at zero swing, video / stills (dB) | Gain at ±0.4 V per side, video / stills (dB) |
|---|---|---|
| tt | 88.4 / 89.8 | 85.9 / 88.0 |
| ss_cold | 88.5 / 89.1 | 85.9 / 87.8 |
| ss_hot | 89.5 / 90.5 | 80.5 / 85.9 |
| ff_hot | 86.8 / 89.4 | 83.4 / 86.7 |

The figures are from `signoff sim` runs of ota_loop on the schematic (gain_db and gain_swing_db). The weakest point is ss_hot in video, where the boosted PMOS cascode has 0.12 V at 1.31 V out.

## Extracted core at ss_hot in video

On the extracted core the gain at ±0.4 V a side reads 78.45 dB at ss_hot in video (`signoff run`
of commit 03aa349), and 78.47 dB with the bias of commit 797e265, whose vbnc change moves the
video bias by a few millivolts only (`signoff sim` ota_loop at ss_hot, commit 866120b). Stills
read 84.33 dB there, against 85.4 dB before, because the stills sinks now get about 40 mV more
Vds and the NMOS cascodes that much less.

The operating point of the swing case, printed per finger from a scratch copy of the bench's
op_swing deck, shows where the gain goes. The output common mode sits 25 mV above vcm at full
swing (7 mV at zero swing), because the refresh has not pulled it back when the bench freezes the
CMFB after eight clocks of amplify, so the high output is at 1.325 V.

| Device (per finger) | Vds (V) | Vdsat (V) | gds (µS) |
|---|---|---|---|
| PMOS cascode, high output | 0.100 | 0.093 | 2.86 |
| PMOS cascode, low output | 0.899 | 0.089 | 0.13 |
| PMOS folding source | 0.195 | 0.142 | 1.15 |
| NMOS cascode, low output | 0.232 | 0.099 | 0.19 |
| NMOS cascode, high output | 1.028 | 0.097 | 0.07 |
| NMOS sink | 0.295 | 0.113 | 0.25 |

The PMOS cascode of the high output is only 7 mV above its Vdsat and has 20 times the gds of
its partner, and the NMOS cascode of the low output has about three times its partner's, so
these two sides set the gain. Scratch runs of the ota_loop script outside CI at ss_hot in
video, with the bias cell changed in the assembled netlist, gave:

| Change | Gain at ±0.4 V (dB) | Gain at zero swing (dB) | Output common mode (mV) |
|---|---|---|---|
| none | 78.47 | 89.07 | 7.09 |
| vbpc triode device 0.35 µm long instead of 0.5 µm (lower folding drop) | 78.93 | 87.24 | 14.50 |
| vbnc triode device 1.3 µm long instead of 1.75 µm (less sink Vds) | 78.15 | 87.15 | 7.17 |
| vbnc triode device 2.3 µm long (more sink Vds) | 77.65 | 90.14 | 7.04 |
| the first and the third together | 78.30 | 88.17 | 14.41 |

The sink and NMOS cascode split is at its best as drawn. A lower folding drop helps the PMOS
cascode but also raises the output common mode, which takes back part of the headroom, and it
does not reach 79 dB. None of these was kept, and the row stays in `signoff/pending`.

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

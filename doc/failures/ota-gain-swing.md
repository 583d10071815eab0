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
does not reach 79 dB. None of these was kept.

## Cause

A scratch block deck outside CI holds the OTA and its bias cell alone, with the outputs servoed
to 1.325 and 0.525 V and the common mode held by an ideal loop. On the extracted OTA at ss_hot in
video it reads 78.35 dB against the bench's 78.46 dB, so the operating points below come from it
(schematic, values per finger). Two things took the headroom:

- The folding source ran in moderate inversion (W/L = 5 per finger, Vdsat 0.142 V at ss_hot).
  It took 0.196 V of the 0.295 V above the high output and still sat near its knee, and the
  cascode had the rest.
- Each booster was an NMOS pair under PMOS diode loads of L = 4 µm, which need a Vgs of 1.32 V at
  ss_hot and 1.46 V at sf. At ss_hot the pair's diode-side device had 0.136 V against a Vdsat of
  0.159 V. At sf the PMOS threshold is 1.18 V, so the cascode gate must sit near 0.27 V, and that
  is below what the NMOS pair and its tail need. The booster output rested at 0.18 V and no
  longer regulated, which is why sf read 54.5 dB.

| Corner | Device | Before, Vds / Vdsat (V) | Before, gds (µS) | After, Vds / Vdsat (V) | After, gds (µS) |
|---|---|---|---|---|---|
| ss_hot | PMOS folding source | 0.196 / 0.142 | 1.14 | 0.184 / 0.088 | 0.83 |
| ss_hot | PMOS cascode, high output | 0.097 / 0.092 | 3.12 | 0.110 / 0.092 | 1.99 |
| ss_hot | booster pair, diode side | 0.136 / 0.159 | 5.41 | 0.672 / 0.130 | 0.12 |
| sf | PMOS cascode, high output | 0.070 / 0.076 | 7.34 | 0.135 / 0.072 | 0.85 |
| sf | booster pair, output side | 0.059 / 0.120 | 24.2 | 1.234 / 0.088 | 0.14 |

## Fix

- The folding sources, and every copy of their finger in the bias cell, are 10 µm by 0.5 µm per
  finger instead of 5 µm by 1 µm. Gate area and current stay the same, while W/L is four
  times larger and Vdsat falls to 0.088 V at ss_hot. The vbpc generator is
  unchanged, so the folding drop stays near 0.18 V there with 0.1 V above Vdsat.
- Each booster now takes foldp and foldr on a low-Vt PMOS pair (8 µm by 2 µm) with an NMOS mirror
  load (8 µm by 8 µm), which can pull the cascode gate down to 0.1 V. Its tail is one folding
  source finger. The input followers are regular-Vt NMOS devices (2 µm by 0.5 µm), whose larger
  shift leaves the tail 0.118 V at sf against a Vdsat of 0.067 V.

At ss_hot the gain comes back through the folding source, whose lower gds and the cascode's
extra 13 mV about halve the conductance of the high output's PMOS side. At sf it comes back
through the booster, which has 0.27 V at its output and keeps every device in saturation.

The boosters' own loop was sized with a double-injection probe at the booster output, in scratch
copies of the bench's amplify deck at tt, ss_cold, ss_hot and ff_hot. The first version (commit
d11e5fa, 16 µm by 2 µm pair, 4 µm by 4 µm mirror, two tail fingers) crossed at 32 to 40 MHz with
33 to 36 deg in video, close to the Cf reset loop's crossover near 20 MHz, and ota_reset_pm fell
to 53 to 58 deg. The pair's gate load on the followers and the mirror pole were the causes. With
the smaller pair, the longer mirror and one tail finger it crosses at 13 to 16 MHz with 62 to
64 deg in video and at 4 to 5 MHz in stills, where the whole OTA runs at a quarter of the
current.

## Attempts

| Change | ss_hot, video (dB) | sf, video (dB) | Run |
|---|---|---|---|
| plain cascodes | 41 | | block runs (first section) |
| NMOS-pair boosters, L = 4 NMOS side | 78.46 | 54.5 | .ci/run of db262a0; sf from `signoff sim` on the crossed corners, commit 7097f62 |
| vbpc and vbnc triode devices | 77.65 to 78.93 | | scratch runs (table above) |
| low-Vt PMOS cascodes, 0.45 V more for the booster | 74.0 | 73.7 | scratch block run, schematic |
| PMOS booster loads of 8 µm by 2 µm | 79.5 | 66.4 | scratch block run, schematic |
| folding sources at W/L = 20, PMOS-input boosters | 81.19 | | `signoff sim` ota_loop, commit d11e5fa |
| the same, pair 8 µm by 2 µm, mirror L = 8 µm, one tail finger | 81.48 | 84.18 | `signoff sim` ota_loop, commit eb42234 |
| the same with two tail fingers | 81.67 | 84.13 | `signoff sim` ota_loop, commit 2743bcc |

The low-Vt cascode has 2.5 times the gds of the regular one near its knee when hot, and the wider
loads mend only the diode side of the pair, so neither was kept. Two tail fingers had looked
faster through the Cf reset in a scratch copy of the mdac deck with the schematic OTA, but on the
extracted core they gave about 3 deg less reset margin (59.8 to 64.0 deg) and a cycle-2 gain of
3.0144 at tt against 3.0120, for 5 µA more, so commit d9ea55c returns to one finger. Its
extraction is identical to that of eb42234.

## Runs on commit eb42234

`signoff sim` ota_loop on the models configuration (extracted OTA), video / stills:

| Corner | Gain at ±0.4 V (dB) | Gain at zero swing (dB) | pm_dm (deg) | pm_cm (deg) | pm_reset (deg) | Output common mode (mV) |
|---|---|---|---|---|---|---|
| tt | 86.89 / 88.03 | 88.81 / 89.79 | 85.56 / 87.12 | 76.57 / 74.17 | 64.88 / 66.69 | +7.3 / +6.4 |
| ss_cold | 86.65 / 87.35 | 88.76 / 88.88 | 90.42 / 88.21 | 74.75 / 73.18 | 62.41 / 65.96 | +6.5 / +3.7 |
| ss_hot | 81.48 / 82.78 | 89.49 / 89.79 | 88.35 / 88.29 | 74.86 / 73.22 | 64.59 / 67.43 | +5.3 / +2.9 |
| ff_hot | 85.19 / 87.22 | 87.64 / 89.75 | 83.85 / 87.18 | 78.32 / 75.07 | 65.62 / 67.21 | +10.8 / +9.5 |

Commit d9ea55c holds the same circuit, and its runs at ss_hot in video (`signoff sim` ota_loop)
and at sf in video (crossed corners) read 81.48 and 84.18 dB again. The OTA draws 82.4 µA in
video and 20.8 µA in stills at tt, and 79.5 µA at ss_hot in video against 82.7 µA before. The crossed corners are in the crossed-corners note (OTA and
common-mode loop).

## Cycle-2 gain

The mdac bench at tt in video (`signoff sim`, commit eb42234) reads 3.0024 in cycle 1 and 3.0120
in cycle 2, so cycle 2 now misses the 3.009 limit at tt as well. Scratch copies of that deck
outside CI, with the extracted OTA and bias of each commit swapped in, read 3.0024 / 3.0062 for
commit f9df7df (before this change), 3.0024 / 3.0120 for eb42234 and 3.0021 / 3.0144 for
2743bcc. When the short Cf reset before cycle 2 opens, the summing nodes of the twelve linear
conversions are 5.3 mV apart (rms) with the old OTA and 6.0 mV with the new one, because the
25 ns reset still ends before either OTA has settled from slewing back from the residue (see the
note on the later-cycle gain of the extracted core). The folding nodes move by 50 to 67 mV
during that slew with either OTA. A reset in which the OTA does not slew its outputs back would
remove this term.

Crossed corners
===============

The locked corners move process, supply, temperature and the passives together. We also ran
the shortest bench of each block where they pull apart, with `signoff sim` on the configuration
benches/crossed.toml, outside CI and on the schematic of every block. `make crossed` runs all of
it in one go, and stops at the first bench that fails. The corners are:

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Poly and MIM
   * - ss_cold_high
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold_low
     - ff
     - 1.62
     - -40
     - low
   * - ss_hot_passives_low
     - ss
     - 1.62
     - 85
     - low
   * - ff_cold_passives_high
     - ff
     - 1.98
     - -40
     - high
   * - sf
     - sf
     - 1.62
     - -40
     - typical
   * - fs
     - fs
     - 1.62
     - -40
     - typical

Comparator
----------

The first run of comp_offset found the +2Vref/3 comparator undecided at ff_cold_passives_high,
and systematic offsets of -17 to -27 mV at three other crossings. Its tail reference now comes
from a poly resistor (Comparator undecided at fast, cold, high supply with slow poly). With it,
comp_offset without mismatch reads -1.75 to +0.76 mV at every crossed corner.

Switches
--------

The largest switch time constant over 0.5 to 1.3 V is 2.33 ns (sf), against 10 ns. The other
crossings read 0.63 to 1.47 ns. The output clamp of the Cf reset, added later, reads 0.17 to
0.78 ns at the seven crossings (`signoff sim` of switches on the commit that added its group).

OTA and common-mode loop
------------------------

ota_loop, video / stills (``signoff sim benches/crossed.toml ota_loop``, schematic, commit eb42234):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at ±0.4 V (dB)
     - Gain at zero swing (dB)
     - pm_dm (deg)
     - pm_cm (deg)
     - pm_reset (deg)
     - Output common mode (mV)
   * - ss_cold_high
     - 88.0 / 88.4
     - 89.7 / 90.0
     - 85.7 / 83.9
     - 68.0 / 65.9
     - 61.0 / 62.8
     - +4.7 / +3.1
   * - ff_hot_low
     - no figure
     - 86.7 / 89.0
     - 85.1 / 84.4
     - 71.1 / 68.1
     - 61.4 / 64.8
     - +8.3 / +5.3
   * - ff_cold_low
     - 84.5 / 86.7
     - 86.2 / 88.1
     - 85.4 / 83.8
     - 71.5 / 67.9
     - 59.7 / 62.4
     - +9.7 / +6.8
   * - ss_hot_passives_low
     - 82.2 / 82.3
     - 89.8 / 90.3
     - 87.6 / 84.8
     - 70.0 / 68.3
     - 59.1 / 62.7
     - +3.2 / +0.1
   * - ff_cold_passives_high
     - 85.4 / 87.5
     - 86.7 / 88.6
     - 84.0 / 84.1
     - 69.3 / 66.0
     - 63.2 / 65.4
     - +6.1 / +11.2
   * - sf
     - 84.2 / 86.4
     - 86.2 / 88.0
     - 92.8 / 86.7
     - 70.0 / 66.8
     - 61.2 / 63.7
     - +21.0 / +13.8
   * - fs
     - 87.1 / 88.0
     - 89.0 / 89.5
     - 85.3 / 82.9
     - 69.4 / 67.0
     - 60.4 / 61.7
     - -8.3 / -7.2

Every loop margin holds, and the gain at ±0.4 V a side is 82.2 dB or more wherever the bench
gives a figure. At ff_hot_low it gives none, because its operating point moves 6.4 mV (video)
and 10.0 mV (stills) from the transient, against 5 mV allowed. Junction leakage there still moves
the summing nodes by about 0.1 mV/µs at the end of the transient, so the transient is not a DC
state. A scratch copy of the swing analysis, run from the bench's own operating point (outputs at
1.305 and 0.513 V in video, 1.294 and 0.520 V in stills), read 82.5 and 85.3 dB. The block deck
of the note on the OTA gain at 1.3 V out reads 81.7 and 84.2 dB with the outputs at 1.325 and
0.525 V. Neither is a bench figure, so ff_hot_low stays in `signoff/pending` (crossed_corners).

Before commit d11e5fa this table read 54.5 / 72.6 dB at sf (54.52 dB again in video on commit
7097f62) and 78.9 dB at ff_cold_low in video. At sf the PMOS threshold is 1.18 V, so the cascode
gate must sit near 0.27 V. The boosters were then NMOS pairs under PMOS diode loads of L = 4 µm,
which needed 1.46 V of gate drive, and the pairs worked in triode with their outputs resting at
0.18 V. The boosters now drive the cascode gate from an NMOS mirror that reaches 0.1 V and take
their inputs on a low-Vt PMOS pair. At sf in video the cascode gate sits at 0.27 V, the mirror's
output device has 0.27 V against a Vdsat of 0.08 V, and the pair's tail has 0.12 V against
0.07 V (block run, schematic). The note on the OTA gain at 1.3 V out gives the cause and the
attempts.

Phase generator
---------------

clkgen, video / stills (`signoff sim benches/crossed.toml clkgen`, schematic, commit 7df50f9, with
the word skewed as in Phase generator, Word skew):

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock edge to pa (ns)
     - pz length (ns)
     - Order gap (ns)
     - Non-overlap (ns)
     - Rail excursion (V)
   * - ss_cold_high
     - 36.4 / 314.1
     - 28.6 / 303.2
     - 0.510 / 0.505
     - 3.00 / 2.66
     - 0.085 / 0.148
   * - ff_hot_low
     - 33.0 / 280.8
     - 25.3 / 272.2
     - 0.490 / 0.495
     - 2.85 / 2.85
     - 0.082 / 0.121
   * - ff_cold_low
     - 29.3 / 237.2
     - 21.5 / 228.2
     - 0.563 / 0.531
     - 2.51 / 2.34
     - 0.076 / 0.110
   * - ss_hot_passives_low
     - 32.9 / 261.8
     - 23.6 / 251.1
     - 0.760 / 0.760
     - 3.23 / 3.19
     - 0.085 / 0.110
   * - ff_cold_passives_high
     - 37.4 / 329.1
     - 30.2 / 320.4
     - 0.383 / 0.385
     - 2.69 / 2.79
     - 0.081 / 0.141
   * - sf
     - 30.7 / 235.6
     - 21.5 / 223.0
     - 0.724 / 0.740
     - 2.81 / 2.63
     - 0.099 / 0.106
   * - fs
     - 35.8 / 294.8
     - 27.0 / 284.9
     - 0.601 / 0.599
     - 3.45 / 3.46
     - 0.091 / 0.109

The boundary order, the refresh phases and the non-overlap hold everywhere, and no quiet phase
line moved by more than 1.7 mV. In video pz lasts 21.5 ns at its shortest (sf and ff_cold_low)
and 30.2 ns at its longest (ff_cold_passives_high), a spread of 1.40, and the boundary takes at
most 37.4 ns (ff_cold_passives_high), so every crossing meets the 20 ns and the 40 ns. In stills
pz is 223 to 320 ns, well above 80 ns, and the boundary takes at most 329 ns of the 1 µs period.

The first run of this table, on the timer that started with first and sensed a PMOS capacitor,
gave 17.6 ns of pz at sf and 18.4 ns at ff_cold_low, and a boundary of 41.2 ns at
ff_cold_passives_high. That timer followed the N/P skew and the supply as well as the poly
resistance, and the gates in front of it shortened the reset at the slow corners. The note
clkgen: pz timer spread over corners gives the cause and the change.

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

ota_loop, video / stills:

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
     - 87.9 / 88.6
     - 89.6 / 89.8
     - 88.2 / 87.7
     - 68.0 / 66.7
     - 57.9 / 56.1
     - +4.9 / +3.2
   * - ff_hot_low
     - no figure
     - 86.1 / 88.9
     - 87.7 / 87.6
     - 71.5 / 69.2
     - 60.9 / 62.2
     - +18.1 / +4.9
   * - ff_cold_low
     - 78.9 / 85.4
     - 84.0 / 86.8
     - 89.2 / 86.8
     - 71.9 / 69.0
     - 60.1 / 60.3
     - +19.1 / +6.7
   * - ss_hot_passives_low
     - 80.3 / 85.8
     - 89.5 / 90.5
     - 89.0 / 88.4
     - 70.1 / 69.2
     - 58.9 / 60.0
     - +5.4 / +0.5
   * - ff_cold_passives_high
     - 84.9 / 87.1
     - 86.2 / 88.1
     - 86.0 / 87.4
     - 69.3 / 67.0
     - 59.0 / 58.9
     - +7.7 / +10.9
   * - sf
     - 54.5 / 72.6
     - 74.6 / 76.4
     - 96.6 / 89.6
     - 70.5 / 68.1
     - 64.0 / 65.1
     - +28.1 / +16.0
   * - fs
     - 86.5 / 88.5
     - 88.5 / 89.7
     - 85.4 / 86.7
     - 69.1 / 67.9
     - 57.4 / 55.0
     - -7.4 / -8.9

Every loop margin holds. The OTA gain misses its 79 dB budget at sf (54.5 dB at ±0.4 V in
video, and 74.6 dB even at zero swing), and just misses it
at ff_cold_low in video (78.9 dB). At ff_hot_low the gain at swing
has no figure, because the bench's operating point moved 5.5 to 9.4 mV from its transient. These stand in
`signoff/pending` (crossed_corners) and are not mended yet.

At sf the PMOS cascode boosters have no headroom. A ``signoff sim`` run of ota_loop at sf in video
(schematic, commit 7097f62) read 74.52 dB at zero swing and 54.52 dB at swing again, and its swing
operating point, printed from a scratch copy of the op_swing deck, showed:

- The booster's PMOS diode loads (W = 2 µm, L = 4 µm) need 1.46 V of gate drive for their
  2.15 µA at -40 C, so their drains sit at 0.16 V on a 1.62 V supply.
- The booster pair's sources sit at 0.12 V, because the level shifters and the pair are slow
  NMOS devices at this corner, so the pair has 0.03 to 0.06 V of Vds against a Vdsat of 0.12 V and
  works in triode. The booster outputs rest at 0.18 V and no longer regulate.
- The PMOS folding nodes sit 59 mV below their reference, and the cascode of the high output has
  0.075 V of Vds, equal to its Vdsat, with 29 times the gds of its partner.

Wider booster loads or a smaller level shift would give the pair its headroom back. Neither has
been tried yet.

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

The stills column of fs in the OTA table comes from a run on 2026-12-21 on a quieter machine,
after the first one had run out of its 20 minutes.

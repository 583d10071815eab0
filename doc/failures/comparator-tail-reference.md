# Comparator undecided at fast, cold, high supply with slow poly

In the crossed-corner runs (`make crossed`, comp_offset without mismatch) the +2Vref/3
comparator never gave a high decision over its ±60 mV ramp at ff, 1.98 V, -40 C with the
high-resistance poly corner. Its tail reference was a long low-threshold PMOS with its gate
on ground, whose current went from 1.2 uA (ss, 85 C) to 4.0 uA (ff, -40 C, 1.98 V), while the
load drops also scale with the poly sheet resistance. At that corner the second stage sat at
0.50 V, below what the latch's input pair needs, and the latch never resolved. The same runs
gave systematic offsets of -17 to -27 mV at three other crossings.

The reference is now a 400 kOhm res_high_po from vdd into the reference diode, so the current
follows the poly and the load drops follow the supply. Scratch runs of the comp_offset deck
at nine corners (outside CI) gave a second-stage level of 0.69 to 0.90 V and offsets within
-8.6 to +0.8 mV, with the decision 2.8 ns after the strobe at ss_cold near the threshold
(2.1 ns before). 480 and 600 kOhm gave higher levels and offsets down to -28 and -37 mV,
and 340 kOhm a 4.2 ns decision at ss_cold, so 400 kOhm was kept.

`signoff sim` of comp_offset afterwards: sigma 5.79 mV over 30 samples at tt (6.69 mV
before), and the common-mode window at ss_cold +7.3 mV at 0.88 V and -5.2 mV at 0.92 V.

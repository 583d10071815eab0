Behavioural model
=================

The model (model/adc_model.py) converts with the recursion of the architecture, with each
term replaced by what the blocks do at the corner. The model bench (benches/model.py) measures
those terms on transistors at every corner, runs the model, and converts two DC inputs on
transistors to compare codes with. Long records that CI cannot afford on transistors (a
4096-sample sine and a 65536-sample ramp) come from the model.

Equations
---------

The sampled input is r(0) = vin + n_s. In each of the seven cycles the sub-ADC counts the
comparators whose threshold lies below the residue, n = 0 to 5, and c = 2n - 5. The MDAC then forms

   r(k) = T(g_k (r(k-1) + n_s) - L(c) - o_k) + n_a

with g_1 and o_1 for cycle 1 and g_2 (o_2 = 0) for every later cycle. With ideal parts g_k = 3,
L(c) = (c/2) Vref, o_k = 0 and T(u) = u, which is r(k) = 3 r(k-1) - (c/2) Vref. The resampled
noise n_s is not added in cycle 1, whose input is the sample itself. The sequencer's sum
S = 3 S + c runs over the eight digits, and the code is
clamp(512 + ((S x 654621) >> 24), 0, 1023) in 64-bit integers with an arithmetic shift, the
expression of the sequencer.

Capacitor mismatch enters through the units. Each side has six sampling half-units and two
feedback half-units, each drawn once from a fixed seed with the kit's sigma. The output of a
side is sum_j C_j (x - d_j Vref) / (2 Cf), with d_j = +1 for a unit on refp, -1 on refn and 0 for
the unit held at vcm. The relative gain error and the level errors of that expression are added
to the measured g_k and L(c). A cyclic converter reuses its array, so one draw holds in every
cycle.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at the corner
     - Source
   * - g_1, g_2, L(c), o_1
     - least squares over the points whose ideal residue lies within Vref/2
     - residue deck: mdac_core with bias, clkgen and the sub-ADC load, digits forced, 12
       mini-conversions of a sample and two cycles, each digit twice in cycle 1
   * - T(u) = u + a2 u^2 + a3 u^3, tabulated over +-1.2 V
     - what the residues beyond Vref/2 miss of the straight part
     - the same record, second residues of +-0.45 to +-0.75 V
   * - five thresholds
     - trip points with ladder and systematic offset
     - threshold deck: the ladder and five comparators, each on a 3 us ramp of +-60 mV
       across its nominal threshold, strobed at 20 MHz
   * - random comparator offset
     - sigma 12 mV, fixed seed
     - the specification's limit (comp_offset measures 5.79 mV at tt)
   * - MIM mismatch
     - sigma 0.47 % um / 7 um = 0.067 % a half-unit, fixed seed
     - mismatch term of the MIM capacitor model in the SKY130 SPICE model library
   * - n_s
     - sampled noise, input-referred
     - .noise of the sampling state (below)
   * - n_a
     - amplify noise at the output
     - .noise of the amplify state (below)

The residue deck keeps its first residues within +-0.34 V. After a larger residue the Cf reset
is not finished when pa rises, so the later cycles of such a record say more about the reset
than about the curve (failure note Cf reset after a large residue). The curve T therefore
holds for later cycles entered from the range that a working sub-ADC leaves.

Noise estimate
--------------

ngspice has no periodic noise analysis, so both noise terms are estimates from .noise of held
states, and the bench says so in its printout.

- Sampling: the extracted array alone with ps and pe closed and the Cs top plates reaching the
  summing ports through the PMOS half of the pa switch (pa low keeps the DAC off). The
  integrated differential noise of the summing ports gives the capacitance C_top that the top
  plates see, 2kT/v^2. In the real sampling state C_top loses the Cf that this state hangs on
  it, and the charge frozen when pe opens has a variance of kT (C_top + Cs) a side, so
  n_s = sqrt(2kT (C_top - Cf + Cs)) / Cs. The summing-node wiring stays in C_top, so the
  estimate errs high.
- Amplify: the core held in amplify with c = +1, bias, ladder and comparator mux in place. The
  capacitor-only nodes are put at their amplify values by servos that are open above a
  microhertz. The differential output noise is integrated from 60 Hz (the bin of the
  4096-sample record) to 100 GHz and added to every residue.

Figures
-------

SNDR is taken from a coherent sine of 4096 samples, 67 cycles and 0.79 V amplitude, whose
quantisation limit is 61.85 dB. DNL and INL come from the histogram of a ramp from -Vref to
+Vref with 64 samples a code, over codes 1 to 1022, with INL about the end-point line. The
codes of the two DC inputs (the centres of codes 32 and 991) are compared with the codes of the
converter deck body of convert_video run on the same inputs.

The bench leaves, in its run folder, parameters.json and four tables for plots:
model_residue.csv (every measured residue with its fit error), model_curve.csv (T),
model_linearity.csv (DNL and INL a code) and model_spectrum.csv (dB below the signal a bin).

Results
-------

The figures below come from the model bench in the `.ci/run` of commit aa34ee3, one run a
corner, in video, with the MDAC core extracted and the other blocks on their schematics. The
model's own figures use the noise estimate above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - SNDR (dB), limit 55, stretch 58
     - 60.29
     - 60.52
     - 60.22
     - 60.15
   * - largest DNL (LSB), limit 0.5
     - 0.195
     - 0.369
     - 0.211
     - 0.242
   * - largest INL (LSB)
     - 0.340
     - 0.306
     - 0.318
     - 0.291
   * - code difference, model to transistors (LSB), limit 2
     - 0
     - 0
     - 0
     - 0
   * - transistor codes / model codes at codes 32 and 991
     - 29, 989 / 29, 989
     - 30, 990 / 30, 990
     - 29, 990 / 29, 990
     - 28, 989 / 28, 989
   * - g_1 / g_2
     - 3.0036 / 2.9989
     - 3.0014 / 2.9970
     - 3.0023 / 2.9982
     - 3.0049 / 2.9993
   * - DAC level spacing as a gain, 3 (L(c + 2) - L(c)) / Vref, averaged
     - 2.9972
     - 2.9971
     - 2.9970
     - 2.9969
   * - cycle-1 offset o_1 (mV)
     - -4.2
     - -3.4
     - -3.4
     - -5.2
   * - largest threshold error (mV)
     - +3.1
     - +3.1
     - +3.1
     - -4.9
   * - n_s / n_a (uV rms)
     - 136 / 561
     - 127 / 466
     - 152 / 585
     - 144 / 652
   * - largest residue fit error (mV)
     - 0.18
     - 0.13
     - 0.18
     - 0.20
   * - residue record / transistor conversion (minutes)
     - 9.9 / 4.1
     - 10.1 / 4.0
     - 8.8 / 3.8
     - 10.3 / 3.7

The DNL follows the interstage error, the gain of a cycle against the spacing of the DAC levels
that the later cycles assume. The later cycles amplify by 2.9970 to 2.9993 against spacings of
2.9969 to 2.9972, within 0.08 %, and cycle 1 by 3.0014 to 3.0049, 0.15 to 0.27 % above them.
The two benches split the residue differently: the mdac bench fits each cycle's gain with the
levels of cycle 1 and no offset of its own, while the model fits one set of levels, an offset
for cycle 1 and a gain for each, so their gains differ by up to 0.1 %. The interstage error,
which sets the DNL, is the figure to compare.

Every residue of the record, large ones included, lies within 0.20 mV of the fitted transfer at
every corner. Before the Cf reset held the outputs at vcm, the second residues of ±0.45 to
±0.75 V missed a cubic by up to 9.3 mV (Model DNL at ss_cold and ff_hot).

The threshold ramp reads din when q rises, so each threshold is read up to 2 mV high, far
inside the 133 mV that the redundancy absorbs.

The bench takes 13.3 to 14.6 minutes a corner on one core in CI, of which the residue record
takes 8.8 to 10.3 and the transistor conversion 3.7 to 4.1, with seven other runs on the
machine. That is over the 10 minutes it should take (ci_time in `signoff/pending`).

With tests/faults/dac_reference.patch applied to a copy of the project and the layout drawn
again, the model bench at tt read dnl_lsb = 11.47 and sndr_db = 15.00 in the fault run of the
same `.ci/run`. The residues then miss their fit by up to 122 mV, and the fitted levels carry
the 0.4 V error of the faulty unit.

Tests
-----

tests/test_model.py holds the model to known answers. Ideal parts give an SNDR within 0.5 dB
of the quantisation limit and a DNL below 0.1 LSB. A gain of 2.991 and of 2.997 in every cycle,
signal and DAC alike, gives the 171 |e| LSB of the architecture within the internal grid. A curve
0.5 % low at 0.7 V, with the +Vref/3 threshold 100 mV high, takes about 0.75 LSB from the code
at that threshold. Missing or garbled block results (a threshold, a noise total, a waveform, a
parameter) fail.

Simulator tolerance
-------------------

The residue record was sensitive to the simulator's tolerance. We ran its deck at tt again
outside CI with reltol = 1e-4 in place of the default 1e-3, once with the extracted OTA as Magic
writes it and once with its parallel fingers folded (the netlist that the models configuration
simulates). The two agreed within 0.05 mV on every residue. At the default tolerance the same
two netlists gave residues up to 17 mV apart and 0.34 and 0.69 LSB of DNL.

The scatter came from the trapezoidal rule, which rings on the floating plates at every switch
edge. With the output clamp of the Cf reset in place, scratch reruns of the tt record outside CI
gave these cycle-2 fit errors:

.. list-table::
   :header-rows: 1

   * - Integration and step
     - Cycle-2 fit errors (mV)
     - g_1 / g_2
     - Residue record (s, machine shared)
   * - trapezoidal, trtol 7, 5 ns (the configuration's)
     - -5.0 to +6.0
     - 3.0026 / 2.9899
     - 354
   * - trapezoidal, 1 ns step limit
     - -0.67 to +0.50
     - 3.0052 / 2.9975
     - 926
   * - Gear, trtol 7, 5 ns
     - -0.05 to +0.03
     - 3.0035 / 2.9984
     - 809

The residue deck therefore takes Gear integration. The mdac bench, run with the Gear option at ss_cold in video, gave 3.0011 / 2.9963
against the model's 3.0012 / 2.9964. The residue deck also leaves the comparators unstrobed:
pc comes after pe has fallen, so a decision cannot move a sampled residue, and a scratch rerun
at tt with and without the strobe agreed within 0.1 mV on every residue and gave the same DNL
(0.227 LSB), with 7 % fewer iterations.

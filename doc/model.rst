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

The figures below come from `signoff sim` runs of the model bench, one a corner, on commit
7836d1f in video, with the MDAC core extracted and the other blocks on their schematics. The
model's own figures use the noise estimate above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - SNDR (dB), limit 55, stretch 58
     - 60.47
     - 57.21
     - 60.24
     - 58.62
   * - largest DNL (LSB), limit 0.5
     - 0.342
     - 1.227 (missed)
     - 0.243
     - 0.763 (missed)
   * - largest INL (LSB)
     - 0.376
     - 1.275
     - 0.408
     - 0.798
   * - code difference, model to transistors (LSB), limit 2
     - 1
     - 0
     - 0
     - 2
   * - transistor codes / model codes at codes 32 and 991
     - 30, 991 / 30, 990
     - 30, 991 / 30, 991
     - 30, 991 / 30, 991
     - 28, 991 / 30, 991
   * - g_1 / g_2
     - 3.0049 / 2.9977
     - 3.0043 / 3.0247
     - 3.0029 / 2.9950
     - 3.0009 / 2.9852
   * - DAC level spacing as a gain, 3 (L(c + 2) - L(c)) / Vref
     - 2.9986
     - 3.0000
     - 2.9974
     - 2.9925
   * - cycle-1 offset o_1 (mV)
     - -8.9
     - -4.9
     - -4.6
     - -7.5
   * - largest threshold error (mV)
     - +3.1
     - +3.1
     - +3.1
     - -4.9
   * - n_s / n_a (uV rms)
     - 136 / 553
     - 127 / 455
     - 152 / 579
     - 144 / 658
   * - largest residue fit error (mV)
     - 6.7
     - 1.7
     - 5.3
     - 9.3
   * - bench run time (minutes)
     - 8.3
     - 8.3
     - 8.4
     - 8.8

The DNL follows the interstage error, the gain of a cycle against the spacing of the DAC levels
that the later cycles assume. At tt and ss_hot it is 0.2 % in cycle 1 and under 0.1 % later.
At ss_cold the later cycles amplify by 3.0247 against a spacing of 3.0000 (0.83 %), and at
ff_hot by 2.9852 against 2.9925 (-0.24 %), so model_dnl is missed there. This is the later-cycle
gain error that the mdac bench reports (`signoff/pending`, mdac_gain). At ss_cold it is the
whole cause, while at ff_hot 0.51 LSB remains with the later gain set to the spacing (failure
note Model DNL at ss_cold and ff_hot). The random comparator offsets of the fixed seed reach
-29 mV on the +Vref/3 comparator, so residues reach about 0.49 V and the curve T counts. The two benches split the
residue differently: the mdac bench fits each cycle's gain with the levels of cycle 1 and no
offset of its own, while the model fits one set of levels, an offset for cycle 1 and a gain for
each, so their gains differ by up to 0.4 %. The interstage error, which sets the DNL, is the
figure to compare.

The largest residue fit error is 0.3 to 2.1 mV over the corners for the points whose ideal
residue lies within Vref/2, and 1.3 to 9.3 mV for the second residues of +-0.45 to +-0.75 V,
which a cubic does not follow. Those come after first residues of +-0.25 to +-0.34 V, and we
suspect the unfinished Cf reset there too, but have not shown it. The curve T is therefore a
smooth estimate over the large residues, not an exact one.

The threshold ramp reads din when q rises, so each threshold is read up to 2 mV high, far
inside the 133 mV that the redundancy absorbs.

The bench takes 8.3 to 8.8 minutes a corner on one core, of which the residue record takes 291
to 314 s and the transistor conversion 170 to 185 s, with other simulations sharing the machine.

With tests/faults/dac_reference.patch applied to a copy of the project and the layout drawn
again, the model bench at tt read dnl_lsb = 12.49 and sndr_db = 14.85 (`signoff sim` on commit
3fe682d). The residues then miss their fit by up to 129 mV, and the fitted levels carry the
0.4 V error of the faulty unit.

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

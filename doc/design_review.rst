Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked cases by hand and by calculation, with no simulation, and
reported only faults that they could show. A second reading of the plan and the specification
followed, again without simulation. Each finding below has its failing case, its severity, the fix
taken, and the test or run that covers it. Where that test needs corners or layout that do not
exist yet, the pending row that stands for it is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A residue gain error of 0.25 % moves each first-digit transition by 171 ε = 0.43 LSB, and
       with MIM mismatch the model's DNL passes 0.5 LSB for about two seeds in three while the
       ±0.3 % gain row still passes.
     - high
     - Gain error budget of 0.10 % in every cycle at every corner. The OTA aims at 80 dB with long
       channels.
     - ``ota_loop`` prints ``gain_db``. The model test with the gain forced to 2.991 and 2.997 is
       pending with the model (``model`` in signoff/pending).
   * - R2
     - 0.3 fF between a summing node and an output adds 0.15 % of gain error in the extracted
       core, and mirroring does not cancel it.
     - medium
     - Extracted coupling budget of 0.03 %. The layout shields the summing nodes.
     - Pending with the drawn core (``layout`` in signoff/pending).
   * - R3
     - Eight stills conversions at every corner cost 16 to 39 min of one core each, so CI would
       take up to an hour.
     - medium
     - Stills at every corner on four inputs, eight inputs at typical only, startup in video
       mode first, 5 ns maximum step, only measured nodes saved.
     - CPU time of each bench in the README, from the CI run that measured it.
   * - R4
     - At ss_cold a standard-threshold gate near 0.9 V has 0.72 V of drive against a threshold of
       0.93 V, so a 4/0.15 switch has megohms of resistance.
     - high
     - Every switch between 0.6 and 1.2 V is low-threshold (``mdac_array``, ``cmp_mux``,
       ``cmfb``).
     - ``convert_video`` at ss_cold. The on-resistance sweep at ss_cold and ss_hot is pending
       (``switch_sweep`` in signoff/pending).
   * - R5
     - In amplify the summing nodes and vcmfb touch only capacitors, so the operating point of
       the loop bench is singular or pulled to 0 V and its margins mean nothing.
     - high
     - ``ota_loop`` takes its bias point from a transient settled in amplify, holds those nodes
       through 1 TΩ at the transient's values, and fails if the operating point moves by more
       than 5 mV.
     - The planted CMFB polarity slip must fail ``ota_pm_cm``.
   * - R6
     - A 5 ns Cf reset with τ ≈ 2 ns at ss_cold leaves 8 % of the residue on Cf, so cycles 2 to
       7 amplify by 3.08, while a bench of cycle 1 alone sees nothing.
     - high
     - pz lasts at least 20 ns (80 ns in stills). The mdac bench prints the gain of cycle 1 and of
       cycle 2, which follows a resample phase.
     - ``mdac_gain`` at every corner in both modes.
   * - R7
     - After the supply ramp the CMFB sense capacitors hold 0 V, and with refresh tied to amp and
       res nothing refreshes during reset, so the first conversion is wrong.
     - high
     - p1 and p2 toggle at every clock edge, reset included, and the sense capacitors are preset
       while rst_n is low.
     - ``startup`` at every corner, which also prints the output common mode at the first pa.
   * - R8
     - The four-input comparator weighs the signal and threshold pairs at different common modes,
       so an input common mode of 0.85 or 0.95 V moves the ±2Vref/3 thresholds by 80 to 100 mV.
     - medium
     - Input common-mode window of 0.90 ± 0.02 V and a threshold error budget of 100 mV. The
       first comparator moved its outer trip points by twice the common-mode offset, so each input
       device now has its own degeneration resistor to the shared tail.
     - Project rows ``comp_cm_window`` (the +2Vref/3 offset at 0.88 and 0.92 V, within ±50 mV)
       and ``convert_cm_window`` (``convert_video`` at those common modes), both at ss_cold.
   * - R9
     - Inputs spread evenly over ±0.8 V clamp at full scale, so an ideal converter reads 0.43 LSB
       and one with a 3 LSB offset fails the 2 LSB row.
     - medium
     - DC inputs at code centres within ±0.75 V, and a rail code fails the bench.
     - ``tests/test_measure.py``: an ideal quantizer reads 0.0 LSB with and without a 3 LSB offset.
   * - R10
     - (S × 2557) >> 16 is one code off for 148 reachable S, and a logical shift turns every
       negative S into full scale.
     - medium
     - Code = clamp(512 + ((S × 654621) >>> 24), 0, 1023) with a signed 35-bit product.
     - ``logic_bench`` sweeps every reachable S.
   * - R11
     - After reset the sequencer reads a c8 that was never converted and gives a done.
     - medium
     - A valid flag set by the first c1 capture, and no done before the first whole conversion.
     - ``logic_reset`` and the reset test of the logic bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A straight-line residue gain hides OTA compression. With the +Vref/3 threshold 100 mV high,
       a residue jumps from +0.7 V to -0.1 V, and 0.5 % of compression at 0.7 V is 0.75 LSB of DNL
       that the model would not see.
     - medium
     - The mdac bench forces the digits so that residues reach ±0.75 V. The model must take the
       measured residue curve at each corner and random comparator offsets.
     - ``mdac`` prints the fit error of each point. The model part is pending (``model``).
   * - S2
     - CMFB refresh switches that follow the clock join the outputs a nanosecond or two before pe
       samples the residue, and again before pa falls.
     - medium
     - clkgen moves p1 and p2 only after pe or pa has fallen, once per clock, and holds them still
       for the rest of the period.
     - clkgen timing at tt, ss_cold and ff_hot (doc/clkgen.rst).
   * - S3
     - A start-up that leaves the common-mode loop latched gives four equal wrong codes, and a
       bench that compares the first code with a later one passes.
     - high
     - ``startup`` fails unless every later code is within 4 LSB of the input's ideal code, and it
       runs in both modes.
     - ``startup`` (video) and the project row ``startup_stills`` at every corner.
   * - S4
     - clkgen had no speed input, so one pz length cannot serve both modes, and neither cmfb nor
       clkgen received rst_n for the preset.
     - medium
     - clkgen takes speed and rst_n and gives pst to cmfb. rst_n must stay low for at least two
       clocks after vdd settles, and vdd must take at least 5 µs to ramp up.
     - ``startup`` releases rst_n two clocks after a 5 µs ramp.

Review of the first cut
-----------------------

The first cut converted at every corner on the schematic. It was then read and simulated by
reviewers outside the project, in block and converter runs of their own, and the plan was
revised. Their findings, the fixes taken and what now covers each:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At 1.62 V with the outputs at 1.30 and 0.50 V the PMOS cascode is in triode at ss_hot,
       so the OTA gives 41 dB at ±0.4 V a side and the mdac gain reads 2.9817.
     - high
     - Gain-boosted PMOS cascodes, whose boosters take a low-Vt PMOS pair on an NMOS mirror so
       that the cascode gate can sit at 0.27 V, L = 4 NMOS cascodes and sinks, and folding
       sources at W/L = 20 (Vdsat 0.088 V at ss_hot).
     - Project row ``ota_gain_swing`` (79 dB at ±0.4 V a side, every corner, both modes) and
       ``mdac_gain``.
   * - F2
     - In the Cf reset (pz high, pa open) the OTA closes on itself with 35 to 39° of margin,
       and the first boosted OTA rang there. The folding current was 0.9 of the tail.
     - high
     - Tail cut to 25 µA, folding sources at 1.3 times the tail, 50 fF on each output, and
       later a clamp that holds the outputs at vcm while pz is high, so the reset loop drives
       the clamp and cannot ring.
     - Project row ``ota_reset_pm`` (45° at every corner, both modes).
   * - F3
     - At xtrtol = 7 one 2.4 ns step set two NOR latches of clkgen with their set inputs at 0 V,
       and the input was sampled twice (112.5 LSB).
     - high
     - clkgen holds no state. The sequencer registers first, samp_held, res_held and the
       refresh parity at each clock edge.
     - ``clkgen`` bench rows, ``logic_bench``, ``convert_cm_window``. The failing case read the
       same codes at trtol 1 (Phase generator).
   * - F4
     - The CMFB toggle flip-flop changed state with its clock steady.
     - medium
     - The refresh parity is a register of the sequencer.
     - Project row ``clkgen_refresh`` (one p1/p2 swap in every period).
   * - F5
     - A stateless clkgen that gates the raw clock with a word arriving later replays the
       previous boundary after each edge.
     - high
     - The clock no longer enters clkgen. Each boundary starts from the change of the
       registered word.
     - Project rows ``clkgen_order`` and ``clkgen_order_gap``.
   * - F6
     - The mdac deck needed 24 Newton iterations a time point, and a stills run took over an
       hour.
     - high
     - The cause was two groups of behavioural sources on PWL nodes. The deck now drives its
       inputs and thermometer lines from PWL sources.
     - Run times of ``mdac`` in the README.
   * - F7
     - A one-cell extracted core shows only its ports, so ota_loop can no longer break its
       loops.
     - high
     - The core is drawn as three abutting leaves.
     - ``core_ota_pm_dm`` and ``ota_loop`` on the extracted leaves.
   * - F8
     - Finite gain at 76 dB, settling and coupling add to 0.12 %, over the 0.10 % budget.
     - medium
     - OTA of at least 79 dB at swing at every corner.
     - ``ota_gain_swing``, ``mdac_gain``.
   * - F9
     - A lowered output common mode moves the residue decisions off the ladder's 0.90 V.
     - medium
     - The output common mode stays within 11 mV of vcm at every corner, so the existing
       comp_cm_window points at 0.88 and 0.92 V bound it.
     - ``ota_loop`` prints ``out_cm_mv``.
   * - F10
     - On a fresh Python ``make test`` stops at a missing pytest, and ``make convert`` prints no
       codes.
     - medium
     - ``make test`` installs requirements.txt, and ``make convert`` prints the code table.
     - ``.ci/run`` in a fresh clone with an empty HOME.
   * - F11
     - The CMFB fault swapped two nets, which the bias-point guard stops, so pm_cm never moved.
     - medium
     - No single wiring slip turns this common-mode loop positive with the outputs still
       linear, since every node that the CMFB can reach moves the outputs the same way. The
       fault exchanges vcmfb and vbref on the sense capacitors and refresh switches, so the
       refresh corrects with the wrong sign. The outputs run to 1.76 V, the operating point
       still matches the transient, and with no common-mode loop gain left ``ota_pm_cm`` has
       no figure and fails.
     - The ``cmfb_polarity`` fault.
   * - F12
     - The latch of the last res period only worked because the bridges delay res by 2.5 ns.
     - medium
     - Removed with F3.
     - As F3.
   * - F13
     - The assembled core had no port labels, so it was never extracted or checked by LVS.
     - low
     - Ports labelled in its top cell, a vcm strap, converter decks on its extraction.
     - ``lvs:mdac_core``, ``mdac_gain``.
   * - F14
     - A 50 ns supply ramp, or changing speed with rst_n high, spoiled the first conversion.
     - medium
     - vdd ramps in at least 5 µs; speed changes only with rst_n low, held 3 µs.
     - ``startup``; speed-change runs at tt outside CI.

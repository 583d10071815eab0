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
       clocks after vdd settles.
     - ``startup`` releases rst_n two clocks after vdd settles.

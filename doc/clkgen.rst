Phase generator
===============

clkgen turns the sequencer's enables (samp, amp, res) into the switch phases of the MDAC, the
strobe of the sub-ADC and the refresh phases of the CMFB. Every delay comes from kit devices:
inverter chains, res_high_po resistors into gate capacitors, and a timer for the Cf reset whose
length speed selects.

Operation
---------

At the end of each sampling phase pe falls first, pc strobes the comparators, ps or pr falls, pz
holds Cf in reset for a timed interval and pa rises. At the amp to res edge pa falls before pe
and pr rise. pc rises only at the end of a sampling phase and falls when pa rises or with the
clock. p1 and p2 toggle once per clock period, about 5 ns after each rising clock edge and after
pe or pa has fallen, in every step including reset, so that the CMFB refresh capacitors are
still near every sampling instant. pst is high while rst_n is low and presets the CMFB sense
capacitors. rst_n must stay low for at least two clocks after vdd settles.

Timing
------

The figures below come from block runs of clkgen in scratch decks driven through the sequencer
in d_cosim, with 1 pF on each main phase line and 100 fF on pc, p1/p2 and pst. They were run
outside CI and are not repeated by it. Times are in ns at half supply, from the samp to amp
boundary.

.. list-table::
   :header-rows: 1

   * - Interval
     - tt video
     - ss_cold video
     - ss_hot video
     - ff_hot video
     - tt stills
     - ss_cold stills
     - ss_hot stills
     - ff_hot stills
   * - pe fall to pc rise
     - 0.42
     - 0.89
     - 0.60
     - 0.28
     - 0.42
     - 0.89
     - 0.60
     - 0.29
   * - pc rise to ps or pr fall
     - 1.9
     - 2.7
     - 2.6
     - 1.6
     - 1.9
     - 2.7
     - 2.6
     - 1.6
   * - pz after ps fall
     - 25.9
     - 22.2
     - 29.0
     - 25.0
     - 96.9
     - 83.9
     - 108.7
     - 93.1
   * - pz pulse after res
     - 24.9
     - 20.5
     - 27.4
     - 24.2
     - 95.6
     - 81.9
     - 106.7
     - 92.2
   * - enable to pa rise
     - 32.2
     - 31.6
     - 37.2
     - 30.1
     - 103.1
     - 93.3
     - 116.8
     - 98.2
   * - pa fall to pe and pr rise
     - 2.9
     - 4.0
     - 3.9
     - 2.5
     - 2.9
     - 4.0
     - 3.9
     - 2.5
   * - p1/p2 toggle after the clock edge
     - 5.6
     - 7.4
     - 6.3
     - 4.8
     - 5.6
     - 7.5
     - 6.3
     - 4.8

The slow and hot corner, not the cold one, gives the longest boundary (37 ns of the 40 ns
allowed in video). In stills pa rises up to 117 ns after the enable, which takes about 17 ns
from the 900 ns settling budget. These runs came before the strobe was gated with pab
(doc/failures/clkgen-strobe-at-amp-end.md), which changes no interval in the table because pa is
low until the strobe has ended.

Phase generator
===============

clkgen turns the sequencer's registered phase state into the switch phases of the MDAC, the
strobe of the sub-ADC and the refresh phases of the CMFB. It holds no state. It contains gates,
delay elements (a res_high_po resistor into gate capacitance, sensed by an inverter), a timer for
the Cf reset whose length speed selects, and the phase drivers. The clock does not enter clkgen.

The sequencer registers the phase state at each rising clock edge. Its word describes the period
that begins and the one that has just ended, so every boundary starts when that word changes, and
no gate combines the raw clock with a word that arrives later. In simulation the bridges delay the
word by about 2.75 ns after the clock edge, and on the routed sequencer the outputs follow the
clock pin by 0.64 to 2.51 ns (Sequencer output delay, below). The whole boundary moves by that
delay, and its order does not depend on it.

Inputs
------

.. list-table::
   :header-rows: 1

   * - Input
     - High in
     - In reset
   * - samp, amp, res
     - the step of the period that begins
     - samp
   * - first
     - the first period of a step (samp after res, and every amp), whose start ends a sampling
       phase with a decision
     - low
   * - samp_held
     - periods with samp now or in the period just ended
     - high
   * - res_held
     - periods with res now or in the period just ended
     - low
   * - parity
     - every other period, in reset too
     - toggles
   * - speed
     - video (250 kS/s)
     -
   * - rst_n
     - normal operation
     - low

The outputs are unchanged: ps, pe, pr, pa, pz with their complements driven for about 1 pF each,
and pc, p1/p2 with complements, pst/pstb for about 100 fF.

Operation
---------

At the end of each sampling phase (samp or res) the order is:

1. first rises, which starts the boundary timer. Where amp rises, pe falls at once.
2. pc rises once pe is below about 0.5 V. At the c8 decision, where res ends in samp, pe stays high and
   pc rises at once.
3. pc_late, pc delayed by about 2 ns, ends the hold of ps or pr. samp_held and res_held keep the
   sampling switch of the period just ended on until then.
4. pz rises once pr has fallen (after the sample step it is already high). The timer ends it in
   amp only, because pz stays high through the whole sample step.
5. pa rises once pz is seen low and a further delay has passed. pc falls with the timer, before pa
   rises.

At the amp to res edge amp falls and pa follows at once. pe and pr rise only when pa and its
delayed copy (about 2.5 ns) are both low. At res to samp, ps rises when pr and its delayed copy are
both low, and pz rises when pr has fallen.

A sampling switch must stay on into the next period until the strobe has been seen. The hold ends
at pc_late, and the timer output keeps it ended for the rest of the period, because pc_late falls
only after the timer output has risen. samp_held and res_held do not change at the edge where a
hold begins, so each gate of the hold sees only one of its inputs move at that edge.

p1 and p2 follow parity through a delay of a few ns, so they move after pe or pa has fallen at the
same edge, and each waits for the other to be low as driven. parity keeps toggling through reset,
so the CMFB is refreshed there too. pst is high while rst_n is low and presets the CMFB sense
capacitors. rst_n must stay low for at least two clocks after vdd settles.

The first cut held this state in clkgen itself, in two NOR latches for the sampling switches, a
NAND latch for the last res period and a six-NAND toggle flip-flop for the refresh parity. Coarse
time steps set the latches and moved the flip-flop with its inputs idle (clkgen: latches set by
coarse time steps), so the state now lives in the sequencer's registers.

Timing
------

The figures below come from ``signoff sim`` runs of the ``clkgen`` bench on the schematic. The
bench drives clkgen through the sequencer in d_cosim and the same bridges as adc_top, with 1 pF on
each main phase line and its complement and 100 fF on pc, p1/p2 and pst. It runs four clocks of
reset, one conversion and three steps of the next. Times are in ns at half supply. The boundary is
taken from the rising clock edge to the rise of pa, so it includes the bridge delay. The Cf reset
is the time pz stays high after ps or pr has fallen. The stills columns were run again on commit
866120b, which lengthened the stills reset.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt video
     - ss_cold video
     - ss_hot video
     - ff_hot video
     - tt stills
     - ss_cold stills
     - ff_hot stills
   * - Shortest gap in the boundary order
     - 0.55
     - 0.92
     - 0.82
     - 0.38
     - 0.55
     - 0.93
     - 0.39
   * - Clock edge to pa rise, longest
     - 37.1
     - 35.9
     - 42.2
     - 34.9
     - 313.0
     - 275.7
     - 302.4
   * - Cf reset, shortest
     - 26.9
     - 22.6
     - 29.4
     - 26.0
     - 250.8
     - 212.3
     - 244.9
   * - pa fall to pe or pr rise
     - 2.67
     - 3.88
     - 3.67
     - 2.34
     - 2.73
     - 3.82
     - 2.48
   * - Shortest pulse on a phase line
     - 26.9
     - 22.6
     - 29.1
     - 26.0
     - 250.8
     - 212.3
     - 244.9
   * - Largest excursion outside the rails (V)
     - 0.096
     - 0.119
     - 0.086
     - 0.100
     - 0.137
     - 0.110
     - 0.154

Every run had every phase crossing in the expected order, pst following rst_n, and p1 and p2
swapping once in every clock period without overlap and after pe or pa had fallen.

The shortest pulse on any line is the Cf reset in every run. When pc starts to rise (10 % of the
supply), pe has fallen to 0.42 V at ff_hot, 0.24 V at tt and 0.06 V at ss_cold in video. The slow and hot corner gives the
longest boundary, 42 ns from the clock edge or 39 ns from the change of the word. pa falls 0.8 ns
after the next change of the word, so amplify still lasts 211 ns there. The 40 ns limit is set for
ss_cold, where the boundary is 36 ns. The Cf reset is shortest at ss_cold, where the timer is
shortest and the gates before it are slowest. The video timer is sized for 22.6 ns there, against
the 20 ns needed. The stills timer gives 212 ns there against the 80 ns needed, because the OTA
at a quarter bias takes about 200 ns to slew back from a residue and stop ringing (see the note on
the later-cycle gain on the extracted core).

p1 and p2 start to move 3.2 to 7.2 ns after parity changes, the delay differing with the direction
of the change, and at least 2.7 ns (ff_hot) after pe or pa has fallen at the same edge.

Sequencer output delay
----------------------

The clock-to-output delays below come from a ``signoff sim`` run of the ``flow`` bench on commit
af8b256. The bench takes the sequencer through the stock OpenROAD flow on sky130hd and times the
routed layout with extracted parasitics and a 5 % derate. The delays run from the rising edge at
the clk pin, clock tree included, to each output pin with 20 fF of load.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - slow (ss, 1.60 V, 100 C)
     - fast (ff, 1.95 V, -40 C)
   * - Longest clock to output (samp)
     - 2.51
     - 0.86
   * - Spread of the phase-state word, earliest bit to latest
     - 0.74
     - 0.22

clkgen's first delay is the shortest time from a change of the word to the first phase line
crossing half supply. A scratch script outside CI read it from the records of ``signoff sim`` runs
of the ``clkgen`` bench in video on commit e6c06f6, on the schematic. It is 0.75 ns at ss_hot and
0.36 ns at ff_hot, both for pc at the c8 decision, where pc rises at once. At the other boundaries
pe, pa or their complements move first, after 0.93 ns at ss_hot and 0.59 ns at ff_hot. The project
simulates no fast cold corner, so ff_hot stands for the flow's fast one.

The first delay does not exceed the clock-to-output delays at either corner. Because the clock does
not enter clkgen, the absolute delay only shifts the boundary, and the 2.75 ns of the bridges in
simulation is longer than the routed sequencer gives at the slow corner. What the first delay must
cover is the spread of the word, which the bench does not model, since its bridges drive every bit
at the same instant. It covers the spread at the fast corner (0.36 against 0.22 ns) and only just
at the slow one (0.75 against 0.74 ns). The 0.75 ns case is pc at the c8 decision, where pc is the
AND of first and samp, which both rise, so a late bit delays pc and cannot make it glitch. At every
other boundary the first delay at ss_hot (0.93 ns) exceeds the spread.

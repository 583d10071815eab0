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

1. first rises. Where amp rises, pe falls at once.
2. pc rises once pe is below about 0.5 V. At the c8 decision, where res ends in samp, pe stays high and
   pc rises at once.
3. hold_end, the strobe condition delayed by about 2 ns, ends the hold of ps or pr and starts the
   boundary timer. samp_held and res_held keep the sampling switch of the period just ended on
   until then.
4. pz rises once pr has fallen (after the sample step it is already high). The timer ends it in
   amp only, because pz stays high through the whole sample step.
5. pa rises once pz is below about 0.5 V and a further delay has passed, which is longer in stills.
   pc falls with the timer, before pa rises.

At the amp to res edge amp falls and pa follows at once. pe and pr rise only when pa and its
delayed copy (about 3 ns) are both low. At res to samp, ps rises when pr and its delayed copy are
both low, and pz rises when pr has fallen.

A sampling switch must stay on into the next period until the strobe has been seen. The strobe
condition without the timer (go, first and pe seen low, or the c8 decision) stays high for the
rest of the period, so its delayed copy hold_end ends the hold and keeps it ended. The timer output
also holds it. Both fall 1.8 ns (ff_hot) to 3.8 ns (ss_cold) after first falls at the next edge,
which keeps the switches off while the held bits of the word settle (Word skew, below).
samp_held and res_held do not change at the edge where a hold begins, so each gate of the hold
sees only one of its inputs move at that edge.

p1 and p2 follow parity through a delay of a few ns, so they move after pe or pa has fallen at the
same edge, and each waits for the other to be low as driven. parity keeps toggling through reset,
so the CMFB is refreshed there too. pst is high while rst_n is low and presets the CMFB sense
capacitors. rst_n must stay low for at least two clocks after vdd settles, and vdd must take at
least 5 µs to ramp up. After a faster ramp the first conversion fails, because the bias lines take
microseconds to settle. speed and the clock change only while rst_n is low, and rst_n then stays
low for at least 3 µs (datasheet, Modes).

The first cut held this state in clkgen itself, in two NOR latches for the sampling switches, a
NAND latch for the last res period and a six-NAND toggle flip-flop for the refresh parity. Coarse
time steps set the latches and moved the flip-flop with its inputs idle (clkgen: latches set by
coarse time steps), so the state now lives in the sequencer's registers.

Cf reset timer
--------------

The video limits leave a narrow window for pz. It must last at least 20 ns after ps or pr falls,
while the boundary, which adds the bridge delay, the strobe and hold before pz and the pz to pa
gap after it, must end within 40 ns. Those additions take 6.8 ns at ff_hot and 10.6 ns at ss_cold,
so pz may vary by a factor of about 1.45 over every corner, crossed ones included. The res_high_po
sheet resistance alone moves by 1.34 between its low and high corners, so the rest of the timer
must add almost nothing to the spread.

The timer is an inverter driving 258 µm of res_high_po (0.35 µm wide) into a gate capacitor of
PMOS (W/L = 5/4 µm, source, drain and body on vdd) and NMOS (3/4 µm, on vss), sensed by an
inverter with a strong pull-down (W = 3 µm NMOS, 0.64 µm PMOS). The PMOS share is in inversion
while the node is low and falls away sooner with a slow PMOS, and the NMOS share turns on sooner
with a fast NMOS. The split between them and the detector were chosen by sweeping the timer alone
over the eleven corners for the widest margin on both limits. An NMOS switch empties the
capacitor whenever the timer is idle, so each run starts from 0 V. Without it the stills node did
not discharge within a period, and the reset after a res period came out shorter than after reset
(clkgen: pz timer spread over corners).

The timer starts at hold_end, not at first. Where it started at first, the gates between first
and the fall of ps or pr (4.6 ns at ss_cold) came off the reset at the slow corners, and the
slowest corners also have the high poly. The phase drivers give edges under 1 ns at ss_cold, and
in video pa waits only for pz below 0.5 V and a short delay, which leaves 1.3 ns (ff_hot) to
2.5 ns (ss_cold) between them. Both shorten what the boundary adds to pz. Stills keeps a longer
gap (2.2 to 4.4 ns), since its boundary has time to spare (clkgen: pz to pa gap merged by the
stills time step).

The stills timer has nine times the capacitance and 318 µm of resistor. Its reset is at least
250 ns at the four corners, because at a quarter bias the OTA slews back from a residue for about
70 ns and then rings for about 120 ns more.

Timing
------

The figures below come from ``signoff sim`` runs of the ``clkgen`` bench on the schematic, on
commit 7df50f9. The bench drives clkgen through the sequencer in d_cosim and the same bridges as
adc_top, with 1 pF on each main phase line and its complement and 100 fF on pc, p1/p2 and pst. It
runs four clocks of reset, one conversion and three steps of the next. The word reaches clkgen with
the skew of the routed sequencer (Word skew, below). Times are in ns at half supply. The boundary
is taken from the rising clock edge to the rise of pa, so it includes the bridge delay. The Cf
reset is the time pz stays high after ps or pr has fallen.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt video
     - ss_cold video
     - ss_hot video
     - ff_hot video
     - tt stills
     - ss_cold stills
     - ss_hot stills
     - ff_hot stills
   * - Shortest gap in the boundary order
     - 0.51
     - 0.85
     - 0.76
     - 0.39
     - 0.54
     - 0.85
     - 0.77
     - 0.39
   * - Clock edge to pa rise, longest
     - 34.7
     - 37.0
     - 41.4
     - 30.8
     - 298.8
     - 287.6
     - 346.8
     - 266.4
   * - Cf reset, shortest
     - 27.0
     - 26.4
     - 31.7
     - 24.0
     - 288.8
     - 273.7
     - 334.8
     - 258.2
   * - pa fall to pe or pr rise
     - 2.93
     - 3.96
     - 3.76
     - 2.58
     - 2.47
     - 3.45
     - 3.70
     - 2.29
   * - Shortest pulse on a phase line
     - 26.8
     - 26.4
     - 31.7
     - 23.9
     - 288.8
     - 273.7
     - 334.8
     - 258.4
   * - Largest excursion outside the rails (V)
     - 0.084
     - 0.111
     - 0.090
     - 0.098
     - 0.134
     - 0.110
     - 0.121
     - 0.154
   * - Largest glitch on a quiet line (mV)
     - 1.1
     - 0.6
     - 0.8
     - 1.4
     - 1.2
     - 0.7
     - 0.5
     - 1.9

Every run had every phase crossing in the expected order, pst following rst_n, and p1 and p2
swapping once in every clock period without overlap and after pe or pa had fallen.

The shortest pulse on any line is the Cf reset or its complement in every run. When pc starts to
rise (10 % of the supply), pe has fallen to 0.09 V at ff_hot, 0.02 V at tt and 0.00 V at ss_cold
in video. The 40 ns limit is set for ss_cold, where the boundary is 37.0 ns. The slow and hot
corner is the longest, 41.4 ns from the clock edge or 38.7 ns from the change of the word, because
it has both the high poly at its hottest and the slowest gates. pa falls less than 1 ns after the
next change of the word, so amplify still lasts about 212 ns there. In stills the boundary takes
at most 347 ns (ss_hot), which leaves 650 ns of the 1 µs period for amplify.

p1 and p2 start to move 3.5 to 7.2 ns after parity changes, the delay differing with the direction
of the change, and at least 3.1 ns (ff_hot) after pe or pa has fallen at the same edge.

Word skew
---------

The sequencer's outputs do not change at the same instant. On the routed layout they change up to
0.74 ns apart at the slow corner and 0.22 ns at the fast one (Sequencer output delay, below). The
bench therefore delays each bit of the registered word by its own amount behind the sequencer, at
every corner, as a share of the slow corner's spread:

.. list-table::
   :header-rows: 1

   * - Bit
     - Delay (share of 0.74 ns)
   * - first, amp
     - 0
   * - parity
     - 0.3
   * - samp
     - 0.5
   * - samp_held
     - 0.8
   * - res_held
     - 0.9
   * - res
     - 1

This order is the one that could hurt. With res late after amp has fallen, pz could rise between
the fall of pa and the rise of res, and with samp_held or res_held late after first has fallen, ps
or pr could rise again once the hold ends. The bench parameter skew sets the spread, and a negative
value reverses the order. The bench also reports the largest excursion of any phase line from its
rail in a clock period in which that line does not switch, which finds a partial glitch that never
reaches half supply.

.. list-table::
   :header-rows: 1

   * - Run (video, commit 7df50f9)
     - Order errors
     - Largest glitch (V)
   * - ff_hot and ss_hot, skew 0.74 ns
     - 0
     - 0.0014
   * - ff_hot and ss_hot, skew -0.74 ns (reversed)
     - 0
     - 0.0013
   * - ff_hot, skew 1.5 ns
     - 0
     - 0.0014
   * - ff_hot, skew 2.5 ns
     - 0
     - 0.71 (pr, at the edge from the c8 period to the second sample period)
   * - ss_hot, skew 2.5 ns
     - 0
     - 0.0007

No phase glitches and the order holds at the routed spread in either order, so clkgen needed no
change for it. The first partial glitch appears between 1.5 and 2.5 ns of spread at ff_hot, where
res_held falls 2.25 ns after first and the hold has already ended 1.8 ns after first. The reversed
order delays first and so the whole boundary, by 0.75 ns (42.2 ns at ss_hot).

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

Because the clock does not enter clkgen, the absolute delay only shifts the boundary, and the
2.75 ns of the bridges in simulation is longer than the routed sequencer gives at the slow corner.
The spread of the word is modelled in the bench (Word skew). Applying the slow corner's spread at
every corner covers the fast one, where the routed spread is 0.22 ns and clkgen is fastest. Over
the runs at the four corners and the seven crossed ones (Crossed corners), the first phase line
crosses half supply 0.42 ns (ff_cold_passives_high) to 0.93 ns (ss_hot) after the first bit of the
word changes.

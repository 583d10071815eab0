rajcyclicradix: 10-bit cyclic ADC for column readout
=====================================================

rajcyclicradix is a fully differential 10-bit cyclic analog-to-digital converter for the
column readout of a CMOS image sensor on SKY130 with 1.8 V devices. One multiplying DAC
(MDAC) amplifies the residue by 3 in each cycle, and a six-level sub-ADC of five comparators
resolves it, so every cycle carries one bit of redundancy. The sequencer adds the eight digits
with radix-3 overlap-and-add and gives an offset-binary code with a done strobe.

Features
--------

- 10 bits, offset binary, one code per 16 clock periods
- 250 kS/s video mode (4 MHz clock) and 62.5 kS/s stills mode (1 MHz clock, a quarter of
  the amplifier bias)
- ±0.8 V differential input around a 0.90 V common mode
- 1.62 to 1.98 V supply, -40 to 85 C
- comparator thresholds may be off by up to Vref/6 with no missing code
- stateless phase generator: every state of the conversion is held in the sequencer's
  registers

Pins
----

=============  =========  ===========================================================
Pin            Direction  Use
=============  =========  ===========================================================
vdd, vss       supply     1.62 to 1.98 V
vinp, vinn     input      ±0.8 V differential around 0.90 ± 0.02 V
refp, refn     input      reference, 1.3 V and 0.5 V (Vref = 0.8 V differential)
ibias          input      10 µA into an NMOS diode
clk            input      4 MHz (video) or 1 MHz (stills), 50 % duty cycle
speed          input      1 for video, 0 for stills; changes only while rst_n is low,
                          which then stays low for at least 3 µs (Modes)
rst_n          input      asserted low; holds the sample step and presets the CMFB.
                          Low for at least two clocks after vdd settles, and vdd
                          takes at least 5 µs to ramp up (Electrical characteristics)
code[9:0]      output     offset-binary code, valid while done is high
done           output     one clock period high for each code
=============  =========  ===========================================================

Modes
-----

======  ========  ===========  ==========================  =============================
Mode    speed     clk          Conversion rate             Amplifier bias
======  ========  ===========  ==========================  =============================
video   1         4 MHz        250 kS/s                    full
stills  0         1 MHz        62.5 kS/s                   a quarter of the video bias
======  ========  ===========  ==========================  =============================

The Cf reset pulse follows the mode: at least 20 ns in video and 258 to 335 ns in stills over
the locked corners (clkgen bench on the schematic, commit 7df50f9). During the reset the MDAC
outputs are held at vcm, so the summing nodes start every amplify phase at vcm whatever the
previous residue was.

speed and clk change only while rst_n is low, and rst_n then stays low for at least 3 µs. The
bias lines, and vbref with them, move with speed, and while rst_n is low the CMFB is preset to
the new vbref. With rst_n high the switched-capacitor CMFB follows it only over many refresh
periods, so the first conversion after the change fails: at tt, with the input at the centre of
code 700, the first stills conversion after a change from video read 714 against 698, with
residues past ±Vref, and the first video conversion after a change from stills read 734. With
rst_n released 2.55 µs after a change to stills and 2.13 µs after a change to video, the first
conversion read 698 and 697, as the later ones did (``signoff sim`` runs at tt of a
speed-change deck outside CI, commit 8f86db3).

Operation
---------

A conversion is one sample step and seven amplify cycles, each step two clock periods long.
During the sample step the input is stored on the sampling capacitors (Cs, six half-units a
side) and the comparators decide the first digit. In each cycle the MDAC forms

    r(k) = 3 r(k-1) - (c/2) Vref,   c = 2n - 5,

where n is the number of the five comparators that tripped on r(k-1). The residue then goes
back to the comparators through the comparator multiplexer for the next digit. The sequencer
accumulates S = 3 S + c over the eight digits and gives

    code = clamp(512 + ((S × 654621) >> 24), 0, 1023).

Code and done for a conversion appear during the sample step of the next one. After reset
the first done comes 17 clocks after rst_n rises.

.. figure:: plots/timing.png

   One conversion at 250 kS/s: sampling phase ps, amplify phase pa, the differential residue
   at the OTA output, and done, which carries the code of the previous conversion.

The boundary at the end of every sampling phase runs in a fixed order, which the phase
generator times from the change of the sequencer's registered word:

1. pe falls (bottom-plate sampling instant).
2. pc strobes the five comparators.
3. ps or pr falls.
4. pz resets the feedback capacitors for at least 20 ns (80 ns in stills).
5. pa rises and the DAC half-units go to their references.

Residue transfer
----------------

.. figure:: plots/residue.png

   Residues of cycle 1 and of a later cycle against their inputs on the extracted leaves of
   the MDAC core (model bench), with each digit forced, 250 kS/s, typical corner. The grey lines are the ideal transfer over
   the range where each digit is decided; the later-cycle points beyond ±0.4 V come from digits
   forced outside that range to reach large residues.

Linearity and spectrum
----------------------

The static linearity and the spectrum come from the behavioural model
(``model/adc_model.py``), which takes the residue curves, DAC levels, comparator thresholds
and noise from block simulations at the same corner. Its noise is an estimate from .noise
analyses, because ngspice has no periodic noise analysis.

.. figure:: plots/linearity.png

   DNL and INL of the model at the four corners, from a ramp histogram.

.. figure:: plots/spectrum.png

   Output spectrum of the model for a coherent sine near full scale, typical corner.

Electrical characteristics
--------------------------

Each row below is a row of the specification or a project row, with its limit. The source
column says where each figure comes from:

- the assembled core's extraction: the mdac, converter and startup benches simulate mdac_core
  as it is placed, extracted as one cell, so the wiring where the leaves abut and the
  coupling between neighbouring leaves are in these runs;
- the leaves' extraction: the loop bench and the model's block runs place ota, cmfb and
  mdac_array apart, each from its own extraction, joined by the netlist's wires, because
  they break the loops and reach the summing nodes;
- the model, or the schematic.

In every run the blocks outside the core are schematics with estimated wire loads.

.. include:: datasheet_tables.rst

The startup rows ramp vdd, refp, refn and the input from 0 V in 5 µs with the bias current on
and the clock running, and release rst_n two clocks after vdd settles, so vdd must take at least
5 µs to ramp up. After a faster ramp the first conversion fails, because the bias lines take
microseconds to settle: vbnc charges about 10 pF of cascode gates from 2.5 µA.

The sequencer's logic is not counted in the power rows, which hold every analog block on
transistors; with the 40.8 µW of the routed logic the converter takes about 0.43 mW at
250 kS/s at the typical corner.

Layout
------

.. figure:: layout.png

   The MDAC core: the common-centroid capacitor array, the OTA and the CMFB as three abutting
   leaves. Every port is labelled in the assembled cell, and a third-metal strap below the
   core joins the array's vcm to the CMFB's.

# Comparator kickback on the shared bus

The first comparator placed the signal pair and the threshold pair directly on the clocked tail of the StrongARM latch. At each strobe the tail fell from about 0.96 V to ground and the channels of all four input devices formed afresh, each drawing a gate charge proportional to its own gate voltage. The five comparators share the signal bus, whose only capacitance is their own gates, while the taps carry 0.5 pF or more. With the input near -2Vref/3 the bus lines were pulled down by 0.26 V and 0.50 V during the decision, so the differential signal shrank by 0.24 V while the decision was taken. None of the four outer comparators tripped within 10 mV of its ideal threshold, while the middle one, whose kick is common mode, stayed within 6 mV.

We moved the two pairs into a static preamplifier (one shared tail of about 1 uA, PMOS triode loads) ahead of a single-pair StrongARM latch. The input channels now stay formed, and the latch kicks only the preamplifier outputs, which are equal at the trip point. At the -2Vref/3 trip point the bus lines now move by about 10 mV together and by 2 to 3 mV apart, mostly after the decision, and the five thresholds on the ladder fall within 1 mV of ideal at tt.

Grounding the input sources and switching the drains instead removed the kick as well, but the input devices then worked in deep triode with a few tens of mV across them, and the latch mismatch gave an offset sigma above 60 mV.

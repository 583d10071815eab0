# Comparator trip points moved by the residue common mode

The first preamplifier placed the signal pair and the threshold pair as four plain devices on one tail, side a carrying inn and thp and side b carrying inp and thn. Near 1 uA the devices work in weak inversion, so each side carries a sum of exponentials rather than a sum of gate voltages. The balance then sets inn against thn alone, and every outer trip point moved by twice the offset between the bus common mode and the ladder's 0.90 V. A DC sweep at tt gave the -Vref/3 and -2Vref/3 trip points 60 mV off at a bus common mode of 0.93 V and 120 mV off at 0.96 V, while the zero comparator stayed exact. During res the bus carries the OTA output, whose common mode sat between 0.91 and 0.97 V, so the outer decisions could be taken up to 140 mV from their thresholds, beyond the redundancy once the offset is added.

We now give each of the four input devices its own 175 kOhm poly resistor to the shared tail. With the resistors well above 1/gm the side currents differ by the difference of the two differences, whatever the two common modes. A second resistor-loaded stage restores a gain of 4 to 9 ahead of the StrongARM latch. The same sweep now gives trip errors of 13 to 27 mV at the outer thresholds for a common-mode offset of 70 mV at tt, ss and ff, which the redundancy of Vref/6 absorbs.

# Two-stage OTA with a first-stage CMFB

We tried a Miller two-stage OTA to reach 79 dB at ±0.4 V per side. The folded cascode stayed as the first stage, and a PMOS common-source stage with cascoded vcmfb sinks drove the outputs, so that a 1.3 V output left only one device between the output and a 1.62 V supply. The switched-capacitor CMFB can only act on the second stage, because every gate of the first stage reaches the outputs through an inversion and would turn the common-mode feedback positive. The first stage therefore needed a common-mode loop of its own. One finger copies of the output devices sensed midp and midn, and their summed current was mirrored onto the folding sources.

This did not work, for three reasons found in block runs of the OTA and its bias cell (schematic, tt, outside CI) and in the ota_loop bench run by hand:

- With every folding finger on the first-stage CMFB, its loop crossed over near 200 MHz against mirror poles near 160 MHz. With only two of fourteen fingers controlled, the output device current became a small difference of large currents, and a few percent of mirror error moved vcmfb by 40 mV at tt.
- With the OTA closed on itself, as in the Cf reset, the circuit has a second DC state. Outputs low take the inputs low and cut off the tail, the first stage then rises and turns off the output devices, and the outputs stay low. The operating point fell into it from a plain start, and it needs the preset to escape.
- The settling transient of ota_loop took 17 to 20 Newton iterations a time point against 3.5 for the folded cascode, and 1.5 us of it did not finish in 5 minutes. Breaking the first-stage loop brought this back to 4.6.

We went back to the folded cascode with gain-boosted PMOS cascodes (see the note on the gain at 1.3 V out).

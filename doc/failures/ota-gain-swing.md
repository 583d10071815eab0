# OTA gain lost at 1.3 V out on a 1.62 V supply

With plain cascodes the OTA has 82 dB at zero swing but 75 dB at ±0.4 V per side at tt, 55 dB at ss_cold and 41 dB at ss_hot (video), in block runs with the OTA and its bias cell alone. The DC operating points show the cause. At 1.62 V a 1.3 V output leaves 0.32 V for the PMOS folding source and its cascode. The vbpc generator holds the folding source at 0.27 V (0.33 V at ss_hot), so the cascode is left with 0.04 to 0.09 V and goes into triode. The NMOS cascode at 0.5 V out is also squeezed (0.16 V at ss_hot), because the sink Vds reaches 0.34 V. With the output common mode held by the CMFB, the differential gain follows the parallel combination of the two output resistances, so one output in triode pulls the whole gain down.

We tried gain-boosted PMOS cascodes. Each folding node was held at a replica level by a small NMOS pair with a PMOS mirror load and source followers ahead of it, and the vbpc and vbnc generators were set for 0.14 to 0.20 V and 0.24 V. In block runs the gain at ±0.4 V per side rose to 80.6 dB or more at every corner and in both modes, and the loop bench gave at least 79 deg (differential) and 63 deg (common mode).

In the mdac bench at tt the boosted OTA rang through the Cf reset. After a residue of 0.75 V the output still swung by ±0.05 V at the end of pz, the output common mode fell to 0.68 V, and the gain of cycle 2 came out at 3.019 against 2.993 with plain cascodes. The cause is not confirmed yet. The boosters carry 5 uA into roughly 0.25 pF of cascode gate, which suggests that they slew for some 25 ns after each large output step, longer than pz. The plain cascodes are back in place until the boosters are fast enough for the reset as well. The shortfall stays listed under mdac_gain and ota_gain_swing in the pending list.

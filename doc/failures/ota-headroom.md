# OTA gain lost at the edges of the output swing

The first cut ran 70 uA in each folding source and 32 uA in each output branch. The
folding sources sat at Vds = 0.19 V, below their Vdsat of 0.19 V, because the triode
device in the vbpc generator was too wide. Once that was corrected, the gain was 75 dB
at zero swing but only 57 dB at ±0.4 V per side, since four devices with a Vdsat near
0.19 V do not fit in the 0.5 V left between a 1.3 V output and the 1.8 V supply.

We halved the current density (same folding and sink sizes, 2.5 uA per bias finger),
doubled the cascode widths and moved the NMOS cascodes to L = 2. The Vdsat of every
stacked device is now 0.08 to 0.13 V. At tt the gain is 82 dB at zero swing, 81 dB at
±0.2 V and 75 dB at ±0.4 V. Settling still has a wide margin at the lower current.

At ss_cold the supply leaves only 0.32 V above a 1.3 V output, and the gain at ±0.4 V
is still near 57 dB. A larger swing needs gain boosting or a lower output common mode.

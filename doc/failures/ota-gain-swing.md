# OTA gain lost at 1.3 V out on a 1.62 V supply

With plain cascodes the OTA had 82 dB at zero swing but 75 dB at ±0.4 V per side at tt, 55 dB at ss_cold and 41 dB at ss_hot (video). The DC operating points showed the cause. At 1.62 V a 1.3 V output leaves 0.32 V for the PMOS folding source and its cascode. The vbpc generator held the folding source at 0.27 V (0.33 V at ss_hot), so the cascode was left with 0.04 to 0.09 V and went into triode. The NMOS cascode at 0.5 V out was also squeezed (0.16 V at ss_hot), because the sink Vds reached 0.34 V.

The common-mode loop makes the weak side count. With the output common mode held, the differential gain follows the parallel combination of the two output resistances, so one output in triode pulls the whole gain down.

Two devices in 0.32 V cannot both have a useful gm*ro, so we now boost the PMOS cascodes:

- Each folding node is held at a replica level, foldr, by a small NMOS pair with a PMOS mirror load. Source followers shift the folding node and foldr down by one Vgs, since an NMOS pair fed directly from 1.45 V has no room left for its output.
- foldr is a copy of the bias cell's folding source replica (one vbp finger under a vbpc cascode), so the folding sources and the vbp diode run at the same Vds.
- The triode devices of the vbpc generator are shortened so that the folding source Vds is 0.14 to 0.20 V. The sink Vds target is lowered from 0.28 to 0.24 V in the same way.
- The PMOS cascodes go to L = 0.5 at the same W/L, which quarters their gate load on the boosters.

The boosters add 20 uA in video (a quarter in stills). With the output common mode at 0.90 V, the lowest gain at ±0.4 V per side is now 80.6 dB (ff_hot, video). At 0.93 V it is 78.3 dB (ss_hot, video), where the cascode is left with only 0.10 V. The NMOS cascodes are not boosted, and they account for part of the remaining loss at ss_hot.

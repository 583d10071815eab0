# clkgen: latches set by coarse time steps

The convert_video run at ss_cold with the input common mode at 0.92 V (the convert_cm_window row) read 112.5 LSB in the `.ci/run` of commit aeb3194.
ps rose again 24 ns after the fourth sampling instant, near the rise of pa, so the input was sampled a second time.
At xtrtol = 7 one accepted time step of 2.4 ns across a chain of gate events had set the NOR latches that held ps and pr (held_s, held_r) with their set inputs at 0 V.
The same case gave 0 LSB at trtol = 1 and at reltol = 1e-4.
The six-NAND toggle flip-flop for the CMFB refresh parity also changed state with its clock steady (clkgen: extra CMFB toggle at ff_hot with a coarse time step), and the NAND latch that remembered the last res period only worked because the bridges delay res by 2.5 ns.

A bistable node in transistor timing logic has a second state for the solver to fall into, whatever silicon would do, so clkgen now holds no state:

- The sequencer registers, at each rising clock edge, what clkgen needs about the period that begins and the one just ended: samp, amp, res, first (first period of a step), samp_held, res_held and the refresh parity.
- clkgen turns these into phases with gates, res_high_po delays into gate capacitance, the pz timer and the drivers. The clock no longer enters it.
- Each boundary starts from the change of the registered word (first, amp, res), never from the raw clock gated with a word that arrives later, which would replay the previous boundary for the 0.3 to 2.5 ns that the word lags.

## What was run

| Run | Configuration | Codes (inputs at the centres of codes 32 to 991) | dc_error_lsb |
|---|---|---|---|
| `signoff sim signoff/rajcyclicradix.toml convert_video --corner ss_cold --at vcmin=0.92`, schematic | klu, xtrtol = 7 | 32 169 306 443 580 717 854 992 | 0.857 |
| the same deck cut to three conversions, in a scratch configuration outside the project, schematic | klu, trtol 1 | 32 169 306 | 0.000 (three inputs) |

The three codes at trtol 1 are those of the first three conversions at xtrtol = 7.
The last input lies at the centre of code 991, so code 992 is half an LSB off. An earlier run of the same case, made before the strobe waited for pe below 0.5 V, read 991 there.

The same deck at tt, run alone in a scratch configuration with the project's options (klu, xtrtol = 7), read codes 32 168 306 443 580 717 854 992 for the same inputs and printed dc_error_lsb = 2.000.
convert.py reads each input 2 ns before ps falls, which is now while pe is falling, inside a 2 mV disturbance of the input line.
It read -0.75042 V for an input of -0.74922 V there and took code 31 as the ideal one.
Against the inputs as set, the error after the end-point line is 1.14 LSB at tt and 0.86 LSB at ss_cold.
The tree of commit e0531ba, with the latched clkgen, read 31 168 306 443 580 718 854 992 at tt in the same scratch configuration (0.714 as printed).
At ss_cold with the input common mode at 0.88 V the stateless clkgen read 32 169 306 443 580 717 854 992 (0.857, scratch configuration with the project's options).
In the same scratch configuration the stateless clkgen read 0.429 LSB at ff_hot and 1.000 LSB at ss_hot, and the startup bench (`signoff sim`) read a first error of 0 LSB at tt and ss_cold in both modes.

The clkgen bench (`clkgen`, figures in Phase generator, Timing) had every phase crossing in order and p1 and p2 swapping once in every clock period at tt, ss_cold, ss_hot and ff_hot in video and at tt, ss_cold and ff_hot in stills.

The first cut of the stateless clkgen kept the old timers and gave a Cf reset of 20.1 ns at ss_cold in video in the clkgen bench, 0.1 ns above the 20 ns needed, because the timer starts with the boundary and pz rises only once pr has fallen, about 6 ns later at ss_cold.
The video timer resistor was lengthened from 235 to 255 um and the stills one from 285 to 300 um, which gives 22.6 ns at ss_cold in video in the final design.

# rajcyclicradix

rajcyclicradix is a 10-bit fully differential cyclic ADC for the column readout of a CMOS
image sensor on SKY130 (1.8 V devices). One MDAC amplifies by 3 per cycle and a six-level
sub-ADC resolves each residue, so every cycle carries one bit of redundancy that the
sequencer's overlap-and-add recovers. A speed pin selects 250 kS/s video (4 MHz clock) or
62.5 kS/s stills (1 MHz clock, a quarter of the amplifier bias). The design range is 1.62 to
1.98 V and -40 to 85 C.

```
 vinp/vinn ──┬──────────────► mdac_array ◄──── refp, refn, vcm (ladder mid-tap)
             │                 │  ▲   ▲
             │     sump/sumn   ▼  │   │ outp/outn
             │              ota ──┴───┼──► cmfb ──► vcmfb (back to ota)
             │                        │
             └──► cmp_mux ◄───────────┘
                    │ cmpp/cmpn
                    ▼
   ladder ──► 5 x comparator ──► t1..t5 ──► mdac_array (DAC) and sequencer
   bias (ibias, speed) ──► ota, cmfb       clkgen (clk, samp/amp/res, speed, rst_n) ──► every switch
   sequencer (SystemVerilog, d_cosim in simulation) ──► samp, amp, res, code[9:0], done
```

## Results

Every figure below is from the schematic (leaf cells with junction areas and the estimated wire
loads of `levels/`), taken from the `.ci/run` of commit aeb3194 in a clean clone on 2026-12-20.
No figure comes from the model or from an extracted layout yet, because neither exists. Limits
are the specification's, except the project rows marked as such.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC error, 8 inputs, 250 kS/s (LSB) | 2 at tt, 4 | 0.71 | 0.86 | 1.00 | 1.86 |
| DC error, 8 inputs, 62.5 kS/s (LSB) | 2 at tt | 0.71 | | | |
| DC error, 4 inputs, 62.5 kS/s (LSB) | 4 | 0.71 | 0.00 | 1.00 | 0.71 |
| Largest residue, 250 kS/s (V) | 0.8 | 0.39 | 0.395 | 0.39 | 0.39 |
| Largest residue, 62.5 kS/s (V) | 0.8 | 0.38 | 0.39 | 0.37 | 0.39 |
| Power, 250 kS/s (mW) | 1.0 at tt | 0.357 | | | |
| Power, 62.5 kS/s (mW) | 0.35 at tt | 0.231 | | | |
| First conversion after start-up, 250 kS/s (LSB) | 1 | 0 | 0 | 0 | 0 |
| First conversion after start-up, 62.5 kS/s (LSB), project row | 1 | 0 | 0 | 0 | 0 |
| MDAC gain, 250 kS/s, cycle 1 and cycle 2 | 2.991 to 3.009 | 2.9987, 2.9965 | 2.9977, 2.9982 | 2.9817, 2.9845 (missed) | 2.9992, 2.9978 |
| MDAC gain, 62.5 kS/s | 2.991 to 3.009 | no value (time-out) | no value (time-out) | no value (time-out) | no value (time-out) |
| Phase margin, differential loop (deg) | 60 | 85.9 / 81.9 | 101.2 / 86.7 | 92.5 / 84.5 | 82.7 / 81.1 |
| Phase margin, common-mode loop (deg) | 50 | 66.7 / 63.4 | 67.4 / 63.3 | 66.7 / 63.6 | 66.9 / 63.7 |
| OTA DC gain in amplify (dB) | none (budget 80 at tt, 76) | 81.8 / 83.3 | 81.3 / 83.0 | 78.6 / 80.7 | 81.3 / 83.2 |
| Comparator offset sigma, 30 samples (mV) | 12 at tt | 6.69 | | | |
| +2Vref/3 offset at an input common mode of 0.88 / 0.92 V (mV), project row | ±50 at ss_cold | | +3.3 / -10.2 | | |
| DC error at an input common mode of 0.88 / 0.92 V (LSB), project row | 4 at ss_cold | | 0.71 / 112.5 (missed) | | |
| DC error at -40 C and 1.62 V, 250 kS/s (LSB), stretch row | 4 | 0.71 | | | |

Loop figures are given as video / stills. The OTA gain is the small-signal gain at the amplify
bias point, with a residue of -0.1 V. At ±0.4 V per side it is lower (`ota_gain_swing` in
`signoff/pending`), the likely cause of the MDAC gain miss at ss_hot.

## Commands

| Command | What it does |
|---|---|
| `make convert` | one conversion run of eight DC inputs at 250 kS/s at the typical corner, with codes and figures printed |
| `make test` | the measurement tests (pytest) and the sequencer's logic bench in Icarus |
| `make signoff` | `signoff run signoff/rajcyclicradix.toml`, every bench at every corner |

CI (`.ci/run`) installs its packages, runs `make test`, prints `signoff/pending` and runs
`signoff run` on the configuration.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and its Icarus shim (`ivlng`), and Icarus Verilog 13.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Python 3 with numpy, scipy and pytest, which `.ci/run` installs.

## Sign-off

`signoff/rajcyclicradix.toml` includes `signoff/rajcyclicradix.limits.toml`, a verbatim copy of
the locked limits. The eight leaf cells are listed with their schematics, and the benches
include the levels (`levels/`) above them. Everything not met yet, and every part of the
specification not built yet, is listed with its reason in `signoff/pending`.

## Run times

Each bench run is one ngspice process on one core. The times below are wall-clock minutes of
each run in the `.ci/run` of commit aeb3194 on 8 cores, read from the run folders' file times.
The whole run took 63 minutes, over the 30 minutes aimed at (`ci_time` in `signoff/pending`).

| Bench | Runs | Minutes per run | Minutes in all |
|---|---|---|---|
| convert_video | 7 (4 corners, the cold low-supply stretch row, two common-mode rows) | 9.0 to 10.4 | 69.6 |
| convert_stills | 1 | 15.8 | 15.8 |
| convert_stills4 | 4 | 7.0 to 8.3 | 31.6 |
| startup | 8 (4 corners in each mode) | 4.7 to 8.3 | 51.9 |
| mdac | 8 | 13.9 to 39.7 in video; every stills run stopped at the 45-minute cap | about 270 |
| ota_loop | 8 | 0.7 to 1.4 | 8.2 |
| comp_offset | 32 (30 mismatch samples, two common-mode rows) | under 0.3 | 6.9 |
| logic | 1 | under 1 | under 1 |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf a file: ota, cmfb, mdac_array, comparator, cmp_mux, ladder, bias, clkgen |
| `levels/` | mdac_core, subadc, adc_analog and adc_top netlists with estimated wire loads |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, their measurement scripts and the logic bench |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | the design review, the phase generator's timing, and notes on design failures, whose figures come from block runs in scratch decks outside CI, made while each failure was found |

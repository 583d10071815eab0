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
loads of `levels/`). The converter, start-up and MDAC figures come from `.ci/run` of commit
bb0dca6 in a clean clone on 2026-12-20; the loop and comparator figures come from
`signoff sim signoff/rajcyclicradix.toml ota_loop` (every corner) and `... comp_offset --corner tt`
on the same tree. MDAC corners that had not finished when this table was written are left
blank. No figure comes from the model or from an extracted layout yet, because neither exists.
Limits are the specification's.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC error, 8 inputs, 250 kS/s (LSB) | 2 at tt, 4 | 0.86 | 0.00 | 0.00 | 385.7 (missed) |
| DC error, 8 inputs, 62.5 kS/s (LSB) | 2 at tt | 215.9 (missed) | | | |
| DC error, 4 inputs, 62.5 kS/s (LSB) | 4 | 0.43 | 0.00 | 0.00 | 0.43 |
| Largest residue, 250 kS/s (V) | 0.8 | 1.39 (missed) | 0.45 | 0.45 | 1.92 (missed) |
| Largest residue, 62.5 kS/s (V) | 0.8 | 0.44 | 0.45 | 0.36 | 1.90 (missed) |
| Power, 250 kS/s (mW) | 1.0 at tt | 0.197 | | | |
| Power, 62.5 kS/s (mW) | 0.35 at tt | 0.074 | | | |
| First conversion after start-up (LSB) | 1 | 0 | 0 | 0 | 0 |
| MDAC gain, video, cycle 1 and cycle 2 | 2.991 to 3.009 | 2.9986, 2.9931 | | 2.9819, 2.9840 (missed) | 2.9989, 2.9955 |
| Phase margin, differential loop (deg) | 60 | 85.9 / 81.9 | 101.2 / 86.7 | 92.5 / 84.5 | 82.7 / 81.1 |
| Phase margin, common-mode loop (deg) | 50 | 66.7 / 63.4 | 67.4 / 63.3 | 66.7 / 63.6 | 66.9 / 63.7 |
| OTA DC gain in amplify (dB) | none (budget 80 at tt, 76) | 81.8 / 83.4 | 81.3 / 83.0 | 78.6 / 80.7 | 81.3 / 83.2 |
| Comparator offset sigma, 30 samples (mV) | 12 at tt | 12.43 (missed) | | | |

Loop figures are given as video / stills. The OTA gain is the small-signal gain at the amplify
bias point, with a residue of -0.1 V; at ±0.4 V per side it is lower (`ota_gain_swing` in
`signoff/pending`).

The misses share one cause, listed in `signoff/pending`: a comparator sometimes decides a residue
180 to 250 mV from its threshold the wrong way, beyond the 133 mV that the redundancy absorbs.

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
each run in the `.ci/run` of commit bb0dca6 on 8 cores, read from the run folders' file times.
That run had taken 57 minutes when the MDAC runs at the slow corners were still going, so the
whole run is far over the 30 minutes aimed at. Its total was not known when this was written,
and the miss stands in `signoff/pending` as `ci_time`.

| Bench | Runs | Minutes per run | Minutes in all |
|---|---|---|---|
| convert_video | 5 (4 corners and the cold, low-supply stretch row) | 29 to 32 at the corners | 123.9 for the corners; the stretch run was still going |
| convert_stills | 1 | 37.6 | 37.6 |
| convert_stills4 | 4 | 18 to 20 | 76.9 |
| startup | 4 | 16 to 20 | 70.3 |
| mdac | 8 | 12 to 23 in video at tt, ss_hot and ff_hot; ss_cold in video and every stills run were still going after 30 to 40, so the bench is now cut at 45 | |
| ota_loop | 8 | 0.6 to 1.5 | 6.9 |
| comp_offset | 30 | about 0.1 | about 3 |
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

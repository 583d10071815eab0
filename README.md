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
   bias (ibias, speed) ──► ota, cmfb
   sequencer (SystemVerilog, d_cosim in simulation) ──► samp, amp, res, first, samp_held,
       res_held, parity ──► clkgen (and speed, rst_n) ──► every switch; code[9:0], done
```

The MDAC core (ota, cmfb, mdac_array) is drawn by `layout/mdac_core.py` as three abutting
leaves, and every bench that includes it simulates their extraction.

![MDAC core layout](doc/layout.png)

## Results

The figures below come from the `.ci/run` of commit db262a0 in a clean clone with an empty HOME
on 2026-12-21, which ended with SIGNOFF OPEN on mdac_core and SIGNOFF FAIL on rajcyclicradix, only because the
DAC reference fault could not be judged while model_dnl fails without it; that fault now stands in
`signoff/pending`, as signoff's message asks, and the run was not repeated since. Benches that hold the MDAC
core simulate its extracted layout, and the other blocks are schematics with estimated wire
loads. Model rows come from the behavioural model with parameters measured on transistors at
the same corner (the extracted core with the other blocks on schematic). Limits are the
specification's, except the project rows marked as such. Pairs are video / stills.
`doc/datasheet.rst` holds the same run in the datasheet's form, with its plots.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC error, 8 inputs, 250 kS/s (LSB) | 2 at tt, 4 | 0.714 | 0.714 | 0.714 | 2.571 |
| DC error, 8 inputs, 62.5 kS/s (LSB) | 2 at tt | 1.143 | | | |
| DC error, 4 inputs, 62.5 kS/s (LSB) | 4 | 0.429 | 0.429 | 0.571 | 1.143 |
| Largest residue, 250 kS/s (V) | 0.8 | 0.404 | 0.403 | 0.393 | 0.393 |
| Largest residue, 62.5 kS/s (V) | 0.8 | 0.388 | 0.395 | 0.365 | 0.401 |
| Power, 250 kS/s (mW) | 1.0 at tt | 0.398 | | | |
| Power, 62.5 kS/s (mW) | 0.35 at tt | 0.257 | | | |
| First conversion after start-up (LSB), stills is a project row | 1 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 0 |
| MDAC gain, cycle 1 | 2.991 to 3.009 | 3.0024 / 3.0033 | 3.0005 / 3.0014 | 3.0008 / 3.0005 | 3.0054 / 3.0056 |
| MDAC gain, cycle 2 | 2.991 to 3.009 | 3.0062 / 2.9960 | 3.0209 (missed) / 2.9992 | 3.0066 / 2.9966 | 3.0076 / 2.9973 |
| Phase margin, differential loop (deg) | 60 | 89.0 / 88.8 | 93.1 / 89.8 | 90.7 / 89.3 | 87.3 / 88.9 |
| Phase margin, common-mode loop (deg) | 50 | 77.1 / 74.4 | 74.8 / 72.9 | 75.2 / 73.5 | 79.1 / 75.7 |
| Phase margin in the Cf reset (deg), project row | 45 | 63.7 / 61.8 | 61.0 / 61.2 | 63.6 / 63.6 | 64.4 / 62.5 |
| OTA gain at ±0.4 V a side (dB), project row | 79 | 86.4 / 88.5 | 84.9 / 87.7 | 78.46 (missed) / 84.3 | 84.7 / 87.9 |
| Comparator offset sigma, 30 samples (mV) | 12 at tt | 5.79 | | | |
| +2Vref/3 offset at an input common mode of 0.88 / 0.92 V (mV), project row | ±50 at ss_cold | | +7.3 / -5.2 | | |
| DC error at an input common mode of 0.88 / 0.92 V (LSB), project row | 4 at ss_cold | | 0.714 / 0.429 | | |
| Largest switch time constant over 0.5 to 1.3 V (ns), project row | 10 | 0.94 | 2.94 | 1.90 | 0.59 |
| Cf reset length (ns), project rows | 20 / 80 | 26.9 / 250.8 | 22.6 / 212.3 | | 26.0 / 244.9 |
| Clock edge to pa rise, video (ns), project row | 40 | 37.1 | 35.9 | | 34.9 |
| Model SNDR, 250 kS/s (dB) | 55 (stretch 58) | 60.33 | 59.50 | 60.20 | 59.55 |
| Model DNL, 250 kS/s (LSB) | 0.5 | 0.483 | 0.688 (missed) | 0.227 | 0.432 |
| Model INL, 250 kS/s (LSB) | | 0.527 | 0.746 | 0.392 | 0.639 |
| Model against transistors, two DC inputs (LSB) | 2 | 1 | 0 | 0 | 1 |
| DC error at -40 C and 1.62 V, 250 kS/s (LSB), stretch row | 4 | 0.714 | | | |

The phase generator's other rows (boundary order, non-overlap, shortest pulse, rail excursion,
refresh swaps) are met at tt, ss_cold and ff_hot in both modes. The logic bench has no failure
and no unknown output. In the drawn-core configuration (`signoff/mdac_core.toml`) the leaves are
DRC and LVS clean, and the coupling rows are met; the differential loop margin on the extracted
leaves stays open only because its bench also holds undrawn cells (`signoff/pending`).

The `flow` bench takes the sequencer through the stock OpenROAD flow on sky130hd and reads its
figures from the routed layout: no route violation, a worst slack of 0.723 ns at the slow corner
and 0.095 ns at the fast one (hold in both, 5 % derate), and a clock-to-output delay of 2.507 ns
(slow) and 0.861 ns (fast). The logic takes 40.8 µW at the typical corner at 250 kS/s, with its
switching activity recorded from the routed netlist in Icarus while it converts one uniformly
drawn input in every conversion. The power rows above count every analog block on transistors
and not the logic, so the converter takes about 0.44 mW at 250 kS/s with it.

The cycle-2 MDAC gain in video at ss_cold, the OTA gain at swing at ss_hot in video and the
model's DNL at ss_cold are missed and stand in `signoff/pending` with their causes. The model's
DNL at tt scatters by about ±0.3 LSB with the simulator's tolerance (`doc/model.rst`).

## Commands

| Command | What it does |
|---|---|
| `make test` | installs the Python packages of requirements.txt, runs the measurement tests (pytest) and the sequencer's logic bench in Icarus |
| `make convert` | one conversion run of eight DC inputs at 250 kS/s at the typical corner, with the code table printed |
| `make layout` | draws the MDAC core leaves into build/gds with `$PYTHON_EXE` |
| `make extract` | extracts the drawn OTA with `signoff extract` and folds its parallel fingers into build/folded/ota.spice, which the models configuration simulates |
| `make picture` | renders doc/layout.png from the drawn core |
| `make datasheet RUN="..."` | regenerates doc/datasheet_tables.rst and the plots in doc/plots from the last whole sign-off run in build/signoff/rajcyclicradix, naming that run as RUN |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd (2 threads, about 6 minutes, under build/flow), with route violations, slack at the slow and fast corners, clock-to-output delays and logic power printed |
| `make signoff` | `signoff run signoff/rajcyclicradix.toml`, every bench at every corner |
| `make crossed` | the shortest bench of each block at crossed corners (benches/crossed.toml), outside CI |

CI (`.ci/run`) installs its packages, runs `make test`, draws the layout and folds the OTA's
extraction, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`,
side by side.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and its Icarus shim (`ivlng`), and Icarus Verilog 13.
- Magic, netgen and KLayout, which `signoff` runs for DRC, LVS and extraction, and the klayout
  Python module in `$PYTHON_EXE` for the layout script.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`, with the sky130_fd_sc_hd Liberty and Verilog models.
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and a yosys that has `read_slang` built in.
- Python 3 with numpy, pytest and matplotlib, which `make test` installs from requirements.txt.

## Sign-off

`signoff/rajcyclicradix.toml` (kind models) includes `signoff/rajcyclicradix.limits.toml`, a
verbatim copy of the locked limits. The eight leaf cells are listed with their schematics, and
ota, cmfb and mdac_array also with their layouts, so they are simulated from their extraction.
The benches include the levels (`levels/`) above them. `signoff/mdac_core.toml` (kind analog)
includes `signoff/mdac_core.limits.toml` and checks DRC, LVS and extraction of the three drawn
leaves, their coupling rows and the loop margin on their extraction. Everything not met yet,
and every part of the specification not built yet, is listed with its reason in
`signoff/pending`.

## Run times

Each bench run is one ngspice process on one core, except the flow, which runs OpenROAD on two
threads. The times below are wall-clock minutes of each run in the `.ci/run` named under
Results, on 8 cores, read from the run folders' file times. The two configurations ran side by
side, so each run shared the machine with more work than it has cores and the minutes are
longer than the CPU time of a run alone. That `.ci/run` took 99 minutes: the specification
rows of both configurations together took 43, and the planted faults took 55, almost all of it in
the CMFB fault, whose eight ota_loop reruns ran one after another and took 4 to 10 minutes each
with the common-mode loop broken. This is far over the 45 minutes allowed and the 30 aimed at
(`ci_time` in `signoff/pending`).

| Bench | Runs | Minutes per run | Core-minutes |
|---|---|---|---|
| convert_video | 7 (4 corners, the cold low-supply stretch row, two common-mode rows) | 11.4 to 14.5 | 91 |
| mdac | 8 | 5.7 to 10.8 | 65 |
| ota_loop | 8, and 8 more in `signoff/mdac_core.toml` | 1.7 to 3.5, and 4.7 to 8.3 | 21 and 52 |
| startup | 8 (4 corners in each mode) | 4.3 to 5.4 | 39 |
| convert_stills4 | 4 | 6.8 to 10.3 | 37 |
| model | 4 | 8.3 to 9.0 | 35 |
| convert_stills | 1 | 16.2 | 16 |
| clkgen | 6 | 1.4 to 1.6 | 9 |
| switches | 4 | 1.7 to 1.9 | 7 |
| flow | 1 (two threads) | 6.8 | 14 |
| comp_offset | 32 (30 mismatch samples, two common-mode rows) | 0.1 to 0.2 | 7 |
| logic | 1 | 0.4 | 0.4 |

The planted faults rerun ota_loop (CMFB fault) and model (DAC reference fault) at every corner,
and the logic bench once. Since that run, ota_loop skips its swing transient when the
common-mode loop has no margin, so the CMFB fault's rerun at tt in video took 2.9 minutes in a
`signoff sim` of a patched copy, against about 6 in the run above; the whole CI has not been run
with it.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf a file: ota, cmfb, mdac_array, comparator, cmp_mux, ladder, bias, clkgen |
| `levels/` | mdac_core, subadc, adc_analog and adc_top netlists, with estimated loads for the wires outside the drawn core |
| `layout/` | the klayout.db script of the MDAC core, the picture script and the one-unit reference cell |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the behavioural model of the converter |
| `flow/` | the OpenROAD flow configuration, constraints, activity testbench and report script of the sequencer |
| `benches/` | ngspice decks, their measurement scripts and the logic bench |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | the datasheet with its generator and plots, the model note, the design review, the phase generator's timing, the crossed-corner runs, the layout picture, and notes on design failures, whose figures come from block runs in scratch decks outside CI or `signoff sim` runs, made while each failure was found |

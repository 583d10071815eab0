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

The MDAC core is drawn by `layout/mdac_core.py` as three abutting leaves (mdac_array, ota and
cmfb) in one cell, mdac_core, whose every port is labelled in its top cell. A third-metal strap
below the leaves joins the array's vcm to the CMFB's. The assembled cell is DRC clean, matches
`levels/mdac_core.spice` and is extracted as one cell.

![MDAC core layout](doc/layout.png)

## Results

The figures below come from the `.ci/run` of commit 7daddf0 in a clean clone beside the
project with an empty HOME on 2026-12-22, which ended with SIGNOFF PASS on rajcyclicradix and
SIGNOFF OPEN on mdac_core. Later commits change documents and `signoff/pending` only. The DC
error, residue, power, start-up and MDAC gain rows come from the assembled core's extraction
(mdac_core extracted as one cell). The loop rows, the OTA gain at swing, the switch time
constants and the model's block runs come from the three leaves, each from its own extraction,
joined by the wires of `levels/mdac_core.spice`. Every other block is a schematic with estimated
wire loads. Model rows come from the behavioural model with parameters measured on transistors
at the same corner. Limits are the specification's, except the project rows marked as such.
Pairs are video / stills. `doc/datasheet.rst` holds the same run in the datasheet's form, with
its plots.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC error, 8 inputs, 250 kS/s (LSB) | 2 at tt, 4 | 0.857 | 0.714 | 0.429 | 0.571 |
| DC error, 8 inputs, 62.5 kS/s (LSB) | 2 at tt | 1.143 | | | |
| DC error, 4 inputs, 62.5 kS/s (LSB) | 4 | 0.429 | 0.429 | 0.429 | 0.571 |
| Largest residue, 250 kS/s (V) | 0.8 | 0.406 | 0.406 | 0.401 | 0.415 |
| Largest residue, 62.5 kS/s (V) | 0.8 | 0.386 | 0.381 | 0.392 | 0.432 |
| Power, 250 kS/s (mW) | 1.0 at tt | 0.393 | | | |
| Power, 62.5 kS/s (mW) | 0.35 at tt | 0.257 | | | |
| First conversion after start-up (LSB), stills is a project row | 1 | 0 / 1 | 0 / 0 | 0 / 0 | 0 / 0 |
| MDAC gain, cycle 1 | 2.991 to 3.009 | 3.0028 / 3.0025 | 3.0004 / 3.0005 | 3.0006 / 2.9987 | 3.0038 / 3.0033 |
| MDAC gain, cycle 2 | 2.991 to 3.009 | 3.0024 / 2.9966 | 2.9955 / 2.9964 | 2.9969 / 2.9957 | 3.0026 / 3.0025 |
| Phase margin, differential loop (deg) | 60 | 85.8 / 87.3 | 90.4 / 88.3 | 88.5 / 88.4 | 84.1 / 87.4 |
| Phase margin, common-mode loop (deg) | 50 | 76.7 / 74.4 | 74.9 / 73.4 | 75.0 / 73.4 | 78.5 / 75.3 |
| Phase margin in the Cf reset (deg), project row | 45 | 180 / 180 | 180 / 180 | 180 / 180 | 180 / 180 |
| OTA gain at ±0.4 V a side (dB), project row | 79 | 87.0 / 88.1 | 86.6 / 87.4 | 81.2 / 82.8 | 85.4 / 87.3 |
| Comparator offset sigma, 30 samples (mV) | 12 at tt | 5.79 | | | |
| +2Vref/3 offset at an input common mode of 0.88 / 0.92 V (mV), project row | ±50 at ss_cold | | +7.3 / -5.2 | | |
| DC error at an input common mode of 0.88 / 0.92 V (LSB), project row | 4 at ss_cold | | 0.857 / 0.714 | | |
| Largest switch time constant over 0.5 to 1.3 V (ns), project row | 10 | 0.95 | 2.97 | 1.92 | 0.60 |
| Cf reset length (ns), project rows | 20 / 80 | 27.0 / 288.8 | 26.4 / 273.7 | | 24.0 / 258.2 |
| Clock edge to pa rise, video (ns), project row | 40 | 34.7 | 37.0 | | 30.8 |
| Model SNDR, 250 kS/s (dB) | 55 (stretch 58) | 60.29 | 60.52 | 60.22 | 60.15 |
| Model DNL, 250 kS/s (LSB) | 0.5 | 0.195 | 0.369 | 0.211 | 0.242 |
| Model INL, 250 kS/s (LSB) | | 0.340 | 0.306 | 0.318 | 0.291 |
| Model against transistors, two DC inputs (LSB) | 2 | 0 | 0 | 0 | 0 |
| DC error at -40 C and 1.62 V, 250 kS/s (LSB), stretch row | 4 | 1.143 | | | |

In the Cf reset the array holds the OTA's outputs at vcm, and the reset loop's gain stays below
1 at every corner (its peak reads -3.2 to -25.2 dB), so it cannot ring and ota_loop prints its
margin as 180 deg. The phase generator's other rows (boundary order and its gap, non-overlap,
shortest pulse, rail excursion, refresh swaps, glitches on quiet lines and the sequencer word's
0.74 ns skew) are met at tt, ss_cold and ff_hot in both modes. The logic bench has no failure
and no unknown output. In the drawn-core configuration (`signoff/mdac_core.toml`) the three
leaves and the assembled core are DRC and LVS clean (mdac_core: 231 devices and 35 ports match),
and the coupling rows are met. The differential loop margin on the extracted leaves stays open
only because its bench also holds undrawn cells (`signoff/pending`).

The `flow` bench takes the sequencer through the stock OpenROAD flow on sky130hd and reads its
figures from the routed layout: no route violation, a worst slack of 0.723 ns at the slow corner
and 0.095 ns at the fast one (hold in both, 5 % derate), and a clock-to-output delay of 2.507 ns
(slow) and 0.861 ns (fast). The logic takes 40.8 µW at the typical corner at 250 kS/s, with its
switching activity recorded from the routed netlist in Icarus while it converts one uniformly
drawn input in every conversion. The power rows above count every analog block on transistors
and not the logic, so the converter takes about 0.43 mW at 250 kS/s with it.

Every row of the specification is met at the locked corners. What stays open is the OTA's gain
figure at one crossed corner and the loop margin of the drawn core's own configuration (a limit
of the sign-off tool), each in `signoff/pending` with its reason.

## Commands

| Command | What it does |
|---|---|
| `make test` | installs the Python packages of requirements.txt, runs the measurement tests (pytest) and the sequencer's logic bench in Icarus |
| `make convert` | one conversion run of eight DC inputs at 250 kS/s at the typical corner, with the code table printed |
| `make layout` | draws the MDAC core leaves and the assembled core into build/gds with `$PYTHON_EXE` |
| `make extract` | extracts the drawn OTA and the assembled core with `signoff extract` and folds their parallel fingers into build/folded/, which the models configuration simulates |
| `make picture` | renders doc/layout.png from the drawn core |
| `make datasheet RUN="..."` | regenerates doc/datasheet_tables.rst and the plots in doc/plots from the last whole sign-off run in build/signoff/rajcyclicradix, naming that run as RUN |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd (2 threads, about 6 minutes, under build/flow), with route violations, slack at the slow and fast corners, clock-to-output delays and logic power printed |
| `make signoff` | `signoff run signoff/rajcyclicradix.toml`, every bench at every corner |
| `make crossed` | the shortest bench of each block at crossed corners (benches/crossed.toml), outside CI |

CI (`.ci/run`) installs its packages, runs `make test`, draws the layout and folds the
extractions of the OTA and the assembled core, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`,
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
ota, cmfb and mdac_array also with their layouts. The assembled core, mdac_core, is listed with
its layout and `levels/mdac_core.spice`. The decks that include the core (mdac, the converter
decks and startup) therefore simulate the assembled core's extraction, with the wiring where
the leaves abut and the coupling between neighbouring leaves. The loop bench and the model
place the three leaves apart, each from its own extraction, because they break the loops and
reach the summing nodes. The benches include the other levels (`levels/`) from their sources.
`levels/adc_top.spice` loads the sequencer for d_cosim as `$ROOT/build/rtl/sequencer.vvp`, where
`$ROOT` stands for the project's root. `signoff` replaces it and ngspice does not, so to simulate
adc_top outside `signoff`, run `make rtl` and write the project's root in its place. Left as it
is, ngspice reports that it can't open the file and runs to the end with every sequencer output
held low, so no code and no done come out.
`signoff/mdac_core.toml` (kind analog) includes `signoff/mdac_core.limits.toml` and checks DRC,
LVS and extraction of the three drawn leaves and of the assembled core, the leaves' coupling
rows and the loop margin on the leaves' extraction. Everything not met yet,
and every part of the specification not built yet, is listed with its reason in
`signoff/pending`.

## Run times

Each bench run is one ngspice process on one core, except the flow, which runs OpenROAD on two
threads. The times below are wall-clock minutes of each run in the `.ci/run` of 654e12d on
2026-12-22 in a clean clone beside the project with an empty HOME, on 8 cores, read from the run
folders' file times. That run changed only documents after the run named under Results and read
the same figures. The two configurations ran side by side, and each run shared the machine with
seven others, so the minutes are longer than the CPU time of a run alone. It took 65 minutes
from start to verdict, and its bench runs took about 385 core-minutes: 332 for the specification
rows of rajcyclicradix, 18 for the drawn core's configuration and 37 for the planted faults.
This is over the 30 minutes and 240 core-minutes aimed at, and 2 cores at this speed would need
about 190 minutes, over the 120-minute limit (`ci_time` in `signoff/pending`). The `.ci/run` of
7daddf0 earlier that day, with the same benches, took 20 minutes and about 125 core-minutes
(model runs of 2.9 to 3.3 minutes), so every run here took about three times as long.

| Bench | Runs | Minutes per run | Core-minutes |
|---|---|---|---|
| convert_video | 7 (4 corners, the cold low-supply stretch row, two common-mode rows) | 9.5 to 11.4 | 74 |
| mdac | 8 | 5.9 to 10.8 | 67 |
| ota_loop | 8, and 8 more in `signoff/mdac_core.toml` (differential loop only) | 2.6 to 8.6, and 1.5 to 2.9 | 43 and 18 |
| model | 4 | 9.0 to 10.0 | 38 |
| startup | 8 (4 corners in each mode) | 4.3 to 4.7 | 36 |
| convert_stills4 | 4 | 6.6 to 8.0 | 30 |
| convert_stills | 1 | 13.9 | 14 |
| flow | 1 (two threads) | 5.4 | 11 |
| clkgen | 6 | 1.1 to 1.3 | 7 |
| switches | 4 | 1.5 to 1.7 | 6 |
| comp_offset | 32 (30 mismatch samples, two common-mode rows) | 0.1 to 0.2 | 5 |
| logic | 1 | 0.3 | 0.3 |

The planted faults rerun ota_loop (CMFB fault), model (DAC reference fault) at every corner, and
the logic bench once. With the common-mode loop broken, ota_loop stops once both outputs have
left vcm by 0.3 V, so the CMFB fault's eight reruns took 0.2 to 0.4 minutes each. The model
reruns took 8.2 to 8.9 minutes each.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf a file: ota, cmfb, mdac_array, comparator, cmp_mux, ladder, bias, clkgen |
| `levels/` | mdac_core, subadc, adc_analog and adc_top netlists, with estimated loads for the wires outside the drawn core; `$ROOT` in adc_top is the project's root (Sign-off) |
| `layout/` | the klayout.db script of the MDAC core, the picture script and the one-unit reference cell |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the behavioural model of the converter |
| `flow/` | the OpenROAD flow configuration, constraints, activity testbench and report script of the sequencer |
| `benches/` | ngspice decks, their measurement scripts and the logic bench |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | the datasheet with its generator and plots, the model note, the design review, the phase generator's timing, the crossed-corner runs, the layout picture, and notes on design failures, whose figures come from block runs in scratch decks outside CI or `signoff sim` runs, made while each failure was found |

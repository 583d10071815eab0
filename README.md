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

The figures below come from the `.ci/run` of commit 03aa349 in a clean clone with an empty HOME
on 2026-12-21, which ended with SIGNOFF OPEN on both configurations. The MDAC core is the
extracted layout, and the other blocks are schematics with estimated wire loads. No figure
comes from the model yet, because it does not exist. Limits are the specification's, except
the project rows marked as such. Pairs are video / stills.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC error, 8 inputs, 250 kS/s (LSB) | 2 at tt, 4 | 0.714 | 0.429 | 0.714 | 1.429 |
| DC error, 8 inputs, 62.5 kS/s (LSB) | 2 at tt | 0.571 | | | |
| DC error, 4 inputs, 62.5 kS/s (LSB) | 4 | 1.286 | 1.286 | 1.000 | 1.286 |
| Largest residue, 250 kS/s (V) | 0.8 | 0.395 | 0.397 | 0.393 | 0.410 |
| Largest residue, 62.5 kS/s (V) | 0.8 | 0.405 | 0.395 | 0.401 | 0.386 |
| Power, 250 kS/s (mW) | 1.0 at tt | 0.398 | | | |
| Power, 62.5 kS/s (mW) | 0.35 at tt | 0.250 | | | |
| First conversion after start-up (LSB), stills is a project row | 1 | 0 / 0 | 0 / 25 (missed) | 0 / 1 | 0 / 1 |
| MDAC gain, cycle 1, video / stills | 2.991 to 3.009 | 3.0025 / 3.0040 | 3.0006 / 3.0011 | 3.0006 / 3.0016 | 3.0056 / 3.0055 |
| MDAC gain, cycle 2, video / stills | 2.991 to 3.009 | 3.0063 / 2.9811 (missed) | 3.0204 (missed) / 2.9970 | 3.0064 / 2.9845 (missed) | 3.0055 / 2.9852 (missed) |
| Phase margin, differential loop (deg) | 60 | 89.1 / 88.7 | 93.2 / 89.7 | 90.8 / 89.2 | 87.4 / 88.7 |
| Phase margin, common-mode loop (deg) | 50 | 76.9 / 75.8 | 74.6 / 74.2 | 75.0 / 74.6 | 78.9 / 77.3 |
| Phase margin in the Cf reset (deg), project row | 45 | 63.8 / 61.8 | 61.0 / 61.2 | 63.6 / 63.6 | 64.4 / 62.5 |
| OTA gain at ±0.4 V a side (dB), project row | 79 | 86.5 / 88.3 | 85.0 / 87.3 | 78.45 (missed) / 85.4 | 84.8 / 87.9 |
| Comparator offset sigma, 30 samples (mV) | 12 at tt | 5.79 | | | |
| +2Vref/3 offset at an input common mode of 0.88 / 0.92 V (mV), project row | ±50 at ss_cold | | +7.3 / -5.2 | | |
| DC error at an input common mode of 0.88 / 0.92 V (LSB), project row | 4 at ss_cold | | 0.714 / 0.714 | | |
| Largest switch time constant over 0.5 to 1.3 V (ns), project row | 10 | 0.94 | 2.94 | 1.90 | 0.59 |
| Cf reset length, video / stills (ns), project rows | 20 / 80 | 26.9 / 99.0 | 22.6 / 85.0 | | 26.0 / 95.9 |
| Clock edge to pa rise, video (ns), project row | 40 | 37.1 | 35.9 | | 34.9 |
| DC error at -40 C and 1.62 V, 250 kS/s (LSB), stretch row | 4 | 0.429 | | | |

The phase generator's other rows (boundary order, non-overlap, shortest pulse, rail excursion,
refresh swaps) are met at tt, ss_cold and ff_hot in both modes. The logic bench has no failure
and no unknown output. In the drawn-core configuration (`signoff/mdac_core.toml`) the leaves are
DRC and LVS clean, the net summing-node to output coupling is +0.016 / -0.040 fF (limit ±0.06),
switching nets couple 6.30 / 6.32 fF onto the summing nets (project limit 6.8), and the
differential loop margin on the extracted leaves reads 87.4 to 93.2 deg, which stays open only
because its bench also holds undrawn cells (`signoff/pending`).

The cycle-2 MDAC gain, the stills start-up at ss_cold and the OTA gain at swing at ss_hot are
missed on the extracted core and stand in `signoff/pending` with their suspected causes. The
power rows count every analog block on transistors. The sequencer's logic is not counted in
them, because it runs in Icarus.

The `flow` bench takes the sequencer through the stock OpenROAD flow on sky130hd and reads its
figures from the routed layout. A `signoff sim` run of it on commit af8b256, outside the `.ci/run`
above, gave no route violation and a worst slack of 0.723 ns at the slow corner and 0.095 ns at
the fast one (hold in both, 5 % derate). The logic takes 40.8 µW at the typical corner at
250 kS/s, with its switching activity recorded from the routed netlist in Icarus while it converts
one uniformly drawn input in every conversion.

## Commands

| Command | What it does |
|---|---|
| `make test` | installs the Python packages of requirements.txt, runs the measurement tests (pytest) and the sequencer's logic bench in Icarus |
| `make convert` | one conversion run of eight DC inputs at 250 kS/s at the typical corner, with the code table printed |
| `make layout` | draws the MDAC core leaves into build/gds with `$PYTHON_EXE` |
| `make picture` | renders doc/layout.png from the drawn core |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd (2 threads, about 6 minutes, under build/flow), with route violations, slack at the slow and fast corners, clock-to-output delays and logic power printed |
| `make signoff` | `signoff run signoff/rajcyclicradix.toml`, every bench at every corner |
| `make crossed` | the shortest bench of each block at crossed corners (benches/crossed.toml), outside CI |

CI (`.ci/run`) installs its packages, runs `make test`, draws the layout, prints
`signoff/pending` and runs `signoff run` on every configuration in `signoff/`.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and its Icarus shim (`ivlng`), and Icarus Verilog 13.
- Magic, netgen and KLayout, which `signoff` runs for DRC, LVS and extraction, and the klayout
  Python module in `$PYTHON_EXE` for the layout script.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`, with the sky130_fd_sc_hd Liberty and Verilog models.
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and a yosys that has `read_slang` built in.
- Python 3 with numpy and pytest, which `make test` installs from requirements.txt.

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

Each bench run is one ngspice process on one core. The times below are wall-clock minutes of
each run in the run named under Results, on 8 cores, read from the run folders' file times.
That `.ci/run` took 54 minutes: 4.5 for the drawn-core configuration, 40.4 for the
specification rows and 8 for the planted faults, over the 45 minutes allowed and the 30 aimed
at (`ci_time` in `signoff/pending`). The specification rows cost 316 core-minutes.

| Bench | Runs | Minutes per run | Core-minutes |
|---|---|---|---|
| convert_video | 7 (4 corners, the cold low-supply stretch row, two common-mode rows) | 10.5 to 12.1 | 77 |
| mdac | 8 | 6.4 to 12.6 | 77 |
| startup | 8 (4 corners in each mode) | 6.2 to 9.1 | 61 |
| convert_stills4 | 4 | 9.4 to 10.1 | 39 |
| ota_loop | 8 | 2.0 to 4.0 | 24 |
| convert_stills | 1 | 18.7 | 19 |
| clkgen | 6 | 0.9 to 1.4 | 7 |
| switches | 4 | 1.4 to 1.7 | 6 |
| comp_offset | 32 (30 mismatch samples, two common-mode rows) | under 0.2 | 6 |
| logic | 1 | 0.3 | 0.3 |

The `flow` bench has not been part of a `.ci/run` yet. Its `signoff sim` runs on commits 43b6a0d
and af8b256 took 5.7 and 4.9 minutes on 2 threads, with the same figures.

The planted CMFB fault reruns ota_loop at every corner in both modes, and the drawn-core
configuration runs ota_loop once more on the same eight cases, so ota_loop costs about three
times the figure above in a whole run.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf a file: ota, cmfb, mdac_array, comparator, cmp_mux, ladder, bias, clkgen |
| `levels/` | mdac_core, subadc, adc_analog and adc_top netlists, with estimated loads for the wires outside the drawn core |
| `layout/` | the klayout.db script of the MDAC core, the picture script and the one-unit reference cell |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `flow/` | the OpenROAD flow configuration, constraints, activity testbench and report script of the sequencer |
| `benches/` | ngspice decks, their measurement scripts and the logic bench |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | the design review, the phase generator's timing, the crossed-corner runs, the layout picture, and notes on design failures, whose figures come from block runs in scratch decks outside CI or `signoff sim` runs, made while each failure was found |

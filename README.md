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

RESULTS_TABLE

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

BENCH_TIMES

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf a file: ota, cmfb, mdac_array, comparator, cmp_mux, ladder, bias, clkgen |
| `levels/` | mdac_core, subadc, adc_analog and adc_top netlists with estimated wire loads |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, their measurement scripts and the logic bench |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | the design review, design notes and notes on design failures |

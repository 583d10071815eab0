# CI run time

The `.ci/run` of db262a0 took 99 minutes on 8 cores, against 45 allowed, and the planted
CMFB fault took 55 of them (rajcyclicradix, Run times). The long decks were profiled with
ngspice's `rusage`, and each bench was checked for simulation that no figure uses.

## Where the time goes

The profile runs below are `signoff sim` runs at tt on commit f9df7df, some of them on a
scratch configuration outside the project whose decks are the project's with a `rusage` line
after `run`. convert_video is the deck that `signoff sim` wrote, rerun by hand with the same
line. The machine was shared with other runs at a load of 6 to 10.

| Run | Simulated (µs) | Accepted points | Rejected | Newton iterations | Points at the step limit | Analysis (s) |
|---|---|---|---|---|---|---|
| convert_video | 33.5 | 15,301 | 2,794 | 84,534 | 5,280 at 5 ns | 661 |
| convert_video, ss_cold, vcmin 0.9 | 33.5 | 15,443 | 2,716 | 88,158 | 5,280 at 5 ns | 693 |
| convert_stills4 | 70 | 11,423 | 1,326 | 52,607 | 6,304 at 10 ns | 452 |
| mdac, video | 22.1 | 8,304 | 1,467 | 48,820 | 3,646 at 5 ns | 354 |
| mdac, stills | 88.5 | 21,606 | 1,535 | 88,518 | 16,919 at 5 ns | 783 |
| startup, video | 18 | 7,335 | 1,125 | 36,685 | 2,942 at 5 ns | 334 |
| startup, stills | 57 | 9,044 | 1,070 | 41,733 | 5,170 at 10 ns | 344 |
| model, residue deck | 19.2 | 7,168 | | 42,348 | 3,150 at 5 ns | 396 |
| model, conversion deck | 9.5 | 4,244 | | 23,109 | 1,502 at 5 ns | 185 |

Device evaluation takes most of it. In a one-conversion excerpt of convert_video at tt, loading
the matrix took 57.6 s of the 76.4 s transient, factoring 8.9 s and solving 2.0 s, which is
about 5.8 ms per Newton iteration for the 760 transistors of the converter. In video a clock
period holds about 114 points. About 40 of them sit at the 5 ns limit, and most of the others
crowd into the 25 ns after each rising clock edge, where the sequencer's word changes and
clkgen, the comparators and the OTA switch. In the
mdac deck in stills 78 % of the points sit at the 5 ns limit, which the later-cycle gain needs
(Later-cycle gain on the extracted core).

The other suspects were checked as follows:

- Simulated time: every deck stops within half a clock of the last edge it measures (the eighth
  done pulse of a converter deck ends at 133.5 of 134 clocks), and every post-processing script
  uses every conversion that its deck makes. The four reset clocks before the first conversion
  are 3 % of a converter run.
- B-sources: the converter takes 5.5 iterations an accepted point, the startup deck with its
  five supply-scaled sources 5.0, and the ota_loop settling transient 2.4. None shows the 24 a
  point of the old mdac deck (mdac bench slowed by its behavioural sources).
- XSPICE bridges: xtrtol = 7 is in place. The clock's falling edge goes only to the sequencer's
  adc_bridge, which ignores it, but its two breakpoints cost about 11 points a period.

## Step sequence and codes

A change of the step sequence alone moves the converter's codes. The deck that `signoff sim`
wrote for convert_video at tt on f9df7df was cut to two conversions and run by hand with three
clock sources, which give the sequencer the same rising edges and differ only in the falling
edge:

| Clock | Accepted points | Iterations | Third residue (mV) | Codes |
|---|---|---|---|---|
| 1 ns fall, as in the deck | 4,273 | 23,534 | +79.709 | 30 167 |
| fall over the whole low half period | 4,040 | 22,471 | +81.542 | 30 168 |
| sawtooth, repeating PWL | 3,917 | 22,614 | +66.273 | 29 168 |

The first two residues agree to 6 µV, and from the third cycle on the residues differ by
millivolts. At reltol = 1e-3 a floating summing node keeps the charge error of each accepted
step, so the residues of these decks carry a few millivolts of error that depends on the steps,
and a code near a decision moves by 1 LSB. The clock change would have saved 4.5 % of the
iterations. The converter, startup, mdac and model decks were therefore left as they are: a
cheaper step sequence in them moves their codes and gains, and a longer step limit is less
accurate.

## Changes

### Loop bench of the drawn core

The drawn core's configuration has one row, core_ota_pm_dm, but its ota_loop ran the whole bench
(common-mode loop, Cf reset and swing transient) on the OTA's 185 extracted fingers. ota_loop.py
now takes `--differential-only`, which stops after the amplify settling transient, its operating
point and the differential loop, and the configuration uses it with the folded OTA of
`make extract`. Folding joins only fingers with the same terminals and sizes, and the
capacitances are Magic's, line for line.

| Run (`signoff sim signoff/mdac_core.toml ota_loop`) | Wall time | pm_dm_deg | loop_gain_dm_db | gain_db |
|---|---|---|---|---|
| tt, video, f9df7df | 2 min 20 s | 88.95 | 72.31 | 88.29 |
| tt, video, 80fcfcf | 58 s | 88.95 | 72.31 | 88.29 |
| ss_cold, stills, f9df7df | 4 min 48 s | 89.78 | 73.01 | 89.11 |
| ss_cold, stills, 80fcfcf | 1 min 23 s | 89.78 | 73.01 | 89.11 |

The operating point shift moved from 0.051 to 0.317 mV and out_cm_mv from 3.94 to 4.30 mV at
ss_cold in stills, which is what the converter's configuration reads on the same folded OTA.

The folded OTA did not stay in the drawn core's configuration. `make extract` reads Magic's
netlist through that configuration before it folds the fingers, and in a fresh clone the folded
file does not exist yet, so extraction failed. The drawn core's loop bench now reads Magic's
netlist as written, with `--differential-only` still in place.

### Broken common-mode loop

With the CMFB polarity fault the outputs run to the upper rail once the preset ends, and the
settling transient then took 15.0 Newton iterations an accepted point against 2.4 with a
working loop (tt, video). The transient now stops once both outputs are 300 mV to one side of
vcm, and the bench prints no figures. A working loop left at most 76 mV between the output
common mode and vcm in these runs.

| Run (`signoff sim signoff/rajcyclicradix.toml ota_loop`) | Wall time | Figures |
|---|---|---|
| tt, video, f9df7df | 2 min 7 s | |
| tt, video, 3e0be8c | 2 min 43 s | the same twelve figures |
| ss_cold, stills, f9df7df | 3 min 52 s | |
| ss_cold, stills, 3e0be8c | 4 min 13 s | the same twelve figures |
| tt, video, f9df7df, CMFB fault | 3 min 8 s | pm_cm_deg not measured, pm_reset_deg 111.65 |
| tt, video, 3e0be8c, CMFB fault | 1 min 4 s | none, outputs lost at 1.41 µs |
| ss_cold, stills, f9df7df, CMFB fault | 11 min 51 s | pm_cm_deg not measured, pm_reset_deg 117.9 |
| ss_cold, stills, 3e0be8c, CMFB fault | 56 s | none, outputs lost at 6.07 µs |

The wall times of the working runs differ with the load of the machine. Their settling record
at tt in video is the same byte for byte with and without the stop. The fault runs are on a
patched copy outside the project. All eight fault runs of 3e0be8c took 14 to 80 s of bench
time each, and in each the outputs were lost between 1.31 and 7.29 µs.

## Run of 7daddf0

The `.ci/run` of 7daddf0 on 2026-12-22, in a clean clone beside the project with an empty HOME,
took 20 minutes from start to verdict and about 125 core-minutes of bench runs, read from the
run folders' file times. The benches are those of aa34ee3, except that mdac, the converter decks
and startup now simulate the assembled core's extraction with its OTA fingers folded as the
leaf's are. The unchanged model bench took 2.9 to 3.3 minutes a run against 13.3 to 14.6 in the
run of aa34ee3, so most of the difference is the machine, not the benches. On this machine the
run is within the 30 minutes aimed at and within 240 core-minutes, and `ci_time` has left
`signoff/pending`.

The `.ci/run` of 654e12d, later the same day, changed only documents. It read the same figures
and took 65 minutes and about 385 core-minutes: 74 for convert_video (9.5 to 11.4 minutes a run),
67 for mdac, 61 for ota_loop in both configurations, 38 for model (9.0 to 10.0 minutes a run),
37 for the planted faults, 36 for startup, 44 for the stills converter decks and the rest under
15. Every run took about three times as long as on 7daddf0, so the machine sets whether CI fits,
and `ci_time` is back in `signoff/pending` with these figures.

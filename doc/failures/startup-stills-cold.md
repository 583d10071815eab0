# First stills conversion after start-up at ss_cold

With the gain-boosted OTA the startup bench in stills read codes 574 599 599 599 at ss_cold
for an input whose ideal code is 600, so the first conversion was 25 LSB off, and the output
common mode at the first amplify phase was 0.09 V (`signoff run` of commit aa85070). The video
runs and the other stills corners read within 1 LSB, and the plain-cascode OTA had read 0 LSB
everywhere.

## Cause

A scratch rerun outside CI of the bench's own deck at ss_cold in stills, with the bias lines,
vcmfb and the summing nodes saved, gave the same codes and showed the sequence below. Supply
ramp and reset take 7 µs in this bench (5 µs ramp, two 1 µs clocks).

| Time (µs) | vbnc (V) | vbref (V) | vcmfb (V) | Output common mode (V) |
|---|---|---|---|---|
| 6.0 | 0.510 | 0.652 | 0.650 | 1.061 (preset) |
| 7.0, rst_n rises | 0.622 | 0.689 | 0.691 | 0.848 (preset) |
| 7.5 | 0.651 | 0.618 | 0.658 | 0.099 |
| 8.6, first amplify | 0.756 | 0.607 | 0.651 | 0.093 |
| 20 | 0.920 | 0.611 | 0.612 | 0.676 |
| 40 | 0.883 | 0.611 | 0.613 | 0.901 |

vbnc drives the gates of the OTA's L = 4 NMOS cascodes and of their replicas, about 10 pF, and
in stills its branch carried 0.625 µA, so it needed about 14 µs to come up. While vbnc was low,
the cascode of the vbref replica starved its sink, so vbref stood 80 mV above its final value,
and the CMFB was preset to that. When pst fell, vcmfb was left about 45 mV above what the sinks
needed. The sense capacitors (2 x 100 fF) move vcmfb by only about 4 % of an output step against
the sinks' 5 pF of gate, so the outputs fell to 0.1 V, and the refresh took some 30 periods to
bring them back. The other bias lines had settled by 5 µs.

## Attempts

Both were scratch reruns outside CI of the same deck at ss_cold in stills, extracted MDAC core.

| Change | Codes | first_error_lsb | Output common mode at the first amplify (V) |
|---|---|---|---|
| none | 574 599 599 599 | 25 | 0.093 |
| bias speed input driven by speed OR NOT rst_n (a NAND of speed inverted and rst_n) | 602 599 599 599 | 3 | 0.538 |
| vbnc branch at the video current in both modes | 599 599 599 599 | 0 | 0.919 |

Full current during reset charged vbnc in time, but it also preset the CMFB to the video vbref
(0.670 V). At the rise of rst_n the bias fell to a quarter in the same instant as pst, vcmfb was
left high again and the outputs fell to 0.31 V. A preset that outlasted the bias change would
have needed about 2 µs more, longer than the first sample step.

## Fix

The vbnc branch of the bias cell now carries 2.5 µA in both modes: three more folding source
fingers join it through a PMOS switch in stills, and the extra triode device that was shorted in
video is gone. vbnc then settles by 6 µs at ss_cold. In stills it sits about 40 mV higher than
before (0.920 V against 0.883 V at ss_cold), which gives the sinks that much more Vds. vbref and
the sinks' current are unchanged, and stills draw 1.9 µA more.

## Runs after the fix

`signoff sim` runs of the startup bench on commit 866120b, which also holds the longer stills
reset of the note on the later-cycle gain (extracted MDAC core):

| Corner, mode | first_error_lsb | Output common mode at the first amplify (V) |
|---|---|---|
| ss_cold, stills | 0 | 0.921 |
| tt, stills | 0 | 0.914 |
| ss_hot, stills | 0 | 0.911 |
| ff_hot, stills | 0 | 0.911 |
| ss_cold, video | 0 | 0.829 |

The other video corners were not run again. The video bias differs from before only by the
few millivolts of the switch that is gone.

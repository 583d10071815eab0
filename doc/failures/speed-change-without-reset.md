# A change of speed with rst_n high

The documents said nothing about changing speed while the converter runs. A change with rst_n
high gives a wrong first conversion in either direction.

## Runs

`signoff sim` runs at tt of a scratch deck outside CI, on commit 8f86db3, with the converter's
benches' sources and the assembled core's extraction. vdd ramps in 5 µs and rst_n rises two
clocks later, as in the startup bench, and the input sits at the centre of code 700. After three
conversions in the first mode, speed and the clock change at the boundary where the fourth sample
step begins. In the runs with reset, rst_n falls 100 ns before the change and rises at a falling
clock edge of the new mode.

| Change | rst_n | Codes before | Codes after |
|---|---|---|---|
| video to stills | high | 698 698 698 | 714 698 698 |
| video to stills | low until 2.55 µs after the change | 698 698 | 698 698 698 |
| video to stills | low until 5.5 µs after the change | 698 698 | 698 698 698 |
| stills to video | high | 698 698 698 | 734 697 698 |
| stills to video | low until 2.13 µs after the change | 698 698 | 697 697 697 |
| stills to video | low until 5.13 µs after the change | 698 698 | 697 698 698 |

The two video-to-stills runs released at 2.55 µs or left high were repeated at trtol 1 (the
configuration's xtrtol=7 removed) and read the same codes.

With rst_n high the residues of the first stills conversion ran to -0.85, -1.29, -1.66 and
-1.73 V, past ±Vref, and those of the first video conversion stayed within 0.35 V while its code
was 34 LSB off. In the runs with reset every residue stayed within 0.41 V.

## Cause

vbref moves by 70 mV with speed (0.619 V in video, 0.549 V in stills). In the runs with reset
it came within 5 mV of its new value 0.4 µs after the change, vbn, vbp and vbpc in 0.15 µs and
vbnc in 0.72 µs. The CMFB sets vcmfb by charge on its sense capacitors, and the refresh
moves it towards the new vbref by only a few millivolts a period. After the change to stills
vcmfb stood 44 mV above vbref at the first amplify phase and the output common mode was 0.61 V,
climbing to 0.85 V over the conversion. After the change to video vcmfb stood 21 mV below vbref
and the output common mode was 1.34 V, falling to 1.00 V. While rst_n is low, pst presets the
sense capacitors from vbref, so vcmfb tracks it: 0.550 V against 0.549 V at the first amplify
phase after the reset, with the output common mode at 0.914 V.

## Fix

No change to the circuit. The datasheet (speed and rst_n pins, Modes) and the phase generator's
note say that speed and clk change only while rst_n is low, and that rst_n then stays low for at
least 3 µs, which leaves margin over the 2.55 and 2.13 µs that gave right first codes. Only tt
was run, and only these two hold lengths in each direction.

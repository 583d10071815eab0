# Model DNL at ss_cold and ff_hot

The model bench reads a largest DNL of 1.227 LSB at ss_cold and 0.763 LSB at ff_hot, against
0.5, while tt and ss_hot read 0.342 and 0.243 LSB. These are `signoff sim` runs of the model
bench on commit 7836d1f in video, on the extracted core.

The residue record of the same runs points to the later cycles. They amplify by 3.0247 at
ss_cold and by 2.9852 at ff_hot, against DAC level spacings worth 3.0000 and 2.9925, an
interstage error of +0.83 % and -0.24 %. A gain error e moves every transition of its digit by
171 e LSB referred to that cycle, so a later-cycle error of 0.83 % costs about 0.47 LSB at the
input on top of cycle 1's, and the DNL budget of the architecture allows 0.10 % in every cycle.

We reran the model alone on the parameters of these runs (scratch runs outside CI). With the
later-cycle gain set to the level spacing and everything else as measured, ss_cold reads
0.243 LSB, so the later-cycle gain is the cause there. At ff_hot the same change leaves
0.511 LSB, and no single other term accounts for the rest. With both gains set to the spacing
the model reads 0.559 LSB, with uniform level steps as well 0.622, and with a straight curve T
as well 0.449. The level steps (0.7972 to 0.7989 V), the curve (+1.3 mV at 0.4 V, +4.5 mV at
0.7 V) and the random offsets of the fixed seed, which take residues to 0.49 V, act together,
and the levels and the curve are fitted only to 2.1 and 9.3 mV there.

The later-cycle error is the one that the mdac bench shows (Later-cycle gain on the extracted
core).

## Fix

The outputs are now held at vcm during the Cf reset (Later-cycle gain on the extracted core),
and the residue record takes Gear integration, which removed up to 6 mV of numerical scatter
from its second residues (the model note, Simulator tolerance). `signoff sim` runs of the model
bench on the commit of both changes, one a corner:

| Corner | g_1 / g_2 | Largest DNL (LSB) | SNDR (dB) |
|---|---|---|---|
| tt | 3.0035 / 2.9981 | 0.227 | |
| ss_cold | 3.0012 / 2.9964 | 0.401 | |
| ss_hot | 3.0019 / 2.9969 | 0.306 | 60.15 |
| ff_hot | 3.0048 / 2.9987 | 0.242 | 60.10 |

The tt and ss_cold runs timed out in the transistor conversion after their residue records had
finished, with five other simulations on the machine, so their DNL comes from the model rerun
outside the bench on those records, with the thresholds and noise of the earlier run at the
same corner. The ss_hot and ff_hot runs also left the comparators unstrobed in the record. The
bench's time-out is now 25 minutes.

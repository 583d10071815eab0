# Converter on the extracted MDAC core

On the schematic, convert_video at tt reads 0.714 LSB. Before the converter's configuration
takes the drawn leaves, one run was made on their extraction:

- `signoff sim` of convert_video at tt on a scratch copy of the configuration outside the
  project, in which mdac_array, ota and cmfb take their GDS through `[[cell]]` entries and the
  copy of levels/mdac_core.spice has none of its five wire estimates (cwsump, cwsumn, cwoutp,
  cwoutn, cwvcmfb). The drawing was that of commit 7ab181e.
- `signoff sim signoff/rajcyclicradix.toml convert_video --corner tt` on the schematic,
  started at the same moment on the same machine.
- Three scratch reruns outside the project of the extracted run's own deck with ngspice, with
  the extracted leaves of later drawings put in.

| Run | Core | Wall time (min) | dc_error_lsb | residue_peak_v | power_mw |
|---|---|---|---|---|---|
| `signoff sim`, schematic | schematic, wire estimates | 9.1 | 0.714 | 0.3939 | 0.3565 |
| `signoff sim`, scratch configuration | extracted, commit 7ab181e | 11.8 | 9.429 | 0.4281 | 0.3597 |
| scratch deck | extracted, commit 3580825 | 11.4 | 6.013 | 0.5308 | 0.3605 |
| scratch deck | the same, with other signals' coupling onto the top-plate and summing nets moved to ground | 11.1 | 0.714 | 0.3953 | 0.3585 |
| scratch deck | extracted, commit dacb5f8 | 11.9 | 169.4, see below | 0.3974 | 0.3578 |

The extracted run takes about 30 % longer than the schematic one.

## Cause

On commit 7ab181e every code was 7 to 19 above the ideal, with a bow of 9 LSB after the end
points are taken out. The Cs top plates join the summing node in amplify, and their nets were
routed as ordinary tracks next to the DAC gate drives and other bottom plates (up to 6.5 fF
from one gate drive, 62 fF in all onto the two top-plate and two summing nets on commit
3580825). A gate drive that switches at the start of amplify moves charge onto the summing
node, and which drives switch depends on the decisions. With those couplings moved to ground
and nothing else changed, the codes are the schematic's to within one code.

## Fix and what remains

The top-plate nets are now routed with their summing nodes between supplies (see the note on
summing-node coupling). On commit dacb5f8 the coupling of other signals onto the four nets is
37 fF in all, 11 fF onto each top-plate net, and no gate drive or bottom plate gives more
than 1 fF. The rest is spread: gate and clock lines 4 to 5 fF a net, bottom plates 1 to 4 fF
a net, and vcm up to 1.9 fF. Most of it is likely the top-plate lines' third-metal drops,
which cross the bottom-plate and gate tracks of the channel next to the array.

In the run on commit dacb5f8, ps rose for one clock period in the middle of the third
conversion (10.41 to 10.63 µs), so that conversion was sampled again and its code is wrong.
The clkgen of this branch still holds the sampling state in the held_s latch, which the
design review (F3) found set by a single coarse time step, and the saved nodes do not show
whether the sequencer or that latch gave the pulse. On the other seven conversions the codes
are 0 to 2 below the ideal, 1.7 LSB after the end points are taken out.

## After the shielding

The coupling of switching nets onto the summing and top-plate nets was then cut from 13.7 fF (p)
and 13.0 fF (n) to 6.3 fF a side on commit 52fb5c8 (see the note on summing-node coupling). The runs below are
on the comparator taken in from main at commit 1ffe378, whose schematic reads 1.286 LSB, so
they compare with that figure and not with the 0.714 LSB above. Each is one run of eight inputs
at tt, 1.8 V, 27 C and an input common mode of 0.9 V (`--at vcmin=0.9 --at temp=27 --at vdd=1.8`),
started with at most two of them at a time on a shared machine. The extracted runs use a scratch
copy of the configuration outside the project, made as before from the commit named.

| Run | Core | Wall time (min) | dc_error_lsb | residue_peak_v | power_mw | Codes less ideal |
|---|---|---|---|---|---|---|
| `signoff sim signoff/rajcyclicradix.toml`, commit 2c5d226 | schematic, wire estimates | 10.1 | 1.286 | 0.3943 | 0.3651 | -1 0 -1 0 0 +1 0 0 |
| `signoff sim`, scratch configuration | extracted, commit b2669aa | 11.7 | 1.573 | 0.3925 | 0.3692 | -1 -1 -1 -1 0 0 0 +2 |
| `signoff sim`, scratch configuration | extracted, commit 49e300c | 11.5 | 1.428 | 0.3976 | 0.3697 | -3 -2 -1 -1 -1 -1 -1 +1 |
| scratch deck | the same, with the remaining 6 fF a side moved to ground | 12.7 | 0.429 | 0.3911 | 0.3697 | -3 -2 -2 -1 -1 0 0 +1 |
| `signoff sim`, scratch configuration | extracted, commit 52fb5c8 | 11.5 | 1.572 | 0.4051 | 0.3696 | -3 -1 -2 -2 -1 -2 -1 0 |
| scratch deck | the same, with the phases' coupling onto the four nets moved to ground | 12.1 | 1.572 | 0.3989 | 0.3702 | -3 -1 -2 -1 -1 -1 -1 0 |

No ps pulse was spurious in these runs: ps fell once every 4 µs in each of them.

Against the 9.4 LSB of commit 7ab181e, the extracted core now reads within three codes of the
schematic at every input, and within two at all but one. Every extracted run shows a tilt of two to four codes from the
lowest to the highest input, which the end-point line takes out and the schematic does not
have. It stays when the switching coupling is moved to ground, so it comes from some other part
of the extracted core. With the remaining switching coupling of commit 49e300c moved to ground,
the codes move by one at three inputs and dc_error_lsb falls from 1.428 to 0.429 LSB. At this
size the figure is set by single codes, so the runs on commits b2669aa, 49e300c and 52fb5c8 do
not tell the three drawings apart, and what remains of the coupling is still worth about one
code. On commit 52fb5c8, moving only the phases' 3.1 to 3.6 fF a side to ground moves two codes
by one and leaves dc_error_lsb as it was, so the tilt is now the larger part of what separates
the extracted core from the schematic.

The convert.py of main at commit 548ad92 reads the input 20 ns before ps falls, because pe
kicks the input line in the last few ns. Read that way, the same records give 1.286 LSB on the
schematic, 1.143, 1.429 and 1.571 LSB on commits b2669aa, 49e300c and 52fb5c8, and 0.429 LSB
with the coupling moved to ground.

# Summing-node coupling in the drawn MDAC core

The coupling rows ask for at most 0.06 fF of net coupling from each summing node to the
outputs (C(sump, outp) minus C(sump, outn), and the same for sumn), with the feedback
capacitors left out. At 0.5 % per fF onto Cf this is 0.03 % of gain error. Unless a run is
named, the figures below come from `signoff extract signoff/mdac_core.toml` on the drawn
leaves and the core_coupling bench (`signoff sim signoff/mdac_core.toml core_coupling`), on
the extracted netlists, where no corner applies.

## First drawings

The first drawing gave 9.9 fF between sump and outp. Magic extracts the fourth-metal plate
that contacted each MIM top plate as coupling to the third-metal bottom plate underneath,
about 4.5 fF a unit, on top of the MIM device itself. A single via3 at the plate's edge with a
narrow tab brought that to 0.12 fF a unit. Paired output tracks of one common span, staggered
contacts on the output reset switch (xpz), summing-node tracks next to the rows between
supplies, and array columns of two units of one side under two of the other with a grounded
split line then gave 0.366 fF (p) and 0.459 fF (n), against the limit of 0.06 fF.

## Plate term of the top-plate contact

The fourth metal at each top-plate contact couples to the unit's own bottom plate. A
reference half-unit (mdac_unit, drawn by the layout script with the array's own plate,
contact and tab functions and no lines) extracts to 0.0969 fF between its plates. A scratch
extraction outside the project of the 16 array units as drawn, with their lines left off so
that every plate is a net of its own, gave 0.0958 to 0.0980 fF for every unit. Each value
equals the reference drawn with the same row's tab length, so the term depends only on the
row and nothing else in the array adds to it. It is carried by every Cs and Cf unit alike,
scales both sides of the gain ratio together, and the bench now takes off the share of the
two Cf units (twice the mdac_unit figure, which it prints as unit_plate_ff). The row with
the shorter tab is taken, so the figure errs by at most 1 aF on the high side.

## Changes to the drawing

Piece-by-piece extractions of the array leaf (a scratch copy with vias removed and every
piece of the four nets labelled, outside the project) showed where the rest came from:

- The Cf top line ran down past the lower half of its own plate. The contact now sits at the
  plate's lower corner, so the line starts below the plate. The own-line term fell from
  0.045 fF to 0.003 fF a side, and the plate term from 0.121 fF to 0.097 fF a unit.
- Output stubs crossed the summing tracks in unequal numbers (three outp and four outn), and
  each crossing adds about 0.05 fF. The two rows of the array are now shifted so that their
  summing-node devices stand over each other, and the capacitor lines widen only the spans of
  the channel they land in. The only output stubs under the summing tracks are then the two
  xpz switches' own, one of each side.
- The xpz switch's own first-metal stubs gave 0.06 to 0.10 fF a side. Its drain stub now
  stands 2 µm further off on a longer local-interconnect strip, and a grounded first-metal
  stub runs over the device between its two stubs. Summing-node joiners keep clear of it.

## Top-plate nets

In amplify the Cs top plates are joined to the summing node through xpa, so their coupling
acts as the summing node's. The rows counted only sump and sumn. After the changes above the
top nets added -0.044 fF (p) and -0.107 fF (n) of net coupling to the outputs, and they ran as
ordinary tracks among the DAC gate drives: xsidep_top saw 6.5 fF to hn4 and 6.4 fF to hn2, and
xsiden_top 5.9 fF to the bottom plate of xsiden.xu4 and 3.4 fF to peb. A gate drive that
switches at the start of amplify moves the summing node's charge by tens of mV at the output.

The top nets are now near nets too, on the tracks next to their summing nodes
(xsidep.top, sump, vss, sumn, xsiden.top, vdd from the row outwards), and the summing-node
switches have 10 µm of room on either side, so that the top-plate lines widen the near span
over no other device's output stub. No gate drive or bottom plate now couples more than 1 fF
to a top net. The bench counts each side's top net with its summing node.

## Switching nets onto the summing nodes

The converter on the extracted core (see the note on the converter on the extracted MDAC core)
showed that the coupling of other signals onto the summing nodes and the Cs top plates, more than
their coupling to the outputs, set its error. The bench therefore also sums, for each side, the
extracted coupling of every net of mdac_array that moves during a conversion onto the summing
node and that side's top-plate net. Supplies, vcm, the references, the outputs and the four
summing and top-plate nets count as quiet. The totals are aggressor_p_ff and aggressor_n_ff,
their difference is aggressor_balance_ff, and the largest single net is printed too.

On commit 1ffe378 the totals were 13.7 fF (p) and 13.0 fF (n). The changes were:

- The top-plate and feedback lines dropped on third metal from the array across every track
  of the channel next to it. They now stay on fourth metal down to their own tracks, over a
  grounded third-metal plate that covers each column's lines from the channel's vdd track to
  the foot of the array and joins the column's shield line. On commit 49e300c the plate also ran
  up the array, 0.75 µm narrower to keep the MIM spacings. That took 0.3 fF a side off the
  coupling but added about 35 fF a side between the summing and top-plate nets and the supplies,
  which lowers the feedback factor, so the plate now stops below the array. The converter runs
  on the two drawings differ by single codes only (see the note on the converter on the
  extracted MDAC core).
- The joiners of the summing and top-plate nets between the two channels, and the summing
  nodes' drops to their pins, were plain third-metal lines over the rows and the far tracks.
  They are now fourth-metal lines over a grounded third-metal strip 1.2 µm wide, tied to the vss
  track of each channel, and they step aside on fourth metal to land on their own tracks.
- The vcm switch of the sixth unit (xu6.xpa) was sorted among the summing-node switches by its
  name, which widened the near tracks over its bottom-plate and gate stubs. It now stands with
  the other unit switches.
- The sump pin ran for 55 µm with open space between it and the ps track 6 µm above, and took
  0.53 fF from it, while the sumn pin below it was screened. The vss and vdd pins now run on past
  both summing-node pins.

| Coupling onto one side (fF, p / n) | Commit 1ffe378 | Commit b2669aa | Commit 49e300c | Commit 52fb5c8 |
|---|---|---|---|---|
| Phases (ps, pe, pr, pa, pz and complements) | 5.52 / 5.56 | | 3.55 / 3.06 | 3.57 / 3.07 |
| Gate drives and gating logic | 3.70 / 2.74 | | 1.12 / 0.85 | 1.12 / 0.85 |
| Other side's bottom plates | 1.88 / 2.27 | | 0.46 / 0.84 | 0.66 / 1.23 |
| Own side's bottom plates | 2.59 / 2.48 | | 0.88 / 1.12 | 0.95 / 1.17 |
| Total, aggressor_p_ff / aggressor_n_ff | 13.70 / 13.04 | 7.66 / 8.01 | 6.02 / 5.87 | 6.30 / 6.32 |
| Summing and top-plate nets to the supplies | 69 / 76 | 85 / 93 | 128 / 131 | 93 / 97 |

Commit b2669aa has the fourth-metal lines and plates only. What remains is mostly the gate
stubs of the summing-node switches themselves (pa, pab, pe, peb, pz, pzb), which cross under
the near tracks. They switch alike on both sides in every cycle, and in complementary pairs. The
own side's bottom plates, about 1 fF a side, only add to the Cs units. The project rows
core_aggressor_p and core_aggressor_n hold each total to 6.8 fF, the drawing's figure with
0.5 fF to spare, and core_aggressor_balance holds the difference to ±0.5 fF, since 0.5 fF
switched by 1.8 V is 0.9 fC, one LSB at the input through the 600 fF of Cs.

The planted missing via now leaves out the landing stack (via3, third-metal pad and via2) under
the first top-plate line of the array, because those lines no longer meet a third-metal drop
under the array.

## Figures

Figures in fF, p side / n side, from the core_coupling bench on the extracted leaves.

| Drawing | Sum to own output | Sum to other output | Top plates to own output | Top plates to other output | Plate term a unit | Row figure |
|---|---|---|---|---|---|---|
| Commit 7ab181e | 0.772 / 0.763 | 0.406 / 0.304 | 0.559 / 0.543 | 0.582 / 0.577 | 0.121 | 0.366 / 0.459 as then defined, 0.101 / 0.184 as now |
| Commit 3580825 | 0.536 / 0.501 | 0.293 / 0.269 | 0.515 / 0.507 | 0.559 / 0.614 | 0.097 | 0.049 / 0.038 without the top plates, 0.005 / -0.070 with them |
| Commit dacb5f8 | 0.486 / 0.484 | 0.241 / 0.254 | 0.518 / 0.495 | 0.587 / 0.549 | 0.097 | -0.018 / -0.018 |
| Commit 49e300c | 0.393 / 0.393 | 0.133 / 0.151 | 0.337 / 0.297 | 0.389 / 0.380 | 0.097 | 0.014 / -0.035 |
| Commit 52fb5c8 | 0.395 / 0.396 | 0.136 / 0.153 | 0.339 / 0.299 | 0.390 / 0.382 | 0.097 | 0.014 / -0.034 |

The two coupling rows and the three aggressor rows are met on commit 52fb5c8. Most of what
remains of the coupling to the outputs is the xpz devices' own diffusion and contacts, about
0.04 fF a side, which the top plates' slightly larger coupling to the other output offsets. DRC
(both decks) and LVS of the three leaves and of mdac_unit pass, and the planted missing via is
still caught by the LVS of mdac_array
(`signoff run signoff/mdac_core.toml --only lock,drc,lvs,pex,faults`).

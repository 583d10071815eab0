# Summing-node coupling in the drawn MDAC core

The coupling rows ask for at most 0.06 fF of net coupling from each summing node to the
outputs (C(sump, outp) minus C(sump, outn), and the same for sumn), with the feedback
capacitors left out. The figures below come from `signoff extract signoff/mdac_core.toml`
on the three drawn leaves and the core_coupling bench (`signoff sim signoff/mdac_core.toml
core_coupling`), on the extracted netlists, where no corner applies.

The first drawing gave 9.9 fF between sump and outp. Magic extracts the fourth-metal plate
that contacted each MIM top plate as coupling to the third-metal bottom plate underneath,
about 4.5 fF a unit, on top of the MIM device itself. Every top plate now has one via3 at its
edge and a narrow tab, so that term fell to 0.12 fF a unit (a one-unit scratch extraction
outside the project, with the same contact). A full-width routing channel then gave 0.7 fF net a side, most of it
from the output tracks being crossed by more stubs on one side than the other.

We made the following changes, in this order:

- The output pair takes adjacent tracks of one common span in every channel, so that a line
  crossing one output crosses the other too.
- The output reset switch (xpz) takes its source contacts on one half of the gate and its
  drain contacts on the other, so that its contact rows no longer face each other.
- The summing nodes take the tracks next to the rows, with ground and supply between them,
  and their switches sit together under the feedback capacitors. Pairing them across the
  whole channel had cut the net figure, but it put 132 fF on sump and 43 fF between sump and
  sumn.
- Every array column holds two units of one side under two of the other, and a grounded
  fourth-metal line separates the two groups of lines in each gap.
- Both summing nodes take one common span, and their vertical lines keep clear of the
  output stubs.

The net figure is now 0.37 fF on the p side and 0.46 fF on the n side, so both rows are still
missed. About 0.24 fF of each is the contact term of the side's two Cf units. Every Cs unit
carries the same term, so it leaves the gain ratio unchanged, but the row counts it. Most of
the rest comes from the xpz switch's own source and drain wiring. Between the two sides
(sump and the p-side top plates against sumn and the n-side top plates) 5.6 fF remain, down
from 24 fF.

The extracted leaves also load the summing nodes more than the levels estimated (5 fF each).
In the array sump carries 59 fF and the p-side Cs top net 83 fF (65 fF and 83 fF on the n
side), and both sit on the summing node in amplify, with 14 to 17 fF more in the OTA. The
outputs carry about 125 fF in the array, 140 fF in the OTA and 30 fF in the CMFB, against
25 fF estimated.

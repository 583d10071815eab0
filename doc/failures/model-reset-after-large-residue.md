# Cf reset after a large residue

The first residue record of the model bench forced first residues of +-0.45 and +-0.7 V and
took two more cycles from each. Its later-cycle residues missed 3 r - (c/2) Vref by up to 30 mV.
A least-squares fit with free gains and levels left 20.5 mV, with a cubic in the residue 15.6 mV,
and with cubics in both the residue and the cycle's input 8.5 mV. The run was a scratch run of the
model bench's residue deck outside CI, at tt in video on the extracted core.

Probing the summing nodes in a second scratch run (two mini-conversions) showed why. After a
held residue of +0.694 V, pz closed at 2129.8 ns and opened at 2157.7 ns, 28 ns later, and the
output still read 70 mV at 2155 ns. The reset decays with a time constant near 11 ns, against
the 1 ns that the reset switch alone gives, so the OTA slews through it, and charge is left on
Cf when pa rises. With first residues within +-0.34 V (the `signoff sim` run of the model bench
at tt), both cycles fit a straight line within 0.72 mV over residues within +-0.35 V.

A working sub-ADC leaves residues within Vref/2 plus its threshold errors, so the residue deck
now keeps first residues within +-0.34 V, and the model's later-cycle curve holds only there.
The reset itself is not changed. It is the suspected cause of the later-cycle gain error in
`signoff/pending` (mdac_gain), and this record shows that it grows with the residue that came
before.

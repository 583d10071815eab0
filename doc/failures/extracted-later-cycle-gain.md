# Later-cycle gain on the extracted core

Once every bench simulated the extracted core, the mdac bench read a cycle-2 gain of 3.0204 at
ss_cold in video and 2.9811, 2.9845 and 2.9852 at tt, ss_hot and ff_hot in stills, in the
`signoff run` of commit aa85070. Cycle 1 stayed within 3.00055 to 3.00563. On the schematic at
tt the same OTA had read 2.9995 and 3.0009 in video.

Cycle 2 follows a resample phase and a Cf reset. The extracted summing nets carry 93 to 97 fF
to the supplies against the 5 fF that the schematic's wire estimates gave, which slows the
reset, and the OTA notes report 1 to 2 mV left across Cf when pz opens. We suspect this, but
have not shown it yet. The cycle-1 gain moved up by about 0.2 %, which matches the 0.95 to
1.17 fF that the extraction shows between each side's top plates and its own bottom plates, a
capacitance that adds to Cs alone.

The gain of cycle 2 was also sensitive to the time step on the schematic: at tt in video the
old OTA read 3.0086, 2.9941 and 2.9987 at 5, 2 and 1 ns, and the gain-boosted one 3.0009,
2.9985 and 2.9992 (scratch copies of the mdac deck outside CI). Stills at a 20 ns step read
3.011, and 3.0047 at 5 ns, so the deck now takes 5 ns in both modes.

Not fixed yet; the row stands in `signoff/pending`.

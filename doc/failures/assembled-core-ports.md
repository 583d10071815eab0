# Assembled MDAC core without ports

The layout script wrote the assembled core, cell mdac_core (mdac_array, ota and cmfb abutting
left to right), only for the layout picture. Its top cell held no label, so none of the 35
ports of `levels/mdac_core.spice` could be found on it, and the drawn-core configuration listed
the three leaves alone. The core that a user places could not be extracted as one cell, and no
LVS showed that the leaves connect where they abut. Every extracted-core figure joined three
leaves, each extracted alone, with the schematic wires of the level, so the abutments and the
coupling between neighbouring leaves were in no run.

## What was seen

With mdac_core listed in `signoff/mdac_core.toml` (commit 82e8dcb), its DRC passed, and LVS and
extraction failed with "the port vinp has no label on a drawn shape of the top cell" for every
port.

## Fix

- The top cell labels each port on a 0.3 µm square of the metal under the leaf's own label of
  that net. The array gives the inputs, outputs, references, vcm, the thermometer lines, the
  phases and the supplies, the OTA its four bias lines, and the CMFB vbref and its refresh and
  preset phases.
- With the labels in place LVS found vcm in two pieces: 107 nets in the layout against 106 in
  the schematic, with the CMFB's four refresh switches on a net of their own. The CMFB and the
  array each take vcm on a track of their own, and the OTA stands between them. A third-metal
  strap below the core now joins the two tracks. The abutments themselves needed no change:
  outp, outn, the summing nodes, vcmfb and the supplies meet on the side pins.
- At 2.3 µm below the leaves the strap ran under the array's sumn pin and added 0.31 fF between
  sumn and vcm (0.09 fF to sump). At 7.8 µm it adds 0.03 fF to sumn and nothing to sump, and
  that is where it is drawn.
- mdac_core is now DRC clean in both decks and matches the level (231 devices, 35 ports). Its
  extraction holds 4220.7 fF of wiring, 48 fF more than the three leaves extracted alone. The
  strap adds 52 fF to vss, and the merged pins at the abutments take a few fF off.
- `make extract` also extracts the assembled core and folds its OTA fingers (363 fingers into
  221 devices). The models configuration lists mdac_core with that netlist, so the mdac bench,
  the converter decks and startup simulate the assembled core. The loop bench and the model still
  place the leaves apart, because they break the loops and reach the summing nodes.

## Runs

`signoff sim signoff/rajcyclicradix.toml mdac --corner tt` on commit 198b9a9 (strap at 2.3 µm),
on the folded assembled core: gain 3.0006 to 3.0027 in video and 2.9988 to 3.0022 in stills,
against 2.9998 to 3.0028 and 2.9976 to 3.0023 on the leaves in the `.ci/run` of aa34ee3. The
unfolded assembled core read 2.9993 to 3.0026 in video, which is the scatter of the
configuration's tolerance on the cycle-2 gain (about 0.1 %). startup at tt in video read 0 LSB.

The `.ci/run` of 7daddf0 met every row at every locked corner on the assembled core: cycle-1 gain
2.9987 to 3.0038 and cycle-2 gain 2.9955 to 3.0026 over the four corners in both modes. On the same
commit convert_video at ss_cold was run once more at trtol 1 (the configuration's options without
xtrtol = 7, `signoff sim` of a scratch copy of the configuration). It gave the same eight codes as
the CI run (30 167 304 441 578 715 853 990) and a largest residue of 0.4009 V against 0.4058 V.

# OTA loop bench: 1 TOhm holds do not hold

The first ota_loop bench held sump, sumn and vcmfb at their transient values through 1 TOhm from fixed sources.
The operating point then put both outputs near 36 mV and the summing nodes 45 mV from the transient, at tt.
The nodes are not capacitor-only: the off pz switch and the junctions tie each summing node to an output through gigaohms, and ngspice's gmin adds 1 pS on every node, so 1 TOhm from a source moves them very little.
Lowering gmin made it worse, because the leakage then set the nodes alone.

The bench now holds each node through 1 TOhm into 1 F, and a current source driven by that filtered voltage puts the node at its target at DC.
Above a microhertz the filter is shorted and the node sees only 1 TOhm, so the loop gain is untouched.
With the CMFB switches frozen the common-mode loop is open at DC, and a nanovolt on vcmfb moved the outputs by 5.8 mV, so vcmfb is servoed on the output common mode instead.
The operating point now lies within 0.4 mV of the transient at tt in both modes.

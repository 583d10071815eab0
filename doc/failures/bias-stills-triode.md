# Cascode bias headroom halved in stills

The vbpc and vbnc generators set the folding source and sink Vds with a long triode
device in series with a cascode diode. A triode device behaves as a resistor, so when
stills cut the bias current to a quarter its drop fell from 0.28 V to 0.15 V. The
folding sources and sinks then sat at the edge of saturation and the open-loop gain
in stills dropped from 82 dB to 77 dB.

Each triode device now has a second one in series, twice as long, shorted by a switch
on speed in video. In stills the resistance triples and the drop returns to about
0.28 V, which gives 83 dB at zero swing and 79 dB at ±0.4 V per side at tt.

The vbnc generator no longer needs its switched device, because its branch now carries the
video current in both modes (see the note on the first stills conversion at ss_cold). Only the
vbpc generator keeps the switched pair.

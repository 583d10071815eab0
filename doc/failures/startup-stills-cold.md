# First stills conversion after start-up at ss_cold

With the gain-boosted OTA the startup bench in stills read codes 574 599 599 599 at ss_cold
for an input whose ideal code is 600, so the first conversion was 25 LSB off, and the output
common mode at the first amplify phase was 0.09 V (`signoff run` of commit aa85070). The video
runs and the other stills corners read within 1 LSB, and the plain-cascode OTA had read 0 LSB
everywhere.

The new OTA's L = 4 cascodes and sinks and their replicas put several pF of gate capacitance
on the bias lines, and in stills those lines carry a quarter of the current, so we suspect the
bias has not settled two clocks after rst_n rises at -40 C. This is not shown yet. A fix that
keeps the required reset length is to run the bias at the video current while rst_n is low.

Not fixed yet; the row stands in `signoff/pending`.

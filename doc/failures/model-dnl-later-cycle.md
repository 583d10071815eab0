# Model DNL at ss_cold and ff_hot

The model bench reads a largest DNL of 1.068 LSB at ss_cold and 0.826 LSB at ff_hot, against
0.5, while tt and ss_hot read 0.211 and 0.275 LSB. These are `signoff sim` runs of the model
bench on commit 2d573ab in video, on the extracted core.

The residue record of the same runs points to the later cycles. They amplify by 3.0247 at
ss_cold and by 2.9852 at ff_hot, against DAC level spacings worth 3.0000 and 2.9925, an
interstage error of +0.83 % and -0.24 %. A gain error e moves every transition of its digit by
171 e LSB referred to that cycle, so a later-cycle error of 0.83 % costs about 0.47 LSB at the
input on top of cycle 1's, and the DNL budget of the architecture allows 0.10 % in every cycle.

We reran the model alone on the parameters of these runs (scratch runs outside CI). With the
later-cycle gain set to the level spacing and everything else as measured, ss_cold reads
0.196 LSB, so the later-cycle gain is the whole cause there. At ff_hot the same change leaves
0.558 LSB, and 0.559 with both gains set to the spacing. The rest comes from the spread of the
fitted level steps (0.7972 to 0.7989 V at the output, about +-0.18 LSB at the input) and the
MIM mismatch draw. The levels are fitted to about 1 mV there (largest fit error 2.1 mV over
the residues within Vref/2), so that part is not yet separated from the fit.

The later-cycle error is the one that the mdac bench shows (Later-cycle gain on the extracted
core). Not fixed yet; model_dnl stands in `signoff/pending`.

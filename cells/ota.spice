.subckt ota inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss
* outp rises with inp, so the feedback capacitor from outp goes to inn.

* INPUT PAIR
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low Vt keeps the tail in saturation, L=0.5 keeps beta near 0.22
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to xm1
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 16 fingers of the vbn diode

* FOLDING SOURCES
xm3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 $ 14 fingers of the vbp replica, L=1 for ro
xm4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 $ matched to xm3

* CASCODES
xm5 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ wide for low Vdsat at 1.3 V out, standard Vt for gm*ro
xm6 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ matched to xm5
xm7 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ wide for low Vdsat at 0.5 V out, L=2 for gm*ro
xm8 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ matched to xm7

* COMMON-MODE SINKS
* vcmfb sits at vbref when the output common mode is at vcm.
xm9 sinkp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32 $ 6 fingers of the vbref replica, L=2 for ro
xm10 sinkn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32 $ matched to xm9

.ends

.subckt ota inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss
* outp rises with inp, so the feedback capacitor from outp goes to inn.

* INPUT PAIR
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low Vt keeps the tail in saturation, L=0.5 keeps beta near 0.22
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to xm1
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 10 fingers of the vbn diode

* FOLDING SOURCES
* Each side carries 1.3 times the whole tail, so neither cascode cuts off while the pair slews.
xm3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=0.5 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06 $ 13 fingers of the vbp replica, W/L=20 for a Vdsat near 0.09 V when hot
xm4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=0.5 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06 $ matched to xm3

* CASCODES
xm5 outp gatep foldp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ wide for low Vdsat at 1.3 V out, L=0.5 as the booster supplies the gain
xm6 outn gaten foldn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ matched to xm5
xm7 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ L=4 keeps gm*ro high at 0.5 V out
xm8 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ matched to xm7

* COMMON-MODE SINKS
* vcmfb sits at vbref when the output common mode is at vcm.
xm9 sinkp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 fingers of the vbref replica
xm10 sinkn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to xm9

* FOLD REFERENCE
* foldr copies the folding source replica of the bias cell, so the boosted folding nodes
* sit at the Vds that the vbp diode was set up with.
xr1 foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one folding source finger
xr2 vss vbpc foldr vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to xpa2 in bias
xr3 vdd foldr shiftr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift, matched to xbp1
xr4 shiftr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbn finger

* PMOS CASCODE BOOSTERS
* At 1.62 V and 1.3 V out the folding source and cascode share about 0.3 V, too little
* for plain cascodes, so each booster holds its folding node at foldr. The cascode gate
* sits as low as 0.27 V when the PMOS is slow and cold, so the booster drives it from an
* NMOS mirror, which reaches down to 0.1 V, and takes its inputs on a PMOS pair.
* Source followers shift both inputs down by one Vgs to give the pair's tail headroom.
* The booster loop crosses at 13 to 16 MHz with 62 to 64 deg in video, twice the amplify
* loop's crossover.
xbp1 vdd foldp shiftp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular Vt for the larger shift
xbp2 shiftp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbn finger
xbp3 loadp shiftr tailp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, so the tail keeps 0.12 V when slow and cold
xbp4 gatep shiftp tailp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xbp3
xbp5 tailp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one folding source finger
xbp6 loadp loadp vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=8 for gain, which also puts the mirror's pole and zero below the booster crossover
xbp7 gatep loadp vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xbp6
xbn1 vdd foldn shiftn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xbp1
xbn2 shiftn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xbp2
xbn3 loadn shiftr tailn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xbp3
xbn4 gaten shiftn tailn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xbp3
xbn5 tailn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xbp5
xbn6 loadn loadn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xbp6
xbn7 gaten loadn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xbp6

* OUTPUT LOAD
* With pz closed the OTA drives little more than its own outputs. A small load lowers the
* reset-state crossover, and a larger one would slow the slew back from the last residue.
xcl1 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF
xcl2 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcl1

.ends

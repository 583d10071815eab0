.subckt cmp_mux vinp vinn outp outn ps psb pr prb cmpp cmpn vdd vss

* INPUT GATES
* The bus settles through 1 kOhm sources into about 0.3 pF, so small
* switches are enough. Low threshold keeps both halves on near 0.9 V at ss_cold.
* small, bus time constant well under 10 ns
xm1 vinp ps cmpp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width for mobility
xm2 vinp psb cmpp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small, bus time constant well under 10 ns
xm3 vinn ps cmpn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width for mobility
xm4 vinn psb cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESIDUE GATES
* small, bus time constant well under 10 ns
xm5 outp pr cmpp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width for mobility
xm6 outp prb cmpp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small, bus time constant well under 10 ns
xm7 outn pr cmpn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width for mobility
xm8 outn prb cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends

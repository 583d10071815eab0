.subckt cmp_mux vinp vinn outp outn ps psb pr prb cmpp cmpn vdd vss

* INPUT GATES
* The comparator inputs draw a slowly decaying current of some tens of nA
* after each step, so the switches are sized to keep the bus within 0.1 mV of
* its source rather than for speed. Low threshold keeps both halves on near
* 0.9 V at ss_cold.
* 0.9 kOhm with the pfet at tt, 2.7 kOhm at ss_cold
xm1 vinp ps cmpp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* twice the nfet width for hole mobility
xm2 vinp psb cmpp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.9 kOhm with the pfet at tt, 2.7 kOhm at ss_cold
xm3 vinn ps cmpn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* twice the nfet width for hole mobility
xm4 vinn psb cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* RESIDUE GATES
* 0.9 kOhm with the pfet at tt, 2.7 kOhm at ss_cold
xm5 outp pr cmpp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* twice the nfet width for hole mobility
xm6 outp prb cmpp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.9 kOhm with the pfet at tt, 2.7 kOhm at ss_cold
xm7 outn pr cmpn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* twice the nfet width for hole mobility
xm8 outn prb cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends

.subckt bias ibias speed vbn vbnc vbp vbpc vbref vdd vss

* SPEED SELECT
xmi1 speedb speed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic inverter
xmi2 speedb speed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic inverter
xms1 switched speed ibias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes a 0.7 V gate, so low Vt
xms2 switched speedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only discharges a gate

* REFERENCE DIODE
xm0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 unit fingers of 0.625 uA

* SINKS FOR THE PMOS LINES
* One finger is always on and three follow speed, so stills keeps a quarter of the current.
xma1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit finger
xma3 vbp switched vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ three unit fingers
xmb1 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit finger
xmb3 vbpc switched vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ three unit fingers

* VBP CASCODED DIODE
xpa1 srca vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one folding source finger
xpa2 vbp vbpc srca vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ cascode at the fold reference density

* VBPC LOW-VOLTAGE CASCODE BIAS
* The triode pair sets the folding source Vds at 0.12 to 0.20 V, which leaves the boosted PMOS
* cascode 0.10 to 0.18 V at 1.62 V and 1.3 V out. Its length triples in stills because the
* current drops by four.
xpb3 srcm vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twice xpb1, shorted in video
xpb1 srcb vbpc srcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow for triode
xpbs srcm speedb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, a few mV drop
xpb2 vbpc vbpc srcb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ cascode at the fold reference density

* NMOS LINES FED FROM VBP
* vbnc carries the video current in both modes. Its line holds about 10 pF of cascode gates,
* which a quarter current could not charge before the first conversion in stills.
xpc1 srcc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one folding source finger
xpc3 srcx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=4.35 as=5.8 pd=30.87 ps=41.16 $ three more fingers in stills
xpcs srcc speed srcx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on in stills, a few mV drop
xpc2 vbnc vbpc srcc vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to xpa2
xpd1 srcd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one folding source finger
xpd2 vbref vbpc srcd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to xpa2
xpe1 srce vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one folding source finger
xpe2 vbn vbpc srce vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to xpa2

* VBNC LOW-VOLTAGE CASCODE BIAS
* Same scheme as vbpc at the video current, sink Vds 0.23 to 0.30 V. In stills the OTA
* cascodes run at a quarter of that, so their sinks get about 40 mV more.
xnc1 sinkc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for triode
xnc2 vbnc vbnc sinkc vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two fingers of the OTA NMOS cascode

* VBREF SINK REPLICA
xnd2 vbref vbnc sinkd vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matched to xnc2
xnd1 sinkd vbref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one OTA sink finger

* VBN
xne1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one OTA tail finger

.ends

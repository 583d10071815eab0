.subckt cmfb outp outn vcm vbref vcmfb p1 p1b p2 p2b pst pstb vdd vss

* SENSE
xcsp vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, top plate on the high-impedance side
xcsn vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched to xcsp

* REFRESH
xcrp refp sidep sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ half the sense cap, slow and quiet refresh
xcrn refn siden sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcrp

* PHASE 1, CHARGE TO VCM AND VBREF
xs1an sidep p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs1ap sidep p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half
xs1bn siden p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs1bp siden p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half
xs1cn refp p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs1cp refp p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half
xs1dn refn p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs1dp refn p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half

* PHASE 2, SHARE WITH THE SENSE CAPS
xs2an sidep p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs2ap sidep p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half
xs2bn siden p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs2bp siden p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half
xs2cn refp p2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs2cp refp p2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half
xs2dn refn p2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs2dp refn p2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half

* PRESET
* The outputs are held at vcm while pst is high, so the sense caps start with the right charge after power-up.
xs3an outp pst vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs3ap outp pstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half
xs3bn outn pst vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs3bp outn pstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half
xs3cn vcmfb pst vbref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xs3cp vcmfb pstb vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NMOS half

.ends

.subckt mdac_core vinp vinn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb
+ p1 p1b p2 p2b pst pstb vbn vbnc vbp vbpc vbref vdd vss
xarray vinp vinn sump sumn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb vdd vss mdac_array

* outp follows the OTA's inp, so the p-side summing node goes to inn
xota sumn sump outp outn vcmfb vbn vbnc vbp vbpc vdd vss ota
xcmfb outp outn vcm vbref vcmfb p1 p1b p2 p2b pst pstb vdd vss cmfb

.ends

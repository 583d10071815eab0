.subckt mdac_core vinp vinn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb
+ p1 p1b p2 p2b pst pstb vbn vbnc vbp vbpc vbref vdd vss
xarray vinp vinn sump sumn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb vdd vss mdac_array

* outp follows the OTA's inp, so the p-side summing node goes to inn
xota sumn sump outp outn vcmfb vbn vbnc vbp vbpc vdd vss ota
xcmfb outp outn vcm vbref vcmfb p1 p1b p2 p2b pst pstb vdd vss cmfb

* WIRE ESTIMATES
* Summing nodes are short and shielded; outputs run to the array, the CMFB and the sub-ADC.
cwsump sump vss 5f
cwsumn sumn vss 5f
cwoutp outp vss 25f
cwoutn outn vss 25f
cwvcmfb vcmfb vss 3f
.ends

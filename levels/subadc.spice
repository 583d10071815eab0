.subckt subadc vinp vinn outp outn refp refn vcm ps psb pr prb pc t1 t2 t3 t4 t5 vdd vss
xladder refp refn tap1 tap2 vcm tap4 tap5 vss ladder
xmux vinp vinn outp outn ps psb pr prb cmpp cmpn vdd vss cmp_mux

* thresholds from -2Vref/3 (t1) to +2Vref/3 (t5)
xcmp1 cmpp cmpn tap1 tap5 pc t1 t1b vdd vss comparator
xcmp2 cmpp cmpn tap2 tap4 pc t2 t2b vdd vss comparator
xcmp3 cmpp cmpn vcm vcm pc t3 t3b vdd vss comparator
xcmp4 cmpp cmpn tap4 tap2 pc t4 t4b vdd vss comparator
xcmp5 cmpp cmpn tap5 tap1 pc t5 t5b vdd vss comparator

* WIRE ESTIMATES
* The comparator bus spans five comparators; the taps run the same length beside it.
cwcmpp cmpp vss 40f
cwcmpn cmpn vss 40f
cwtap1 tap1 vss 15f
cwtap2 tap2 vss 15f
cwtap4 tap4 vss 15f
cwtap5 tap5 vss 15f
.ends

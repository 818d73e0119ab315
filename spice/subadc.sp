* Sub-ADC: threshold ladder, six comparators and the phase generator they share

.subckt subadc vdd vss clk vinp vinn vrefp vrefn t1 t2 t3 t4 t5 t6

Xladder vrefp vrefn vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder

* Comparators, -0.5 V to +0.5 V
* Tap k sits k x 50 mV above vrefn, so taps k and 16-k give a threshold of (2k-16) x 50 mV.
Xph vdd vss clk reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator_phases
Xc1 vdd vss vinp vinn tap3 tap13 t1 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc2 vdd vss vinp vinn tap5 tap11 t2 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc3 vdd vss vinp vinn tap7 tap9 t3 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc4 vdd vss vinp vinn tap9 tap7 t4 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc5 vdd vss vinp vinn tap11 tap5 t5 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc6 vdd vss vinp vinn tap13 tap3 t6 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator

* Estimated wire load
Cw1 clk vss 6f
Cw2 vinp vss 5f
Cw3 vinn vss 5f

.ends subadc

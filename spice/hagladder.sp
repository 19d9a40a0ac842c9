* ==============================================================================
* hagladder.sp   filter top level: core, bias and tuning DAC
* ==============================================================================

.subckt hagladder iin iout iref code5 code4 code3 code2 code1 code0 range width1 width0 vdd vss fast
xdac   iref code5 code4 code3 code2 code1 code0 itune vdd vss tune_dac
xbias  itune range fast vbp vbps vbpc vbpcs vbnc vdd vss bias
xcore  iin iout vbp vbps vbpc vbpcs vbnc range width1 width0 vdd vss core
xwires iref itune range width1 width0 vbp vbps vbpc vbpcs vbnc vss top_wires
.ends hagladder

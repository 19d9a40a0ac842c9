* ==============================================================================
* hagladder.sp   filter top level: core, bias and tuning DAC
* ==============================================================================

.subckt hagladder iin iout iref code5 code4 code3 code2 code1 code0 range wide vdd vss fast
xdac   iref code5 code4 code3 code2 code1 code0 itune vdd vss tune_dac
xbias  itune range fast vbp vbps vbpc vbpcs vbnc vdd vss bias
xcore  iin iout vbp vbps vbpc vbpcs vbnc range wide vdd vss core
xwires iref itune range vbp vbps vbpc vbpcs vbnc vss top_wires
.ends hagladder

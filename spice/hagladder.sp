* ==============================================================================
* hagladder.sp   filter top level: core, bias and tuning DAC
* ==============================================================================

.subckt hagladder iin iout iref code5 code4 code3 code2 code1 code0 range vdd vss
xdac  iref code5 code4 code3 code2 code1 code0 itune vdd vss tune_dac
xbias itune vbp vbpc vbnc vdd vss bias
xcore iin iout vbp vbpc vbnc range vdd vss core
.ends hagladder

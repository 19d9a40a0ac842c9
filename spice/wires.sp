* ==============================================================================
* wires.sp   estimated wire loads of the schematic nets
* ==============================================================================
* The core's loads go once the core is drawn and extracted. The top level's
* stay, because ground-referred capacitance on a PMOS gate line is what lets
* supply ripple through above the line's corner.

* ------------------------------------------------------------------------------
* Core nodes
* ------------------------------------------------------------------------------
.subckt core_wires iin n2 n3 n4 n5 s1 s3 s5 iout vss
cw1   iin  vss 60f
cw2   n2   vss 60f
cw3   n3   vss 60f
cw4   n4   vss 60f
cw5   n5   vss 60f
cws1  s1   vss 30f
cws3  s3   vss 40f
cws5  s5   vss 30f
cwout iout vss 30f
.ends core_wires

* ------------------------------------------------------------------------------
* Bias lines and the lines between blocks
* ------------------------------------------------------------------------------
* Each bias line runs about 400 um along the core at 0.2 fF/um to substrate.
* iref has no load here, because it is the DAC's own gate line and comes
* with the DAC's extracted layout. itune runs between the DAC and the bias
* master, outside both layouts, so its load stays.
.subckt top_wires iref itune range width1 width0 vbp vbps vbpc vbpcs vbnc vss
cwtune  itune vss 20f
cwrange range vss 80f
cwwid1  width1 vss 80f
cwwid0  width0 vss 80f
cwbp    vbp   vss 80f
cwbps   vbps  vss 80f
cwbpc   vbpc  vss 80f
cwbpcs  vbpcs vss 80f
cwbnc   vbnc  vss 80f
.ends top_wires

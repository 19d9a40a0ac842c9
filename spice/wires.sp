* ==============================================================================
* wires.sp   estimated wire loads of the core, before layout
* ==============================================================================
* Dropped once the core is drawn and extracted.

.subckt core_wires iin n2 n3 n4 n5 s1 s3 s5 pd vss
cw1 iin vss 60f
cw2 n2 vss 60f
cw3 n3 vss 60f
cw4 n4 vss 60f
cw5 n5 vss 60f
cws1 s1 vss 30f
cws3 s3 vss 40f
cws5 s5 vss 30f
cwpd pd vss 20f
.ends core_wires

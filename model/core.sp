* ==============================================================================
* core.sp   Verilog-A core of five integrators and three splitters
* ==============================================================================
* The blocks are joined as the transistor cells are in the core, and
* every link is a sink that carries the source's state only. The outputs that
* the core parks on vdd sink into the node park here, which a resistor ties to
* ground. S5's double copy sinks from iout, which a bench holds at 0 V, so the
* current out of iout is the filter's output at a passband gain of one.
*
* Parameters, with BLOCK one of int1 to int5, s1, s3 and s5:
*
*   Name                  Unit    Meaning
*   BLOCK_beta            A/V^2   square-law factor, f(v) = beta/2 (v - vt)^2
*   BLOCK_vt              V       threshold of the square law
*   BLOCK_ib              A       unit bias current, the quiescent f(V(x))
*   BLOCK_c               F       node capacitance, MIM and parasitic together
*   BLOCK_gout            S       drain conductance on the node, about its rest
*                                 voltage vq = vt + sqrt(2 ib / beta)
*   BLOCK_tau             s       lag of the block's plain copies
*   BLOCK_cs, BLOCK_gs    F, S    the source's middle node and its conductance
*                                 to the block's node
*   s1_tauk..s5_tauk      s       lag of a splitter's divided copies
*   int2_loss..int4_loss  -       state fraction that the loss copy returns
*                                 (0.4/nfan in the cells)
*   s1_m1, s5_m1          units   k copy units to k1 (S3)
*   s3_m1..s3_m4          units   k copy units to k1..k4 (S1, INT1, S5, INT5)
*   s1_ntot, s3_ntot,     units   units of the whole k copy
*   s5_ntot
*   s5_w2                 -       width of S5's output copy, in plain copies
*   cc_A_B                F       capacitance between nodes A and B (gate to
*                                 drain of the copies, and wiring)
*
* The defaults are the ideal set for gm 0.729 mS and a 20 MHz edge (0.2 V
* overdrive, splitter poles at 10^4 times the edge) with the cells' unit counts.

.subckt core_model iin iout
+ int1_beta=3.645m int1_vt=0.4 int1_ib=72.9u int1_c=7.6292p  int1_gout=0 int1_tau=0 int1_cs=0 int1_gs=1
+ int2_beta=3.645m int2_vt=0.4 int2_ib=72.9u int2_c=7.3733p  int2_gout=0 int2_tau=0 int2_cs=0 int2_gs=1 int2_loss=0
+ int3_beta=3.645m int3_vt=0.4 int3_ib=72.9u int3_c=12.834p  int3_gout=0 int3_tau=0 int3_cs=0 int3_gs=1 int3_loss=0
+ int4_beta=3.645m int4_vt=0.4 int4_ib=72.9u int4_c=6.5670p  int4_gout=0 int4_tau=0 int4_cs=0 int4_gs=1 int4_loss=0
+ int5_beta=3.645m int5_vt=0.4 int5_ib=72.9u int5_c=7.7220p  int5_gout=0 int5_tau=0 int5_cs=0 int5_gs=1
+ s1_beta=3.645m   s1_vt=0.4   s1_ib=72.9u   s1_c=0.58012f   s1_gout=0 s1_tau=0 s1_cs=0 s1_gs=1 s1_tauk=0
+ s3_beta=3.645m   s3_vt=0.4   s3_ib=72.9u   s3_c=0.58012f   s3_gout=0 s3_tau=0 s3_cs=0 s3_gs=1 s3_tauk=0
+ s5_beta=3.645m   s5_vt=0.4   s5_ib=72.9u   s5_c=0.58012f   s5_gout=0 s5_tau=0 s5_cs=0 s5_gs=1 s5_tauk=0
+ s1_m1=1 s1_ntot=30
+ s3_m1=3 s3_m2=3 s3_m3=8 s3_m4=8 s3_ntot=53
+ s5_m1=1 s5_ntot=11 s5_w2=2
+ cc_iin_n2=0 cc_iin_n3=0 cc_iin_n4=0 cc_iin_n5=0 cc_iin_s1=0 cc_iin_s3=0 cc_iin_s5=0
+ cc_n2_n3=0 cc_n2_n4=0 cc_n2_n5=0 cc_n2_s1=0 cc_n2_s3=0 cc_n2_s5=0 cc_n3_n4=0
+ cc_n3_n5=0 cc_n3_s1=0 cc_n3_s3=0 cc_n3_s5=0 cc_n4_n5=0 cc_n4_s1=0 cc_n4_s3=0
+ cc_n4_s5=0 cc_n5_s1=0 cc_n5_s3=0 cc_n5_s5=0 cc_s1_s3=0 cc_s1_s5=0 cc_s3_s5=0

.model lossy    lossy_int
.model lossless lossless_int
.model split    splitter

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------
nint1 iin s1       lossy    beta={int1_beta} vt={int1_vt} ib={int1_ib} c={int1_c} gout={int1_gout} tau={int1_tau} cs={int1_cs} gs={int1_gs}
nint2 n2  iin n3   lossless beta={int2_beta} vt={int2_vt} ib={int2_ib} c={int2_c} gout={int2_gout} tau={int2_tau} cs={int2_cs} gs={int2_gs}
+ loss={int2_loss}
nint3 n3  s3  park lossless beta={int3_beta} vt={int3_vt} ib={int3_ib} c={int3_c} gout={int3_gout} tau={int3_tau} cs={int3_cs} gs={int3_gs}
+ loss={int3_loss}
nint4 n4  n3  n5   lossless beta={int4_beta} vt={int4_vt} ib={int4_ib} c={int4_c} gout={int4_gout} tau={int4_tau} cs={int4_cs} gs={int4_gs}
+ loss={int4_loss}
nint5 n5  s5       lossy    beta={int5_beta} vt={int5_vt} ib={int5_ib} c={int5_c} gout={int5_gout} tau={int5_tau} cs={int5_cs} gs={int5_gs}

* ------------------------------------------------------------------------------
* Splitters
* ------------------------------------------------------------------------------
*     x  o1 o2   k1 k2   k3   k4
ns1   s1 n2 park s3 park park park split beta={s1_beta} vt={s1_vt} ib={s1_ib} c={s1_c} gout={s1_gout} tau={s1_tau} cs={s1_cs} gs={s1_gs} tauk={s1_tauk}
+ w2=1       m1={s1_m1} m2=1       m3=1       m4=1       ntot={s1_ntot}
ns3   s3 n2 n4   s1 iin  s5   n5   split beta={s3_beta} vt={s3_vt} ib={s3_ib} c={s3_c} gout={s3_gout} tau={s3_tau} cs={s3_cs} gs={s3_gs} tauk={s3_tauk}
+ w2=1       m1={s3_m1} m2={s3_m2} m3={s3_m3} m4={s3_m4} ntot={s3_ntot}
ns5   s5 n4 iout s3 park park park split beta={s5_beta} vt={s5_vt} ib={s5_ib} c={s5_c} gout={s5_gout} tau={s5_tau} cs={s5_cs} gs={s5_gs} tauk={s5_tauk}
+ w2={s5_w2} m1={s5_m1} m2=1       m3=1       m4=1       ntot={s5_ntot}

* ------------------------------------------------------------------------------
* Coupling between nodes
* ------------------------------------------------------------------------------
ccc_iin_n2 iin n2 {cc_iin_n2}
ccc_iin_n3 iin n3 {cc_iin_n3}
ccc_iin_n4 iin n4 {cc_iin_n4}
ccc_iin_n5 iin n5 {cc_iin_n5}
ccc_iin_s1 iin s1 {cc_iin_s1}
ccc_iin_s3 iin s3 {cc_iin_s3}
ccc_iin_s5 iin s5 {cc_iin_s5}
ccc_n2_n3 n2 n3 {cc_n2_n3}
ccc_n2_n4 n2 n4 {cc_n2_n4}
ccc_n2_n5 n2 n5 {cc_n2_n5}
ccc_n2_s1 n2 s1 {cc_n2_s1}
ccc_n2_s3 n2 s3 {cc_n2_s3}
ccc_n2_s5 n2 s5 {cc_n2_s5}
ccc_n3_n4 n3 n4 {cc_n3_n4}
ccc_n3_n5 n3 n5 {cc_n3_n5}
ccc_n3_s1 n3 s1 {cc_n3_s1}
ccc_n3_s3 n3 s3 {cc_n3_s3}
ccc_n3_s5 n3 s5 {cc_n3_s5}
ccc_n4_n5 n4 n5 {cc_n4_n5}
ccc_n4_s1 n4 s1 {cc_n4_s1}
ccc_n4_s3 n4 s3 {cc_n4_s3}
ccc_n4_s5 n4 s5 {cc_n4_s5}
ccc_n5_s1 n5 s1 {cc_n5_s1}
ccc_n5_s3 n5 s3 {cc_n5_s3}
ccc_n5_s5 n5 s5 {cc_n5_s5}
ccc_s1_s3 s1 s3 {cc_s1_s3}
ccc_s1_s5 s1 s5 {cc_s1_s5}
ccc_s3_s5 s3 s5 {cc_s3_s5}

* ------------------------------------------------------------------------------
* Parked copies
* ------------------------------------------------------------------------------
rpark park 0 1
.ends core_model

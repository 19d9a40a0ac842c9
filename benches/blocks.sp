hagladder blocks: splitter poles and lossless Q in the filter
* ==============================================================================
* blocks.sp   splitter poles, lossless Q and noise shares, in place
* ==============================================================================
* Each node's admittance comes from its own KCL in the trimmed filter. The
* current into a node is rebuilt from the gate voltages of the copies that
* sink from it and their operating-point gm, so the loops around the node
* drop out and every real load on it stays. A divided input is read at its
* common-gate device, from the fan's common source. Each divided ratio is a
* fan output's current over the whole fan's, against its share of the fingers.
*
* The noise summary names every device by its instance path, so this bench
* must run on schematics (signoff sim --schematic), where no device is
* renumbered.
.include ../spice/core.sp
.include ../spice/wires.sp
.include ../spice/hagladder.sp
.include fixture.sp

iin 0 iin dc 0 ac 1
hsense isense 0 vload 1

.control
.include trim.ctl

* transconductance of each sink: the always-on unit of a copy with its
* switch, or a whole fan device
echo "fe_hz = $fe_hz" > meta.txt
* units: widths on, in units of the 0.4 unit A; the splitters' nine
* range units are on at 20 MHz at every width level
let width_hi = floor(v(width1)/$vdd_v + 0.5)
let width_lo = floor(v(width0)/$vdd_v + 0.5)
let on_a = 1 - width_lo*(1 - width_hi)
let on_q = 1 - (1 - width_lo)*(1 - width_hi)
let on_p = width_lo*width_hi
let units = on_a + on_p + 1.5*on_q + 2.5*$range_on*(5 + 2*width_lo + 4*width_hi)
let splitter_units = on_a + on_p + 1.5*on_q + 2.5*$range_on*9
echo "units = $&units" >> meta.txt
echo "splitter_units = $&splitter_units" >> meta.txt
let value = @m.xdut.xcore.xint1.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_int1_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint1.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_int1_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint1.xmo1a.msky130_fd_pr__nfet_01v8_lvt[cdg]
echo "cdg_int1_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint1.xso1a.msky130_fd_pr__nfet_01v8[gds]
echo "gsw_int1_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint2.xmo2a.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_int2_o2 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint2.xmo2a.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_int2_o2 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint2.xmo2a.msky130_fd_pr__nfet_01v8_lvt[cdg]
echo "cdg_int2_o2 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint2.xso2a.msky130_fd_pr__nfet_01v8[gds]
echo "gsw_int2_o2 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint3.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_int3_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint3.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_int3_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint3.xmo1a.msky130_fd_pr__nfet_01v8_lvt[cdg]
echo "cdg_int3_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint3.xso1a.msky130_fd_pr__nfet_01v8[gds]
echo "gsw_int3_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint4.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_int4_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint4.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_int4_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint4.xmo1a.msky130_fd_pr__nfet_01v8_lvt[cdg]
echo "cdg_int4_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint4.xso1a.msky130_fd_pr__nfet_01v8[gds]
echo "gsw_int4_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint5.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_int5_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint5.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_int5_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint5.xmo1a.msky130_fd_pr__nfet_01v8_lvt[cdg]
echo "cdg_int5_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xint5.xso1a.msky130_fd_pr__nfet_01v8[gds]
echo "gsw_int5_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs1.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_s1_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs1.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_s1_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs1.xmo1a.msky130_fd_pr__nfet_01v8_lvt[cdg]
echo "cdg_s1_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs1.xso1a.msky130_fd_pr__nfet_01v8[gds]
echo "gsw_s1_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_s3_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_s3_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmo1a.msky130_fd_pr__nfet_01v8_lvt[cdg]
echo "cdg_s3_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xso1a.msky130_fd_pr__nfet_01v8[gds]
echo "gsw_s3_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmo2a.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_s3_o2 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmo2a.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_s3_o2 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmo2a.msky130_fd_pr__nfet_01v8_lvt[cdg]
echo "cdg_s3_o2 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xso2a.msky130_fd_pr__nfet_01v8[gds]
echo "gsw_s3_o2 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs5.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_s5_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs5.xmo1a.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_s5_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs5.xmo1a.msky130_fd_pr__nfet_01v8_lvt[cdg]
echo "cdg_s5_o1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs5.xso1a.msky130_fd_pr__nfet_01v8[gds]
echo "gsw_s5_o1 = $&value" >> meta.txt

let value = @m.xdut.xcore.xs1.xmf1.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_s1_f1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs1.xmf1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_s1_f1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmf1.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_s3_f1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmf1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_s3_f1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmf3.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_s3_f3 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs3.xmf3.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_s3_f3 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs5.xmf1.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm_s5_f1 = $&value" >> meta.txt
let value = @m.xdut.xcore.xs5.xmf1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "gmb_s5_f1 = $&value" >> meta.txt

* each fan finger group's current and count, for the divided ratios
foreach block s1 s3 s5
  foreach device mf1 mf2 mf3 mf4 mfr
    let value = @m.xdut.xcore.x{$block}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "id_{$block}_{$device} = $&value" >> meta.txt
    let value = @m.xdut.xcore.x{$block}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[m]
    echo "m_{$block}_{$device} = $&value" >> meta.txt
  end
end
foreach block int2 int3 int4
  foreach device mf1 mfr
    let value = @m.xdut.xcore.x{$block}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "id_{$block}_{$device} = $&value" >> meta.txt
    let value = @m.xdut.xcore.x{$block}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[m]
    echo "m_{$block}_{$device} = $&value" >> meta.txt
  end
end

* node voltages over the passband, where every node swings
let f_low = $fe_hz/5
let f_high = $fe_hz
ac lin 9 $&f_low $&f_high
let vin = v(iin)
let vn2 = v(xdut.xcore.n2)
let vn3 = v(xdut.xcore.n3)
let vn4 = v(xdut.xcore.n4)
let vn5 = v(xdut.xcore.n5)
let vs1 = v(xdut.xcore.s1)
let vs3 = v(xdut.xcore.s3)
let vs5 = v(xdut.xcore.s5)
let vkd1 = v(xdut.xcore.xs1.kd)
let vkd3 = v(xdut.xcore.xs3.kd)
let vkd5 = v(xdut.xcore.xs5.kd)
set wr_singlescale
set wr_vecnames
wrdata blocks.txt vin vn2 vn3 vn4 vn5 vs1 vs3 vs5 vkd1 vkd3 vkd5

* input-referred noise of every device, 10 kHz to the edge, as in the noise bench
noise v(isense) iin dec 50 10k $fe_hz 1
print all > noise_summary.txt
.endc
.end

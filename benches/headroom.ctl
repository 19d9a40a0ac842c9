* ==============================================================================
* headroom.ctl   smallest saturation margin of the core's PMOS sources
* ==============================================================================
* Margin is |vds| - |vdsat| of a source's main device and of its cascode. The
* core may be an extracted layout, whose devices and inner nets cannot be
* probed by their schematic names. The bias block's replica slice (xmnm under
* xmnc) runs at the same current density and gate voltages as every always-on
* slice, so its middle node nb and its vdsat stand for theirs, and each
* cascode's margin is read against the node that it feeds.

let vdsat_main = abs(@m.xdut.xbias.xmnm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_cascode = abs(@m.xdut.xbias.xmnc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let middle = v(xdut.xbias.nb)
let margin = vector(10)
let margin[0] = v(vdd) - middle - vdsat_main

* cascode of each node's source
let margin[1] = middle - v(iin) - vdsat_cascode
let margin[2] = middle - v(xdut.xcore.n2) - vdsat_cascode
let margin[3] = middle - v(xdut.xcore.n3) - vdsat_cascode
let margin[4] = middle - v(xdut.xcore.n4) - vdsat_cascode
let margin[5] = middle - v(xdut.xcore.n5) - vdsat_cascode
let margin[6] = middle - v(xdut.xcore.s1) - vdsat_cascode
let margin[7] = middle - v(xdut.xcore.s3) - vdsat_cascode
let margin[8] = middle - v(xdut.xcore.s5) - vdsat_cascode
let margin[9] = middle - v(iout) - vdsat_cascode
let headroom = vecmin(margin)
echo "headroom_v = $&headroom"

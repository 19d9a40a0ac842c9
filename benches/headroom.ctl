* ==============================================================================
* headroom.ctl   smallest saturation margin of the core's PMOS sources
* ==============================================================================
* Margin is |vds| - |vdsat| of the main device and of its cascode in each
* node's replica slice (fixture.sp), the output source's included.

let headroom = 10
foreach node xhiin xhn2 xhn3 xhn4 xhn5 xhs1 xhs3 xhs5 xhout
  foreach device xmain xcasc
    let margin = abs(@m.{$node}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$node}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if margin < headroom
      let headroom = margin
    end
  end
end

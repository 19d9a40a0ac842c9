* ==============================================================================
* headroom.ctl   smallest saturation margin of the core's PMOS sources
* ==============================================================================
* Every slice of a source is alike at DC, so the always-on slice of each
* node stands for all ten. Margin is |vds| - |vdsat| of the main device and
* of its cascode; the output source is counted too. Devices of an extracted
* core cannot be probed, so the margin is printed only when the deck's
* parameter headroom_probe is set, on the schematic core:
* signoff sim signoff/hagladder.toml BENCH --schematic --at headroom_probe=1

if headroom_probe > 0
  let headroom = 10
  foreach block xint1 xint2 xint3 xint4 xint5 xs1 xs3 xs5 xout
    foreach device xmpma xmpca
      let margin = abs(@m.xdut.xcore.{$block}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.{$block}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      if margin < headroom
        let headroom = margin
      end
    end
  end
  echo "headroom_v = $&headroom"
end

headroom  --  saturation margin of every signal-path stack
.include $ROOT/benches/enabled.spice

.control
set num_threads=1
op

* Margin is |vds| - |vdsat| of each device in a signal-path stack of the
* charge amplifier, multiplier, shaper amplifier, buffer and VCM buffer.
* Diodes and switches are left out.
set devices = ( xcsa.xmt.msky130_fd_pr__nfet_01v8 xcsa.xm1a.msky130_fd_pr__nfet_01v8_lvt xcsa.xm1b.msky130_fd_pr__nfet_01v8_lvt xcsa.xm2a.msky130_fd_pr__pfet_01v8 xcsa.xm2b.msky130_fd_pr__pfet_01v8 xcsa.xm3a.msky130_fd_pr__pfet_01v8 xcsa.xm3b.msky130_fd_pr__pfet_01v8 xcsa.xm4a.msky130_fd_pr__nfet_01v8 xcsa.xm4b.msky130_fd_pr__nfet_01v8 xcsa.xm5a.msky130_fd_pr__nfet_01v8 xcsa.xm5b.msky130_fd_pr__nfet_01v8 xcsa.xm6.msky130_fd_pr__nfet_03v3_nvt xcsa.xm7.msky130_fd_pr__nfet_01v8 xshaper.xmult.xmt1.msky130_fd_pr__nfet_01v8 xshaper.xmult.xm1a.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xm1b.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xmn1.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xmp1a.msky130_fd_pr__pfet_01v8_lvt xshaper.xmult.xmt2.msky130_fd_pr__nfet_01v8 xshaper.xmult.xm2a.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xmn2.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xmp2a.msky130_fd_pr__pfet_01v8_lvt xshaper.xmult.xmt3.msky130_fd_pr__nfet_01v8 xshaper.xmult.xm3b.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xmn3.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xmc3.msky130_fd_pr__pfet_01v8_lvt xshaper.xmult.xmp3.msky130_fd_pr__pfet_01v8_lvt xshaper.xmult.xmt4.msky130_fd_pr__nfet_01v8 xshaper.xmult.xm4a.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xm4b.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xmn4a.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xmn4b.msky130_fd_pr__nfet_01v8_lvt xshaper.xmult.xmp4a.msky130_fd_pr__pfet_01v8_lvt xshaper.xmult.xmp4b.msky130_fd_pr__pfet_01v8_lvt xshaper.xamp.xmnt.msky130_fd_pr__nfet_01v8 xshaper.xamp.xmin.msky130_fd_pr__nfet_01v8_lvt xshaper.xamp.xmip.msky130_fd_pr__nfet_01v8_lvt xshaper.xamp.xmlo.msky130_fd_pr__pfet_01v8_lvt xshaper.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt xshaper.xamp.xmn2.msky130_fd_pr__nfet_01v8 xshaper.xbuf.xmps.msky130_fd_pr__pfet_01v8_lvt xshaper.xbuf.xmf1a.msky130_fd_pr__nfet_03v3_nvt xshaper.xbuf.xmc.msky130_fd_pr__pfet_01v8_lvt xshaper.xbuf.xmnx.msky130_fd_pr__nfet_01v8 xbias.xbuf_tail.msky130_fd_pr__nfet_01v8 xbias.xbuf_in_p.msky130_fd_pr__nfet_01v8_lvt xbias.xbuf_in_n.msky130_fd_pr__nfet_01v8_lvt xbias.xbuf_ld_o.msky130_fd_pr__pfet_01v8_lvt )
let least = 10
foreach device $devices
  let margin = abs(@m.xrx.xchan.{$device}[vds]) - abs(@m.xrx.xchan.{$device}[vdsat])
  echo $device margin_mv $&margin
  let least = min(least, margin)
end
let headroom_mv = least*1000
print headroom_mv
.endc
.end

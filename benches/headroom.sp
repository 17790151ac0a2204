narcaz operating-point headroom of every current source, cascode and pair, both phases held, over the input range
.include ../spice/narcaz_analog.spice

vavdd AVDD 0 {vdd}
vph1 PH1 0 {vdd}
vph2 PH2 0 0
vclear CLEAR 0 0
vhold HOLD 0 {vdd}
vpd PD 0 0
vsource source 0 {vdd/2}
rbridge source INP 1.5k
cload OUT 0 20p
rload OUT 0 100k
xdut AVDD 0 INP OUT OUT PH1 PH2 CLEAR HOLD PD narcaz_analog

.control
.include no_optran.inc

* a stacked pair of units is judged by its drain-side device, because the source-side one
* runs in triode by design
let supply = @vavdd[dc]
let worst_phase1 = 1e3
let worst_phase2 = 1e3

* each phase at the middle and both ends of the 0.2 Vpp tracking input
foreach phase 1 2
  if $phase = 2
    alter vph1 dc = 0
    alter vph2 dc = $&supply
    alter vclear dc = $&supply
    alter vhold dc = 0
  end
  let worst = 1e3
  foreach level -0.1 0 0.1
    let input = supply / 2 + $level
    alter vsource dc = $&input
    op

    foreach device xnull.xtail1 xnull.xtaila1 xnull.xmcp xnull.xmcn xnull.xmsp xnull.xmsn xbias.xm26 xbias.xm29a xbias.xm13 xbias.xm15 xmain.xm3 xmain.xm6 xmain.xm11
      let vds = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      let id = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[id]) * 1e6
      let margin = (vds - vdsat) * 1e3
      echo "phase $phase input $&input $device vds $&vds vdsat $&vdsat margin_mv $&margin id_ua $&id"
      if margin < worst
        let worst = margin
      end
    end

    foreach device xnull.xinp xnull.xinn xnull.xauxp xnull.xauxn xbias.xm3 xbias.xm4 xmain.xm1 xmain.xm2 xmain.xm4 xmain.xm5
      let vds = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds])
      let vdsat = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      let id = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
      let margin = (vds - vdsat) * 1e3
      echo "phase $phase input $&input $device vds $&vds vdsat $&vdsat margin_mv $&margin id_ua $&id"
      if margin < worst
        let worst = margin
      end
    end

    foreach device xnull.xfoldp1 xnull.xfoldn1 xbias.xm5 xbias.xm6 xbias.xm25 xbias.xm28 xbias.xm12
      let vds = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      let id = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[id]) * 1e6
      let margin = (vds - vdsat) * 1e3
      echo "phase $phase input $&input $device vds $&vds vdsat $&vdsat margin_mv $&margin id_ua $&id"
      if margin < worst
        let worst = margin
      end
    end

    foreach device xnull.xcasp xnull.xcasn xbias.xm14 xmain.xm7 xmain.xm8 xmain.xm9
      let vds = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
      let vdsat = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let id = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
      let margin = (vds - vdsat) * 1e3
      echo "phase $phase input $&input $device vds $&vds vdsat $&vdsat margin_mv $&margin id_ua $&id"
      if margin < worst
        let worst = margin
      end
    end

    let vbpc = v(xdut.xcore.vbpc)
    let vbnc = v(xdut.xcore.vbnc)
    let vref = v(xdut.xcore.vref)
    echo "phase $phase input $&input vbpc $&vbpc vbnc $&vbnc vref $&vref"
  end
  if $phase = 1
    let worst_phase1 = worst
  else
    let worst_phase2 = worst
  end
end

echo "figure phase1_mv $&worst_phase1"
echo "figure phase2_mv $&worst_phase2"
.endc
.end

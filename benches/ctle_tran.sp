ctle long runs at the pad on bias_gen, linear range at code 0 and code 15

.include spice/ctle.spice
.include benches/rx_path.spice

vsupply vdd 0 {vdd}
vclock clk 0 {vdd}
vlow low 0 0

* pad source, 50 ohm a side at the termination's own level, long runs of +-355 mV
* differential at the pads with 50 ps edges
vpadcm padcm 0 {2*vdd/3}
vdatap sourcep padcm dc 0 ac 1 pwl(0 0 1n 0 1.05n 0.355 21n 0.355 21.05n -0.355 41n -0.355)
vdatan sourcen padcm dc 0 ac -1 pwl(0 0 1n 0 1.05n -0.355 21n -0.355 21.05n 0.355 41n 0.355)
rpadp sourcep padp 50
rpadn sourcen padn 50

* bank controls, set for code 0 and code 15 below
vrs0 rs0 0 0
vrs1 rs1 0 0
vrs2 rs2 0 0
vrs3 rs3 0 0
vcs0 cs0 0 0
vcs1 cs1 0 0
vrd0 rd0 0 0
vrd1 rd1 0 0
vpeak0 peak0 0 0
vpeak1 peak1 0 0

* the ctle loaded by both summers with the tap off, each tap driven by the other half's data
* slicer, and the summers loaded by their slicers
xpath padp padn ctlep ctlen sume_p sume_n sumo_p sumo_n clk
+ rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1 low low low low low low
+ do_q do_qb de_q de_qb de_q de_qb do_q do_qb vdd vdd vdd 0 rx_path

.save v(vdd) v(padp) v(padn) v(ctlep) v(ctlen) v(sume_p) v(sume_n) v(xpath.xctle.midp) v(xpath.xctle.midn)
.save @m.xpath.xctle.xstage1.xmip.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpath.xctle.xstage1.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xpath.xctle.xstage1.xmin.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpath.xctle.xstage1.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xpath.xctle.xstage1.xmtp.msky130_fd_pr__nfet_01v8[vds] @m.xpath.xctle.xstage1.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpath.xctle.xstage1.xmtn.msky130_fd_pr__nfet_01v8[vds] @m.xpath.xctle.xstage1.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpath.xctle.xstage1.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xpath.xctle.xstage1.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpath.xctle.xstage1.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xpath.xctle.xstage1.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpath.xctle.xstage1.xmfp.msky130_fd_pr__nfet_01v8[vds] @m.xpath.xctle.xstage1.xmfp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpath.xctle.xstage1.xmfn.msky130_fd_pr__nfet_01v8[vds] @m.xpath.xctle.xstage1.xmfn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpath.xctle.xstage1.xmlp.msky130_fd_pr__pfet_01v8[vds] @m.xpath.xctle.xstage1.xmlp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpath.xctle.xstage1.xmln.msky130_fd_pr__pfet_01v8[vds] @m.xpath.xctle.xstage1.xmln.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
op
let supplyvector = v(vdd)
set supply = "$&supplyvector"
setplot const

* codes 0 and 15 of spice/ctle_codes.csv, which is the source, so these rows must agree with it
* keep the loop vectors in the const plot, because every analysis makes a new current plot
compose rstable values 0 15
compose cstable values 0 3
compose rdtable values 0 0
compose peaktable values 0 1
let k = 0

foreach code 00 15
  setplot const
  let rs = rstable[k]
  let cs = cstable[k]
  let rd = rdtable[k]
  let peak = peaktable[k]
  let k = k + 1
  alter vrs0 dc = $supply*(rs - 2*floor(rs/2))
  alter vrs1 dc = $supply*(floor(rs/2) - 2*floor(rs/4))
  alter vrs2 dc = $supply*(floor(rs/4) - 2*floor(rs/8))
  alter vrs3 dc = $supply*floor(rs/8)
  alter vcs0 dc = $supply*(cs - 2*floor(cs/2))
  alter vcs1 dc = $supply*floor(cs/2)
  alter vrd0 dc = $supply*(rd - 2*floor(rd/2))
  alter vrd1 dc = $supply*floor(rd/2)
  alter vpeak0 dc = $supply*(peak - 2*floor(peak/2))
  alter vpeak1 dc = $supply*floor(peak/2)

* three points, because ngspice returns a single point for lin 2
  ac lin 3 1e6 8e8
  let response = db((v(ctlep) - v(ctlen))/(v(padp) - v(padn)))
  let dcgain = response[0]
  set dcgaintext = "$&dcgain"

  tran 10p 41n 0 20p
  let out = v(ctlep) - v(ctlen)
  let pad = v(padp) - v(padn)
  let highwindow = (time gt 16n)*(time lt 20.5n)
  let lowwindow = (time gt 36n)*(time lt 40.5n)
  let swing = mean(out*highwindow)/mean(highwindow) - mean(out*lowwindow)/mean(lowwindow)
  let padswing = mean(pad*highwindow)/mean(highwindow) - mean(pad*lowwindow)/mean(lowwindow)
  let summer = v(sume_p) - v(sume_n)
  let summerswing = mean(summer*highwindow)/mean(highwindow) - mean(summer*lowwindow)/mean(lowwindow)
  let predicted = padswing*10^($dcgaintext/20)
  let compression = 20*log10(swing/predicted)
  let swingmv = 1000*swing
  let padswingmv = 1000*padswing
  let summerswingmv = 1000*summerswing
  let outcm = 1000*(v(ctlep)[0] + v(ctlen)[0])/2
  let midcm = 1000*(v(xpath.xctle.midp)[0] + v(xpath.xctle.midn)[0])/2
  echo "compression_db_c$code = $&compression"
  echo "swing_mv_c$code = $&swingmv"
  echo "pad_swing_mv_c$code = $&padswingmv"
  echo "summer_swing_mv_c$code = $&summerswingmv"
  echo "out_cm_mv_c$code = $&outcm"
  echo "stage1_cm_mv_c$code = $&midcm"

* lowest Vds - Vdsat of each stage 1 group over the settled part of both runs, each device on its
* own; samples outside the windows are lifted by 10 V so that vecmin skips them, and a group
* that judged no device prints 10 V
* ngspice reports a PMOS's vds and vdsat as positive numbers, so every margin is vds - vdsat
  let window = highwindow + lowwindow
  let lowest = 10
  foreach device xpath.xctle.xstage1.xmip xpath.xctle.xstage1.xmin
    let margin = vecmin(@m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10*(1 - window))
    if margin < lowest
      let lowest = margin
    end
  end
  let lowest = 1000*lowest
  echo "margin_pair_mv_c$code = $&lowest"
  let lowest = 10
  foreach device xpath.xctle.xstage1.xmtp xpath.xctle.xstage1.xmtn
    let margin = vecmin(@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat] + 10*(1 - window))
    if margin < lowest
      let lowest = margin
    end
  end
  let lowest = 1000*lowest
  echo "margin_tail_mv_c$code = $&lowest"
  let lowest = 10
  foreach device xpath.xctle.xstage1.xmsp xpath.xctle.xstage1.xmsn
    let margin = vecmin(@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat] + 10*(1 - window))
    if margin < lowest
      let lowest = margin
    end
  end
  let lowest = 1000*lowest
  echo "margin_follower_mv_c$code = $&lowest"
  let lowest = 10
  foreach device xpath.xctle.xstage1.xmfp xpath.xctle.xstage1.xmfn
    let margin = vecmin(@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat] + 10*(1 - window))
    if margin < lowest
      let lowest = margin
    end
  end
  let lowest = 1000*lowest
  echo "margin_sink_mv_c$code = $&lowest"
  let lowest = 10
  foreach device xpath.xctle.xstage1.xmlp xpath.xctle.xstage1.xmln
    let margin = vecmin(@m.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.{$device}.msky130_fd_pr__pfet_01v8[vdsat] + 10*(1 - window))
    if margin < lowest
      let lowest = margin
    end
  end
  let lowest = 1000*lowest
  echo "margin_load_mv_c$code = $&lowest"
end
.endc
.end

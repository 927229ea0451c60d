ctle and summer output levels on bias_gen, and device margins on long runs at the pads

.include spice/ctle.spice
.include benches/rx_path.spice

vsupply vdd 0 {vdd}
vclock clk 0 {vdd}
vlow low 0 0

* pad source, 50 ohm a side at the termination's own level. A long run is a dc level.
vpadp sourcep 0 {2*vdd/3}
vpadn sourcen 0 {2*vdd/3}
rpadp sourcep padp 50
rpadn sourcen padn 50

* code 0, the highest dc gain and so the largest swing at the summers
xpath padp padn ctlep ctlen sume_p sume_n sumo_p sumo_n clk
+ low low low low low low low low low low low low low low low low
+ do_q do_qb de_q de_qb de_q de_qb do_q do_qb vdd vdd vdd 0 rx_path

.control
set num_threads=1

* made before any analysis, so that every later plot sees it
let lowest = vector(11)
let lowest = 0 * lowest + 10000

* levels with no signal
op
let pad_cm_v = (v(padp) + v(padn)) / 2
let stage1_cm_v = (v(xpath.xctle.midp) + v(xpath.xctle.midn)) / 2
let ctle_cm_v = (v(ctlep) + v(ctlen)) / 2
let summer_cm_v = (v(sume_p) + v(sume_n)) / 2
let stage2_source_v = (v(xpath.xctle.xstage2.sourcep) + v(xpath.xctle.xstage2.sourcen)) / 2
let summer_source_v = (v(xpath.xsume.sourcep) + v(xpath.xsume.sourcen)) / 2
let supply_ma = -1000 * i(vsupply)
echo "pad_cm_v = $&pad_cm_v"
echo "stage1_cm_v = $&stage1_cm_v"
echo "ctle_cm_v = $&ctle_cm_v"
echo "summer_cm_v = $&summer_cm_v"
echo "stage2_source_v = $&stage2_source_v"
echo "summer_source_v = $&summer_source_v"
echo "supply_ma = $&supply_ma"

* lowest Vds - Vdsat of each group over both polarities of a long run of 355 mV at the pads
let supplyvector = v(vdd)
set supply = "$&supplyvector"
foreach level 0.355 -0.355
  alter vpadp dc = $supply*2/3 + $level
  alter vpadn dc = $supply*2/3 - $level
  op
  let pad_mv = 1000 * (v(padp) - v(padn))
  let ctle_mv = 1000 * (v(ctlep) - v(ctlen))
  let summer_mv = 1000 * (v(sume_p) - v(sume_n))
  echo "pad_mv = $&pad_mv"
  echo "ctle_mv = $&ctle_mv"
  echo "summer_mv = $&summer_mv"
  * stage 1 pair
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmip.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpath.xctle.xstage1.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < lowest[0]
    let lowest[0] = margin
  end
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmin.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpath.xctle.xstage1.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < lowest[0]
    let lowest[0] = margin
  end
  * stage 1 tail
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmtp.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage1.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[1]
    let lowest[1] = margin
  end
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmtn.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage1.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[1]
    let lowest[1] = margin
  end
  * stage 1 follower
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage1.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[2]
    let lowest[2] = margin
  end
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage1.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[2]
    let lowest[2] = margin
  end
  * stage 1 sink
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmfp.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage1.xmfp.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[3]
    let lowest[3] = margin
  end
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmfn.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage1.xmfn.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[3]
    let lowest[3] = margin
  end
  * stage 1 load
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmlp.msky130_fd_pr__pfet_01v8[vds] - @m.xpath.xctle.xstage1.xmlp.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < lowest[4]
    let lowest[4] = margin
  end
  let margin = 1000 * (@m.xpath.xctle.xstage1.xmln.msky130_fd_pr__pfet_01v8[vds] - @m.xpath.xctle.xstage1.xmln.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < lowest[4]
    let lowest[4] = margin
  end
  * stage 2 pair
  let margin = 1000 * (@m.xpath.xctle.xstage2.xmip.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpath.xctle.xstage2.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < lowest[5]
    let lowest[5] = margin
  end
  let margin = 1000 * (@m.xpath.xctle.xstage2.xmin.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpath.xctle.xstage2.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < lowest[5]
    let lowest[5] = margin
  end
  * stage 2 tail
  let margin = 1000 * (@m.xpath.xctle.xstage2.xmtp.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage2.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[6]
    let lowest[6] = margin
  end
  let margin = 1000 * (@m.xpath.xctle.xstage2.xmtn.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage2.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[6]
    let lowest[6] = margin
  end
  * stage 2 loop tail
  let margin = 1000 * (@m.xpath.xctle.xstage2.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage2.xmta.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[7]
    let lowest[7] = margin
  end
  let margin = 1000 * (@m.xpath.xctle.xstage2.xmtb.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xctle.xstage2.xmtb.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[7]
    let lowest[7] = margin
  end
  * summer pair
  let margin = 1000 * (@m.xpath.xsume.xmip.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpath.xsume.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < lowest[8]
    let lowest[8] = margin
  end
  let margin = 1000 * (@m.xpath.xsume.xmin.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpath.xsume.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < lowest[8]
    let lowest[8] = margin
  end
  * summer tail
  let margin = 1000 * (@m.xpath.xsume.xmtp.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xsume.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[9]
    let lowest[9] = margin
  end
  let margin = 1000 * (@m.xpath.xsume.xmtn.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xsume.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[9]
    let lowest[9] = margin
  end
  * summer loop tail
  let margin = 1000 * (@m.xpath.xsume.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xsume.xmta.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[10]
    let lowest[10] = margin
  end
  let margin = 1000 * (@m.xpath.xsume.xmtb.msky130_fd_pr__nfet_01v8[vds] - @m.xpath.xsume.xmtb.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < lowest[10]
    let lowest[10] = margin
  end
end
let stage1_pair_margin_mv = lowest[0]
echo "stage1_pair_margin_mv = $&stage1_pair_margin_mv"
let stage1_tail_margin_mv = lowest[1]
echo "stage1_tail_margin_mv = $&stage1_tail_margin_mv"
let stage1_follower_margin_mv = lowest[2]
echo "stage1_follower_margin_mv = $&stage1_follower_margin_mv"
let stage1_sink_margin_mv = lowest[3]
echo "stage1_sink_margin_mv = $&stage1_sink_margin_mv"
let stage1_load_margin_mv = lowest[4]
echo "stage1_load_margin_mv = $&stage1_load_margin_mv"
let stage2_pair_margin_mv = lowest[5]
echo "stage2_pair_margin_mv = $&stage2_pair_margin_mv"
let stage2_tail_margin_mv = lowest[6]
echo "stage2_tail_margin_mv = $&stage2_tail_margin_mv"
let stage2_loop_tail_margin_mv = lowest[7]
echo "stage2_loop_tail_margin_mv = $&stage2_loop_tail_margin_mv"
let summer_pair_margin_mv = lowest[8]
echo "summer_pair_margin_mv = $&summer_pair_margin_mv"
let summer_tail_margin_mv = lowest[9]
echo "summer_tail_margin_mv = $&summer_tail_margin_mv"
let summer_loop_tail_margin_mv = lowest[10]
echo "summer_loop_tail_margin_mv = $&summer_loop_tail_margin_mv"
.endc
.end

ctle, stage 1 and summer output levels on bias_gen, and device margins at rest and on long runs at the pads, at every boost code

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

* bank controls, set for each code in the loop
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

xpath padp padn ctlep ctlen sume_p sume_n sumo_p sumo_n clk
+ rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1 low low low low low low
+ do_q do_qb de_q de_qb de_q de_qb do_q do_qb vdd vdd vdd 0 rx_path

* Start the four slicers near the state that they hold with no input, the stage 1 load gates near
* their level and the sources of stage 2's switched tails between their two states. Without these
* guesses operating points at ff -40 C and ss 125 C fall back to gmin stepping, several hundred
* iterations against about 40.
.nodeset v(xpath.xctle.xstage1.gatep)={vdd-1.3} v(xpath.xctle.xstage1.gaten)={vdd-1.3}
.nodeset v(xpath.xctle.xstage2.peakp0)=0.3 v(xpath.xctle.xstage2.peakn0)=0.3 v(xpath.xctle.xstage2.peakp1)=0.3 v(xpath.xctle.xstage2.peakn1)=0.3
.nodeset v(xpath.xde.latchp)=0.82 v(xpath.xde.set)=1.46 v(xpath.xde.reset)=1.48 v(xpath.xde.tail)=0 v(xpath.xde.sump)=0.015 v(xpath.xde.source4)=0
+ v(xpath.xde.steerp)={vdd} v(xpath.xde.steerpb)=0 v(xpath.xde.steern)=0 v(xpath.xde.steernb)={vdd} v(xpath.xde.trim4b)=0 v(xpath.xde.zerohigha)=0.39 v(xpath.xde.zerolowa)={vdd}
.nodeset v(xpath.xdo.latchp)=0.82 v(xpath.xdo.set)=1.46 v(xpath.xdo.reset)=1.48 v(xpath.xdo.tail)=0 v(xpath.xdo.sump)=0.015 v(xpath.xdo.source4)=0
+ v(xpath.xdo.steerp)={vdd} v(xpath.xdo.steerpb)=0 v(xpath.xdo.steern)=0 v(xpath.xdo.steernb)={vdd} v(xpath.xdo.trim4b)=0 v(xpath.xdo.zerohigha)=0.39 v(xpath.xdo.zerolowa)={vdd}
.nodeset v(xpath.xee.latchp)=0.82 v(xpath.xee.set)=1.48 v(xpath.xee.reset)=1.46 v(xpath.xee.tail)=0 v(xpath.xee.sump)=0.015 v(xpath.xee.source4)=0
+ v(xpath.xee.steerp)=0 v(xpath.xee.steerpb)={vdd} v(xpath.xee.steern)={vdd} v(xpath.xee.steernb)=0 v(xpath.xee.trim4b)=0 v(xpath.xee.zerohigha)=0.39 v(xpath.xee.zerolowa)={vdd}
.nodeset v(xpath.xeo.latchp)=0.82 v(xpath.xeo.set)=1.48 v(xpath.xeo.reset)=1.46 v(xpath.xeo.tail)=0 v(xpath.xeo.sump)=0.015 v(xpath.xeo.source4)=0
+ v(xpath.xeo.steerp)=0 v(xpath.xeo.steerpb)={vdd} v(xpath.xeo.steern)={vdd} v(xpath.xeo.steernb)=0 v(xpath.xeo.trim4b)=0 v(xpath.xeo.zerohigha)=0.39 v(xpath.xeo.zerolowa)={vdd}

.control
set num_threads=1
* KLU gave the default solver's figures at tt, ss and ff at both temperature ends, in under half of its time
option klu

* spice/ctle_codes.csv is the source of this table; a test checks that these rows agree
compose rstable values 0 0 0 1 1 1 2 4 6 8 10 13 15 15 15 15
compose cstable values 0 0 0 1 1 0 1 1 1 1 1 1 1 2 3 3
compose rdtable values 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0
compose peaktable values 0 1 2 0 1 1 2 2 2 2 2 2 2 1 0 1

* made before any analysis, in the const plot, so that every later plot sees them
let lowest = vector(14)
let lowest = 0 * lowest + 10000
let where = 0 * lowest - 1
let largestdrop = vector(2)
let largestdrop = 0 * largestdrop - 10000
let dropwhere = 0 * largestdrop - 1
let levellow = vector(5)
let levellow = 0 * levellow + 10
let levelhigh = 0 * levellow - 10
let levellowwhere = 0 * levellow - 1
let levelhighwhere = 0 * levellow - 1
let points = vector(2)
let points = 0 * points
let sharemax = vector(4)
let sharemax = 0 * sharemax - 1
let capacitancemax = 0 * sharemax - 1
let cggmin = vector(2)
let cggmin = 0 * cggmin + 1
let k = 0

op
let pad_cm_v = (v(padp) + v(padn)) / 2
echo "pad_cm_v = $&pad_cm_v"
let supplyvector = v(vdd)
set supply = "$&supplyvector"

* every code at rest and on both polarities of a long run of 355 mV at the pads
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  setplot const
  let rs = rstable[k]
  let cs = cstable[k]
  let rd = rdtable[k]
  let peak = peaktable[k]
  let bit0 = peak - 2*floor(peak/2)
  let bit1 = floor(peak/2)
  let on0 = 1 - (rd - 2*floor(rd/2))
  let on1 = 1 - floor(rd/2)
  alter vrs0 dc = $supply*(rs - 2*floor(rs/2))
  alter vrs1 dc = $supply*(floor(rs/2) - 2*floor(rs/4))
  alter vrs2 dc = $supply*(floor(rs/4) - 2*floor(rs/8))
  alter vrs3 dc = $supply*floor(rs/8)
  alter vcs0 dc = $supply*(cs - 2*floor(cs/2))
  alter vcs1 dc = $supply*floor(cs/2)
  alter vrd0 dc = $supply*(rd - 2*floor(rd/2))
  alter vrd1 dc = $supply*floor(rd/2)
  alter vpeak0 dc = $supply*bit0
  alter vpeak1 dc = $supply*bit1
  foreach run 0 0.355 -0.355
    alter vpadp dc = $supply*2/3 + $run
    alter vpadn dc = $supply*2/3 - $run
    op
    let points[0] = points[0] + 1
    if $run = 0
      let level = (v(ctlep) + v(ctlen)) / 2
      if level < levellow[0]
        let levellow[0] = level
        let levellowwhere[0] = k
      end
      if level > levelhigh[0]
        let levelhigh[0] = level
        let levelhighwhere[0] = k
      end
      let level = (v(xpath.xctle.midp) + v(xpath.xctle.midn)) / 2
      if level < levellow[1]
        let levellow[1] = level
        let levellowwhere[1] = k
      end
      if level > levelhigh[1]
        let levelhigh[1] = level
        let levelhighwhere[1] = k
      end
      let level = (v(sume_p) + v(sume_n)) / 2
      if level < levellow[2]
        let levellow[2] = level
        let levellowwhere[2] = k
      end
      if level > levelhigh[2]
        let levelhigh[2] = level
        let levelhighwhere[2] = k
      end
      let level = (v(xpath.xctle.xstage2.sourcep) + v(xpath.xctle.xstage2.sourcen)) / 2
      if level < levellow[3]
        let levellow[3] = level
        let levellowwhere[3] = k
      end
      if level > levelhigh[3]
        let levelhigh[3] = level
        let levelhighwhere[3] = k
      end
      let level = (v(xpath.xsume.sourcep) + v(xpath.xsume.sourcen)) / 2
      if level < levellow[4]
        let levellow[4] = level
        let levellowwhere[4] = k
      end
      if level > levelhigh[4]
        let levelhigh[4] = level
        let levelhighwhere[4] = k
      end
    end
    * stage 1 pair
    foreach device xpath.xctle.xstage1.xmip xpath.xctle.xstage1.xmin
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      if margin < lowest[0]
        let lowest[0] = margin
        let where[0] = k
      end
    end
    * stage 1 tails
    foreach device xpath.xctle.xstage1.xmtp xpath.xctle.xstage1.xmtn
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      if margin < lowest[1]
        let lowest[1] = margin
        let where[1] = k
      end
    end
    * stage 1 followers
    foreach device xpath.xctle.xstage1.xmsp xpath.xctle.xstage1.xmsn
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      if margin < lowest[2]
        let lowest[2] = margin
        let where[2] = k
      end
    end
    * stage 1 follower sinks
    foreach device xpath.xctle.xstage1.xmfp xpath.xctle.xstage1.xmfn
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      if margin < lowest[3]
        let lowest[3] = margin
        let where[3] = k
      end
    end
    * stage 1 loads
    foreach device xpath.xctle.xstage1.xmlp xpath.xctle.xstage1.xmln
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      if margin < lowest[4]
        let lowest[4] = margin
        let where[4] = k
      end
    end
    * stage 2 pair
    foreach device xpath.xctle.xstage2.xmip xpath.xctle.xstage2.xmin
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      if margin < lowest[5]
        let lowest[5] = margin
        let where[5] = k
      end
    end
    * stage 2 tails
    foreach device xpath.xctle.xstage2.xmtp xpath.xctle.xstage2.xmtn
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      if margin < lowest[6]
        let lowest[6] = margin
        let where[6] = k
      end
    end
    * stage 2 level loop tails
    foreach device xpath.xctle.xstage2.xmta xpath.xctle.xstage2.xmtb
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      if margin < lowest[7]
        let lowest[7] = margin
        let where[7] = k
      end
    end
    * summer pair
    foreach device xpath.xsume.xmip xpath.xsume.xmin
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      if margin < lowest[8]
        let lowest[8] = margin
        let where[8] = k
      end
    end
    * summer tails
    foreach device xpath.xsume.xmtp xpath.xsume.xmtn
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      if margin < lowest[9]
        let lowest[9] = margin
        let where[9] = k
      end
    end
    * summer level loop tails
    foreach device xpath.xsume.xmta xpath.xsume.xmtb
      let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      if margin < lowest[10]
        let lowest[10] = margin
        let where[10] = k
      end
    end
    * each side's rd string: the share of the switches that are on, and the switches' capacitance on
    * the string's inner nodes against the load's cgg; the follower source, a low-impedance node, is left out
    let r0 = @r.xpath.xctle.xstage1.xrdp0.rbody[resistance] + @r.xpath.xctle.xstage1.xrdp0.rhead[resistance]
    let r1 = @r.xpath.xctle.xstage1.xrdp1.rbody[resistance] + @r.xpath.xctle.xstage1.xrdp1.rhead[resistance]
    let fixed = @r.xpath.xctle.xstage1.xrdp.rbody[resistance] + @r.xpath.xctle.xstage1.xrdp.rhead[resistance]
    let switches = on0 / @m.xpath.xctle.xstage1.xmrdp0.msky130_fd_pr__nfet_01v8[gds] + on1 / @m.xpath.xctle.xstage1.xmrdp1.msky130_fd_pr__nfet_01v8[gds]
    let sharep = 100 * switches / (fixed + (1 - on0) * r0 + (1 - on1) * r1 + switches)
    let r0 = @r.xpath.xctle.xstage1.xrdn0.rbody[resistance] + @r.xpath.xctle.xstage1.xrdn0.rhead[resistance]
    let r1 = @r.xpath.xctle.xstage1.xrdn1.rbody[resistance] + @r.xpath.xctle.xstage1.xrdn1.rhead[resistance]
    let fixed = @r.xpath.xctle.xstage1.xrdn.rbody[resistance] + @r.xpath.xctle.xstage1.xrdn.rhead[resistance]
    let switches = on0 / @m.xpath.xctle.xstage1.xmrdn0.msky130_fd_pr__nfet_01v8[gds] + on1 / @m.xpath.xctle.xstage1.xmrdn1.msky130_fd_pr__nfet_01v8[gds]
    let sharen = 100 * switches / (fixed + (1 - on0) * r0 + (1 - on1) * r1 + switches)
    let share = (sharep + sharen + abs(sharep - sharen)) / 2
    if share > sharemax[rd]
      let sharemax[rd] = share
    end
    let innerp = abs(@m.xpath.xctle.xstage1.xmrdp0.msky130_fd_pr__nfet_01v8[css]) + @m.xpath.xctle.xstage1.xmrdp0.msky130_fd_pr__nfet_01v8[capbs] + @m.xpath.xctle.xstage1.xmrdp0.msky130_fd_pr__nfet_01v8[cgso]
    let innerp = innerp + abs(@m.xpath.xctle.xstage1.xmrdp1.msky130_fd_pr__nfet_01v8[cdd]) + @m.xpath.xctle.xstage1.xmrdp1.msky130_fd_pr__nfet_01v8[capbd] + @m.xpath.xctle.xstage1.xmrdp1.msky130_fd_pr__nfet_01v8[cgdo]
    let innerp = innerp + abs(@m.xpath.xctle.xstage1.xmrdp1.msky130_fd_pr__nfet_01v8[css]) + @m.xpath.xctle.xstage1.xmrdp1.msky130_fd_pr__nfet_01v8[capbs] + @m.xpath.xctle.xstage1.xmrdp1.msky130_fd_pr__nfet_01v8[cgso]
    let innern = abs(@m.xpath.xctle.xstage1.xmrdn0.msky130_fd_pr__nfet_01v8[css]) + @m.xpath.xctle.xstage1.xmrdn0.msky130_fd_pr__nfet_01v8[capbs] + @m.xpath.xctle.xstage1.xmrdn0.msky130_fd_pr__nfet_01v8[cgso]
    let innern = innern + abs(@m.xpath.xctle.xstage1.xmrdn1.msky130_fd_pr__nfet_01v8[cdd]) + @m.xpath.xctle.xstage1.xmrdn1.msky130_fd_pr__nfet_01v8[capbd] + @m.xpath.xctle.xstage1.xmrdn1.msky130_fd_pr__nfet_01v8[cgdo]
    let innern = innern + abs(@m.xpath.xctle.xstage1.xmrdn1.msky130_fd_pr__nfet_01v8[css]) + @m.xpath.xctle.xstage1.xmrdn1.msky130_fd_pr__nfet_01v8[capbs] + @m.xpath.xctle.xstage1.xmrdn1.msky130_fd_pr__nfet_01v8[cgso]
    let inner = (innerp + innern + abs(innerp - innern)) / 2
    if 1e15 * inner > capacitancemax[rd]
      let capacitancemax[rd] = 1e15 * inner
    end
    let cggp = @m.xpath.xctle.xstage1.xmlp.msky130_fd_pr__pfet_01v8[cgg]
    let cggn = @m.xpath.xctle.xstage1.xmln.msky130_fd_pr__pfet_01v8[cgg]
    let cgg = (cggp + cggn - abs(cggp - cggn)) / 2
    if cgg < cggmin[0]
      let cggmin[0] = cgg
    end
    * peaking tails of peak0 and the switches under them, or their dummies when it is low
    if bit0 > 0.5
      * peak0 tails
      foreach device xpath.xctle.xstage2.xmkp0 xpath.xctle.xstage2.xmkn0
        let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
        if margin < lowest[11]
          let lowest[11] = margin
          let where[11] = k
        end
      end
      foreach device xpath.xctle.xstage2.xmxp0 xpath.xctle.xstage2.xmxn0
        let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        if margin < lowest[13]
          let lowest[13] = margin
          let where[13] = k
        end
      end
      foreach device xpath.xctle.xstage2.xmwp0 xpath.xctle.xstage2.xmwn0
        let across = 1000 * @m.{$device}.msky130_fd_pr__nfet_01v8[vds]
        if across > largestdrop[0]
          let largestdrop[0] = across
          let dropwhere[0] = k
        end
      end
    else
      * peak0 dummies
      foreach device xpath.xctle.xstage2.xmdp0 xpath.xctle.xstage2.xmdn0
        let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
        if margin < lowest[12]
          let lowest[12] = margin
          let where[12] = k
        end
      end
      foreach device xpath.xctle.xstage2.xmvp0 xpath.xctle.xstage2.xmvn0
        let across = 1000 * @m.{$device}.msky130_fd_pr__nfet_01v8[vds]
        if across > largestdrop[0]
          let largestdrop[0] = across
          let dropwhere[0] = k
        end
      end
    end
    * peaking tails of peak1 and the switches under them, or their dummies when it is low
    if bit1 > 0.5
      * peak1 tails
      foreach device xpath.xctle.xstage2.xmkp1 xpath.xctle.xstage2.xmkn1
        let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
        if margin < lowest[11]
          let lowest[11] = margin
          let where[11] = k
        end
      end
      foreach device xpath.xctle.xstage2.xmxp1 xpath.xctle.xstage2.xmxn1
        let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        if margin < lowest[13]
          let lowest[13] = margin
          let where[13] = k
        end
      end
      foreach device xpath.xctle.xstage2.xmwp1 xpath.xctle.xstage2.xmwn1
        let across = 1000 * @m.{$device}.msky130_fd_pr__nfet_01v8[vds]
        if across > largestdrop[0]
          let largestdrop[0] = across
          let dropwhere[0] = k
        end
      end
    else
      * peak1 dummies
      foreach device xpath.xctle.xstage2.xmdp1 xpath.xctle.xstage2.xmdn1
        let margin = 1000 * (@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
        if margin < lowest[12]
          let lowest[12] = margin
          let where[12] = k
        end
      end
      foreach device xpath.xctle.xstage2.xmvp1 xpath.xctle.xstage2.xmvn1
        let across = 1000 * @m.{$device}.msky130_fd_pr__nfet_01v8[vds]
        if across > largestdrop[0]
          let largestdrop[0] = across
          let dropwhere[0] = k
        end
      end
    end
  end
  setplot const
  let k = k + 1
  destroy all
end

setplot const
let operating_points = points[0]
echo "operating_points = $&operating_points"
let stage1_pair_margin_mv = lowest[0]
let stage1_pair_margin_code = where[0]
echo "stage1_pair_margin_mv = $&stage1_pair_margin_mv"
echo "stage1_pair_margin_code = $&stage1_pair_margin_code"
let stage1_tail_margin_mv = lowest[1]
let stage1_tail_margin_code = where[1]
echo "stage1_tail_margin_mv = $&stage1_tail_margin_mv"
echo "stage1_tail_margin_code = $&stage1_tail_margin_code"
let stage1_follower_margin_mv = lowest[2]
let stage1_follower_margin_code = where[2]
echo "stage1_follower_margin_mv = $&stage1_follower_margin_mv"
echo "stage1_follower_margin_code = $&stage1_follower_margin_code"
let stage1_sink_margin_mv = lowest[3]
let stage1_sink_margin_code = where[3]
echo "stage1_sink_margin_mv = $&stage1_sink_margin_mv"
echo "stage1_sink_margin_code = $&stage1_sink_margin_code"
let stage1_load_margin_mv = lowest[4]
let stage1_load_margin_code = where[4]
echo "stage1_load_margin_mv = $&stage1_load_margin_mv"
echo "stage1_load_margin_code = $&stage1_load_margin_code"
let stage2_pair_margin_mv = lowest[5]
let stage2_pair_margin_code = where[5]
echo "stage2_pair_margin_mv = $&stage2_pair_margin_mv"
echo "stage2_pair_margin_code = $&stage2_pair_margin_code"
let stage2_tail_margin_mv = lowest[6]
let stage2_tail_margin_code = where[6]
echo "stage2_tail_margin_mv = $&stage2_tail_margin_mv"
echo "stage2_tail_margin_code = $&stage2_tail_margin_code"
let stage2_loop_tail_margin_mv = lowest[7]
let stage2_loop_tail_margin_code = where[7]
echo "stage2_loop_tail_margin_mv = $&stage2_loop_tail_margin_mv"
echo "stage2_loop_tail_margin_code = $&stage2_loop_tail_margin_code"
let summer_pair_margin_mv = lowest[8]
let summer_pair_margin_code = where[8]
echo "summer_pair_margin_mv = $&summer_pair_margin_mv"
echo "summer_pair_margin_code = $&summer_pair_margin_code"
let summer_tail_margin_mv = lowest[9]
let summer_tail_margin_code = where[9]
echo "summer_tail_margin_mv = $&summer_tail_margin_mv"
echo "summer_tail_margin_code = $&summer_tail_margin_code"
let summer_loop_tail_margin_mv = lowest[10]
let summer_loop_tail_margin_code = where[10]
echo "summer_loop_tail_margin_mv = $&summer_loop_tail_margin_mv"
echo "summer_loop_tail_margin_code = $&summer_loop_tail_margin_code"
let stage2_peak_tail_margin_mv = lowest[11]
let stage2_peak_tail_margin_code = where[11]
echo "stage2_peak_tail_margin_mv = $&stage2_peak_tail_margin_mv"
echo "stage2_peak_tail_margin_code = $&stage2_peak_tail_margin_code"
let stage2_dummy_tail_margin_mv = lowest[12]
let stage2_dummy_tail_margin_code = where[12]
echo "stage2_dummy_tail_margin_mv = $&stage2_dummy_tail_margin_mv"
echo "stage2_dummy_tail_margin_code = $&stage2_dummy_tail_margin_code"
let stage2_cross_pair_margin_mv = lowest[13]
let stage2_cross_pair_margin_code = where[13]
echo "stage2_cross_pair_margin_mv = $&stage2_cross_pair_margin_mv"
echo "stage2_cross_pair_margin_code = $&stage2_cross_pair_margin_code"
let stage2_peak_switch_drop_mv = largestdrop[0]
let stage2_peak_switch_drop_code = dropwhere[0]
echo "stage2_peak_switch_drop_mv = $&stage2_peak_switch_drop_mv"
echo "stage2_peak_switch_drop_code = $&stage2_peak_switch_drop_code"
let ctle_cm_low_v = levellow[0]
let ctle_cm_low_code = levellowwhere[0]
let ctle_cm_high_v = levelhigh[0]
let ctle_cm_high_code = levelhighwhere[0]
echo "ctle_cm_low_v = $&ctle_cm_low_v"
echo "ctle_cm_low_code = $&ctle_cm_low_code"
echo "ctle_cm_high_v = $&ctle_cm_high_v"
echo "ctle_cm_high_code = $&ctle_cm_high_code"
let stage1_cm_low_v = levellow[1]
let stage1_cm_low_code = levellowwhere[1]
let stage1_cm_high_v = levelhigh[1]
let stage1_cm_high_code = levelhighwhere[1]
echo "stage1_cm_low_v = $&stage1_cm_low_v"
echo "stage1_cm_low_code = $&stage1_cm_low_code"
echo "stage1_cm_high_v = $&stage1_cm_high_v"
echo "stage1_cm_high_code = $&stage1_cm_high_code"
let summer_cm_low_v = levellow[2]
let summer_cm_low_code = levellowwhere[2]
let summer_cm_high_v = levelhigh[2]
let summer_cm_high_code = levelhighwhere[2]
echo "summer_cm_low_v = $&summer_cm_low_v"
echo "summer_cm_low_code = $&summer_cm_low_code"
echo "summer_cm_high_v = $&summer_cm_high_v"
echo "summer_cm_high_code = $&summer_cm_high_code"
let stage2_source_low_v = levellow[3]
let stage2_source_low_code = levellowwhere[3]
let stage2_source_high_v = levelhigh[3]
let stage2_source_high_code = levelhighwhere[3]
echo "stage2_source_low_v = $&stage2_source_low_v"
echo "stage2_source_low_code = $&stage2_source_low_code"
echo "stage2_source_high_v = $&stage2_source_high_v"
echo "stage2_source_high_code = $&stage2_source_high_code"
let summer_source_low_v = levellow[4]
let summer_source_low_code = levellowwhere[4]
let summer_source_high_v = levelhigh[4]
let summer_source_high_code = levelhighwhere[4]
echo "summer_source_low_v = $&summer_source_low_v"
echo "summer_source_low_code = $&summer_source_low_code"
echo "summer_source_high_v = $&summer_source_high_v"
echo "summer_source_high_code = $&summer_source_high_code"
let load_cgg_ff = 1e15 * cggmin[0]
echo "load_cgg_ff = $&load_cgg_ff"
let worstshare = vecmax(sharemax)
let worstratio = vecmax(capacitancemax) / load_cgg_ff
let settings = 0
* each rd setting that the table uses, the worst over codes, sides and long-run polarities
if sharemax[0] > -0.5
  let settings = settings + 1
  let rd0_switch_share_pct = sharemax[0]
  let rd0_switch_capacitance_ff = capacitancemax[0]
  let rd0_switch_cgg_ratio = capacitancemax[0] / load_cgg_ff
  echo "rd0_switch_share_pct = $&rd0_switch_share_pct"
  echo "rd0_switch_capacitance_ff = $&rd0_switch_capacitance_ff"
  echo "rd0_switch_cgg_ratio = $&rd0_switch_cgg_ratio"
end
if sharemax[1] > -0.5
  let settings = settings + 1
  let rd1_switch_share_pct = sharemax[1]
  let rd1_switch_capacitance_ff = capacitancemax[1]
  let rd1_switch_cgg_ratio = capacitancemax[1] / load_cgg_ff
  echo "rd1_switch_share_pct = $&rd1_switch_share_pct"
  echo "rd1_switch_capacitance_ff = $&rd1_switch_capacitance_ff"
  echo "rd1_switch_cgg_ratio = $&rd1_switch_cgg_ratio"
end
if sharemax[2] > -0.5
  let settings = settings + 1
  let rd2_switch_share_pct = sharemax[2]
  let rd2_switch_capacitance_ff = capacitancemax[2]
  let rd2_switch_cgg_ratio = capacitancemax[2] / load_cgg_ff
  echo "rd2_switch_share_pct = $&rd2_switch_share_pct"
  echo "rd2_switch_capacitance_ff = $&rd2_switch_capacitance_ff"
  echo "rd2_switch_cgg_ratio = $&rd2_switch_cgg_ratio"
end
if sharemax[3] > -0.5
  let settings = settings + 1
  let rd3_switch_share_pct = sharemax[3]
  let rd3_switch_capacitance_ff = capacitancemax[3]
  let rd3_switch_cgg_ratio = capacitancemax[3] / load_cgg_ff
  echo "rd3_switch_share_pct = $&rd3_switch_share_pct"
  echo "rd3_switch_capacitance_ff = $&rd3_switch_capacitance_ff"
  echo "rd3_switch_cgg_ratio = $&rd3_switch_cgg_ratio"
end
echo "rd_settings = $&settings"
echo "rd_switch_share_pct = $&worstshare"
echo "rd_switch_cgg_ratio = $&worstratio"
.endc
.end

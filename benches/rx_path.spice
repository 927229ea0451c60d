* pads, termination, ctle, both summers and their four slicers on bias_gen, as rx_lane.spice
* connects them. The summers and the slicers have supplies of their own so that a bench can
* read their currents. Every slicer is held in evaluation by clk, the data slicers at trim
* code -16 and the error slicers at +16, so that each latch settles to a defined state with no
* input. The summers' tap inputs are ports, which a bench connects to the other half's data
* slicer as the lane does, or to a driver of its own. Zero-volt sources in the even summer's
* inputs read its current.
.subckt rx_path padp padn ctlep ctlen sume_p sume_n sumo_p sumo_n clk
+ rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1 tap0 tap1 tap2 tap3 tap4 tap5
+ tapep tapen tapop tapon de_q de_qb do_q do_qb vdd vddsum vddslice vss

* pads and termination, charge path off
xesd padp padn vdd vss rx_esd
cpadp padp vss 100f
cpadn padn vss 100f
xterm padp padn vcm vss vdd vss rx_term

* equaliser
xctle padp padn ctlep ctlen ib_ctle1 ib_ctle2 rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1 vdd vss ctle
cctlep ctlep vss 30f
cctlen ctlen vss 30f

* summers
vsumep ctlep sumeinp 0
vsumen ctlen sumeinn 0
xsume sumeinp sumeinn tapep tapen sume_p sume_n ib_sume tap0 tap1 tap2 tap3 tap4 tap5 vddsum vss dfe_summer
xsumo ctlep ctlen tapop tapon sumo_p sumo_n ib_sumo tap0 tap1 tap2 tap3 tap4 tap5 vddsum vss dfe_summer
csumep sume_p vss 15f
csumen sume_n vss 15f
csumop sumo_p vss 15f
csumon sumo_n vss 15f

* slicers
xde sume_p sume_n clk de_q de_qb ib_de vss vss vss vss vddslice vss vddslice vddslice vss slicer
xee sume_p sume_n clk ee_q ee_qb ib_ee vss vss vss vss vddslice vss vss vddslice vss slicer
xdo sumo_p sumo_n clk do_q do_qb ib_do vss vss vss vss vddslice vss vddslice vddslice vss slicer
xeo sumo_p sumo_n clk eo_q eo_qb ib_eo vss vss vss vss vddslice vss vss vddslice vss slicer
cdeq de_q vss 20f
cdeqb de_qb vss 20f
cdoq do_q vss 20f
cdoqb do_qb vss 20f
ceeq ee_q vss 10f
ceoq eo_q vss 10f

* bias, running
xbias vss ib_ctle1 ib_ctle2 ib_sume ib_sumo ib_de ib_do ib_ee ib_eo vdd vss bias_gen
cibctle1 ib_ctle1 vss 20f
cibctle2 ib_ctle2 vss 20f
cibsume ib_sume vss 20f
cibsumo ib_sumo vss 20f
cibde ib_de vss 20f
cibdo ib_do vss 20f
cibee ib_ee vss 20f
cibeo ib_eo vss 20f

* Start each operating point near the output levels. Without these guesses every operating
* point falls back to gmin stepping, which costs about 1.5 s a code in ctle_ac.
.nodeset v(xctle.midp)=1.22 v(xctle.midn)=1.22 v(ctlep)=1.22 v(ctlen)=1.22 v(xctle.xstage2.tailgate)=0.76
.nodeset v(sume_p)=1.37 v(sume_n)=1.37 v(sumo_p)=1.37 v(sumo_n)=1.37 v(xsume.tailgate)=0.8 v(xsumo.tailgate)=0.8
.nodeset v(ib_ctle1)=0.76 v(ib_ctle2)=0.76 v(ib_sume)=0.78 v(ib_sumo)=0.78
.nodeset v(ib_de)=0.76 v(ib_do)=0.76 v(ib_ee)=0.76 v(ib_eo)=0.76
.nodeset v(xctle.xstage2.sensefoot)=0 v(xsume.sensefoot)=0 v(xsumo.sensefoot)=0
* The drawn stage 2 has its level sense resistor in two segments, whose middle has no guess of
* its own; without one at sense, every operating point at ss -40 C falls back to gmin stepping.
.nodeset v(xctle.xstage2.sense)=0.78
.ends rx_path

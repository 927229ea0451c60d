.subckt rx_lane rxp rxn ckp ckn pd rst charge
+ rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1
+ tap0 tap1 tap2 tap3 tap4 tap5
+ trim_de0 trim_de1 trim_de2 trim_de3 trim_de4 trim_de5 trim_de6
+ trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5 trim_do6
+ trim_ee0 trim_ee1 trim_ee2 trim_ee3 trim_ee4 trim_ee5 trim_ee6
+ trim_eo0 trim_eo1 trim_eo2 trim_eo3 trim_eo4 trim_eo5 trim_eo6
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7
+ clk_word vdda vddd vddc vss

* pads and termination
xesd rxp rxn vdda vss rx_esd
cpadp rxp vss 100f
cpadn rxn vss 100f
xterm rxp rxn vcm charge vdda vss rx_term

* equaliser
xctle rxp rxn ctlep ctlen ib_ctle1 ib_ctle2 rs0 rs1 rs2 rs3 cs0 cs1 rd0 rd1 peak0 peak1 vdda vss ctle
cctlep ctlep vss 30f
cctlen ctlen vss 30f

* summers, each tap driven by the other half's data slicer
xsume ctlep ctlen do_q do_qb sume_p sume_n ib_sume tap0 tap1 tap2 tap3 tap4 tap5 vdda vss dfe_summer
xsumo ctlep ctlen de_q de_qb sumo_p sumo_n ib_sumo tap0 tap1 tap2 tap3 tap4 tap5 vdda vss dfe_summer
csumep sume_p vss 15f
csumen sume_n vss 15f
csumop sumo_p vss 15f
csumon sumo_n vss 15f

* slicers
xde sume_p sume_n ck0 de_q de_qb ib_de trim_de0 trim_de1 trim_de2 trim_de3 trim_de4 trim_de5 trim_de6 vddd vss slicer
xee sume_p sume_n ck0 ee_q ee_qb ib_ee trim_ee0 trim_ee1 trim_ee2 trim_ee3 trim_ee4 trim_ee5 trim_ee6 vddd vss slicer
xdo sumo_p sumo_n ck180 do_q do_qb ib_do trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5 trim_do6 vddd vss slicer
xeo sumo_p sumo_n ck180 eo_q eo_qb ib_eo trim_eo0 trim_eo1 trim_eo2 trim_eo3 trim_eo4 trim_eo5 trim_eo6 vddd vss slicer
cdeq de_q vss 20f
cdeqb de_qb vss 20f
cdoq do_q vss 20f
cdoqb do_qb vss 20f
ceeq ee_q vss 10f
ceoq eo_q vss 10f

* deserialisers, each capturing on the phase opposite its slicer's clock
xdesde de_q ck180 ckshift clk_word dout0 dout2 dout4 dout6 vddd vss deser_1to4
xdesdo do_q ck0 ckshift clk_word dout1 dout3 dout5 dout7 vddd vss deser_1to4
xdesee ee_q ck180 ckshift clk_word eout0 eout2 eout4 eout6 vddd vss deser_1to4
xdeseo eo_q ck0 ckshift clk_word eout1 eout3 eout5 eout7 vddd vss deser_1to4

* clocks
xclk ckp ckn pd rst ck0 ck180 ckshift ck400 clk_word vddc vss clk_buf
cck0 ck0 vss 50f
cck180 ck180 vss 50f
cckshift ckshift vss 40f
cck400 ck400 vss 20f
cclkword clk_word vss 40f

* bias
xbias pd ib_ctle1 ib_ctle2 ib_sume ib_sumo ib_de ib_do ib_ee ib_eo vdda vss bias_gen
cibctle1 ib_ctle1 vss 20f
cibctle2 ib_ctle2 vss 20f
cibsume ib_sume vss 20f
cibsumo ib_sumo vss 20f
cibde ib_de vss 20f
cibdo ib_do vss 20f
cibee ib_ee vss 20f
cibeo ib_eo vss 20f
.ends rx_lane

* Receiver lane top

* ngspice takes at most 100 ports on a subcircuit, so the reference levels, which every phase shares,
* and the slicer trims from the register block reach the phases as global nets
.global
+ region0p region0n region1p region1n region2p region2n level00p level00n
+ level01p level01n level02p level02n level03p level03n level10p level10n
+ level11p level11n level12p level12n level13p level13n level20p level20n
+ level21p level21n level22p level22n level23p level23n errorp errorn
.global
+ trim_a_region0_0 trim_a_region0_1 trim_a_region0_2 trim_a_region0_3 trim_a_region0_4 trim_a_region0_5
+ trim_a_region1_0 trim_a_region1_1 trim_a_region1_2 trim_a_region1_3 trim_a_region1_4 trim_a_region1_5
+ trim_a_region2_0 trim_a_region2_1 trim_a_region2_2 trim_a_region2_3 trim_a_region2_4 trim_a_region2_5
+ trim_a_candidate0_0 trim_a_candidate0_1 trim_a_candidate0_2 trim_a_candidate0_3 trim_a_candidate0_4 trim_a_candidate0_5
+ trim_a_candidate1_0 trim_a_candidate1_1 trim_a_candidate1_2 trim_a_candidate1_3 trim_a_candidate1_4 trim_a_candidate1_5
+ trim_a_error_0 trim_a_error_1 trim_a_error_2 trim_a_error_3 trim_a_error_4 trim_a_error_5
+ trim_b_region0_0 trim_b_region0_1 trim_b_region0_2 trim_b_region0_3 trim_b_region0_4 trim_b_region0_5
+ trim_b_region1_0 trim_b_region1_1 trim_b_region1_2 trim_b_region1_3 trim_b_region1_4 trim_b_region1_5
+ trim_b_region2_0 trim_b_region2_1 trim_b_region2_2 trim_b_region2_3 trim_b_region2_4 trim_b_region2_5
+ trim_b_candidate0_0 trim_b_candidate0_1 trim_b_candidate0_2 trim_b_candidate0_3 trim_b_candidate0_4 trim_b_candidate0_5
+ trim_b_candidate1_0 trim_b_candidate1_1 trim_b_candidate1_2 trim_b_candidate1_3 trim_b_candidate1_4 trim_b_candidate1_5
+ trim_b_error_0 trim_b_error_1 trim_b_error_2 trim_b_error_3 trim_b_error_4 trim_b_error_5

.subckt rx_top rxp rxn ckip ckin ckqp ckqn
+ ctle0 ctle1 ctle2 vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero
+ d0 d1 d2 d3 d4 d5 h0 h1 h2 h3 h4 h5 e0 e1 e2 e3 e4 e5 e6 pi0 pi1 pi2 pi3 pi4 pi5
+ a_msb0 a_msb1 a_msb2 a_msb3 a_lsb0 a_lsb1 a_lsb2 a_lsb3 a_err0 a_err1 a_err2 a_err3
+ b_msb0 b_msb1 b_msb2 b_msb3 b_lsb0 b_lsb1 b_lsb2 b_lsb3 b_err0 b_err1 b_err2 b_err3
+ clk2g_a clk2g_b clk1g vdd vss

* termination, equaliser and gain
Xterm rxp rxn vcm vdd vss term
Xctle rxp rxn ctlep ctlen ctle0 ctle1 ctle2 ib_ctle vdd vss ctle
Xvga ctlep ctlen vgap vgan vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero ib_vga vdd vss vga

* bias and reference levels
Xbias ib_ctle ib_vga ib_refdac ib_ckin ib_pi ib_ckbuf vdd vss bias
Xrefdac d0 d1 d2 d3 d4 d5 h0 h1 h2 h3 h4 h5 e0 e1 e2 e3 e4 e5 e6 ib_refdac
+ region0p region0n region1p region1n region2p region2n
+ level00p level00n level01p level01n level02p level02n level03p level03n
+ level10p level10n level11p level11n level12p level12n level13p level13n
+ level20p level20n level21p level21n level22p level22n level23p level23n
+ errorp errorn vdd vss refdac

* clock path
Xckin ckip ckin ckqp ckqn ib_ckin clock_ip clock_in clock_qp clock_qn vdd vss ckin
Xpi clock_ip clock_in clock_qp clock_qn pi0 pi1 pi2 pi3 pi4 pi5 ib_pi pip pin vdd vss pi
Xckbuf pip pin ib_ckbuf ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b
+ clk2g_a clk2g_b clk1g vdd vss ckbuf

* phase A samples on ck_a rise, phase B on ck_b rise; each selects with the other's hand-over
Xphase_a vgap vgan ck_a ckd_a ckdb_a trk_a trkb_a clk2g_a
+ qs_b qsb_b p0_b p1_b p2_b p0b_b p1b_b p2b_b
+ qs_a qsb_a p0_a p1_a p2_a p0b_a p1b_a p2b_a
+ a_msb0 a_msb1 a_msb2 a_msb3 a_lsb0 a_lsb1 a_lsb2 a_lsb3 a_err0 a_err1 a_err2 a_err3
+ trim_a_region0_0 trim_a_region0_1 trim_a_region0_2 trim_a_region0_3 trim_a_region0_4 trim_a_region0_5
+ trim_a_region1_0 trim_a_region1_1 trim_a_region1_2 trim_a_region1_3 trim_a_region1_4 trim_a_region1_5
+ trim_a_region2_0 trim_a_region2_1 trim_a_region2_2 trim_a_region2_3 trim_a_region2_4 trim_a_region2_5
+ trim_a_candidate0_0 trim_a_candidate0_1 trim_a_candidate0_2 trim_a_candidate0_3 trim_a_candidate0_4 trim_a_candidate0_5
+ trim_a_candidate1_0 trim_a_candidate1_1 trim_a_candidate1_2 trim_a_candidate1_3 trim_a_candidate1_4 trim_a_candidate1_5
+ trim_a_error_0 trim_a_error_1 trim_a_error_2 trim_a_error_3 trim_a_error_4 trim_a_error_5
+ vdd vss rx_phase
Xphase_b vgap vgan ck_b ckd_b ckdb_b trk_b trkb_b clk2g_b
+ qs_a qsb_a p0_a p1_a p2_a p0b_a p1b_a p2b_a
+ qs_b qsb_b p0_b p1_b p2_b p0b_b p1b_b p2b_b
+ b_msb0 b_msb1 b_msb2 b_msb3 b_lsb0 b_lsb1 b_lsb2 b_lsb3 b_err0 b_err1 b_err2 b_err3
+ trim_b_region0_0 trim_b_region0_1 trim_b_region0_2 trim_b_region0_3 trim_b_region0_4 trim_b_region0_5
+ trim_b_region1_0 trim_b_region1_1 trim_b_region1_2 trim_b_region1_3 trim_b_region1_4 trim_b_region1_5
+ trim_b_region2_0 trim_b_region2_1 trim_b_region2_2 trim_b_region2_3 trim_b_region2_4 trim_b_region2_5
+ trim_b_candidate0_0 trim_b_candidate0_1 trim_b_candidate0_2 trim_b_candidate0_3 trim_b_candidate0_4 trim_b_candidate0_5
+ trim_b_candidate1_0 trim_b_candidate1_1 trim_b_candidate1_2 trim_b_candidate1_3 trim_b_candidate1_4 trim_b_candidate1_5
+ trim_b_error_0 trim_b_error_1 trim_b_error_2 trim_b_error_3 trim_b_error_4 trim_b_error_5
+ vdd vss rx_phase

* wire loads
Cwire_vcm vcm vss {cwire*cscale}
Cwire_ctlep ctlep vss {cwire*cscale}
Cwire_ctlen ctlen vss {cwire*cscale}
Cwire_vgap vgap vss {cwire*cscale}
Cwire_vgan vgan vss {cwire*cscale}
Cwire_ib_ctle ib_ctle vss {cwire*cscale}
Cwire_ib_vga ib_vga vss {cwire*cscale}
Cwire_ib_refdac ib_refdac vss {cwire*cscale}
Cwire_ib_ckin ib_ckin vss {cwire*cscale}
Cwire_ib_pi ib_pi vss {cwire*cscale}
Cwire_ib_ckbuf ib_ckbuf vss {cwire*cscale}
Cwire_clock_ip clock_ip vss {cwire*cscale}
Cwire_clock_in clock_in vss {cwire*cscale}
Cwire_clock_qp clock_qp vss {cwire*cscale}
Cwire_clock_qn clock_qn vss {cwire*cscale}
Cwire_pip pip vss {cwire*cscale}
Cwire_pin pin vss {cwire*cscale}
Cwire_ck_a ck_a vss {cwire*cscale}
Cwire_ck_b ck_b vss {cwire*cscale}
Cwire_ckd_a ckd_a vss {cwire*cscale}
Cwire_ckdb_a ckdb_a vss {cwire*cscale}
Cwire_ckd_b ckd_b vss {cwire*cscale}
Cwire_ckdb_b ckdb_b vss {cwire*cscale}
Cwire_trk_a trk_a vss {cwire*cscale}
Cwire_trkb_a trkb_a vss {cwire*cscale}
Cwire_trk_b trk_b vss {cwire*cscale}
Cwire_trkb_b trkb_b vss {cwire*cscale}
Cwire_region0p region0p vss {cwire*cscale}
Cwire_region0n region0n vss {cwire*cscale}
Cwire_region1p region1p vss {cwire*cscale}
Cwire_region1n region1n vss {cwire*cscale}
Cwire_region2p region2p vss {cwire*cscale}
Cwire_region2n region2n vss {cwire*cscale}
Cwire_level00p level00p vss {cwire*cscale}
Cwire_level00n level00n vss {cwire*cscale}
Cwire_level01p level01p vss {cwire*cscale}
Cwire_level01n level01n vss {cwire*cscale}
Cwire_level02p level02p vss {cwire*cscale}
Cwire_level02n level02n vss {cwire*cscale}
Cwire_level03p level03p vss {cwire*cscale}
Cwire_level03n level03n vss {cwire*cscale}
Cwire_level10p level10p vss {cwire*cscale}
Cwire_level10n level10n vss {cwire*cscale}
Cwire_level11p level11p vss {cwire*cscale}
Cwire_level11n level11n vss {cwire*cscale}
Cwire_level12p level12p vss {cwire*cscale}
Cwire_level12n level12n vss {cwire*cscale}
Cwire_level13p level13p vss {cwire*cscale}
Cwire_level13n level13n vss {cwire*cscale}
Cwire_level20p level20p vss {cwire*cscale}
Cwire_level20n level20n vss {cwire*cscale}
Cwire_level21p level21p vss {cwire*cscale}
Cwire_level21n level21n vss {cwire*cscale}
Cwire_level22p level22p vss {cwire*cscale}
Cwire_level22n level22n vss {cwire*cscale}
Cwire_level23p level23p vss {cwire*cscale}
Cwire_level23n level23n vss {cwire*cscale}
Cwire_errorp errorp vss {cwire*cscale}
Cwire_errorn errorn vss {cwire*cscale}
Cwire_qs_a qs_a vss {cwire*cscale}
Cwire_qsb_a qsb_a vss {cwire*cscale}
Cwire_p0_a p0_a vss {cwire*cscale}
Cwire_p1_a p1_a vss {cwire*cscale}
Cwire_p2_a p2_a vss {cwire*cscale}
Cwire_p0b_a p0b_a vss {cwire*cscale}
Cwire_p1b_a p1b_a vss {cwire*cscale}
Cwire_p2b_a p2b_a vss {cwire*cscale}
Cwire_qs_b qs_b vss {cwire*cscale}
Cwire_qsb_b qsb_b vss {cwire*cscale}
Cwire_p0_b p0_b vss {cwire*cscale}
Cwire_p1_b p1_b vss {cwire*cscale}
Cwire_p2_b p2_b vss {cwire*cscale}
Cwire_p0b_b p0b_b vss {cwire*cscale}
Cwire_p1b_b p1b_b vss {cwire*cscale}
Cwire_p2b_b p2b_b vss {cwire*cscale}
.ends rx_top

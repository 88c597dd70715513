* Receiver phase

* The reference levels region*, level* and error* are global nets, declared in rx_top.sp

.subckt rx_phase inp inn ck ckd ckdb trk trkb clk2g
+ s sb sel0 sel1 sel2 sel0b sel1b sel2b
+ qs qsb p0 p1 p2 p0b p1b p2b
+ msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 err0 err1 err2 err3
+ trim_region0_0 trim_region0_1 trim_region0_2 trim_region0_3 trim_region0_4 trim_region0_5
+ trim_region1_0 trim_region1_1 trim_region1_2 trim_region1_3 trim_region1_4 trim_region1_5
+ trim_region2_0 trim_region2_1 trim_region2_2 trim_region2_3 trim_region2_4 trim_region2_5
+ trim_candidate0_0 trim_candidate0_1 trim_candidate0_2 trim_candidate0_3 trim_candidate0_4 trim_candidate0_5
+ trim_candidate1_0 trim_candidate1_1 trim_candidate1_2 trim_candidate1_3 trim_candidate1_4 trim_candidate1_5
+ trim_error_0 trim_error_1 trim_error_2 trim_error_3 trim_error_4 trim_error_5
+ vdd vss

* track and hold
Xhold inp inn trk trkb heldp heldn vdd vss th

* region slicers on the live node
Xregion0 inp inn region0p region0n ck
+ trim_region0_0 trim_region0_1 trim_region0_2 trim_region0_3 trim_region0_4 trim_region0_5 t0 t0b vdd vss slicer
Xregion1 inp inn region1p region1n ck
+ trim_region1_0 trim_region1_1 trim_region1_2 trim_region1_3 trim_region1_4 trim_region1_5 t1 t1b vdd vss slicer
Xregion2 inp inn region2p region2n ck
+ trim_region2_0 trim_region2_1 trim_region2_2 trim_region2_3 trim_region2_4 trim_region2_5 t2 t2b vdd vss slicer

* candidate 0 assumes a(k-1) = pp, so its h1 terms are -3, -1, +1 and its sign is sel2
Xselect0 level00p level00n level01p level01n level02p level02n
+ level10p level10n level11p level11n level12p level12n
+ level20p level20n level21p level21n level22p level22n
+ sel0 sel1 sel2 sel0b sel1b sel2b sel2 sel2b t0 t1 t2
+ c0refp0 c0refn0 c0refp1 c0refn1 c0refp2 c0refn2 c0en0 c0en1 c0en2 vdd vss refsel

* candidate 1 assumes a(k-1) = pp + 1, so its h1 terms are -1, +1, +3 and its sign is not sel0
Xselect1 level01p level01n level02p level02n level03p level03n
+ level11p level11n level12p level12n level13p level13n
+ level21p level21n level22p level22n level23p level23n
+ sel0 sel1 sel2 sel0b sel1b sel2b sel0b sel0 t0 t1 t2
+ c1refp0 c1refn0 c1refp1 c1refn1 c1refp2 c1refn2 c1en0 c1en1 c1en2 vdd vss refsel

* candidate and error slicers on the held node
Xcandidate0 heldp heldn c0refp0 c0refn0 c0refp1 c0refn1 c0refp2 c0refn2 c0en0 c0en1 c0en2 ckd
+ trim_candidate0_0 trim_candidate0_1 trim_candidate0_2 trim_candidate0_3 trim_candidate0_4 trim_candidate0_5
+ q0 q0b vdd vss slicer_candidate
Xcandidate1 heldp heldn c1refp0 c1refn0 c1refp1 c1refn1 c1refp2 c1refn2 c1en0 c1en1 c1en2 ckd
+ trim_candidate1_0 trim_candidate1_1 trim_candidate1_2 trim_candidate1_3 trim_candidate1_4 trim_candidate1_5
+ q1 q1b vdd vss slicer_candidate
Xerror heldp heldn errorp errorn ckd
+ trim_error_0 trim_error_1 trim_error_2 trim_error_3 trim_error_4 trim_error_5 err errb vdd vss slicer

* decision and word
Xdecode q0 q0b q1 q1b c0en0 c0en1 c0en2 c1en0 c1en1 c1en2 s sb ckd ckdb
+ qs qsb p0 p1 p2 p0b p1b p2b msb lsb vdd vss decode
Xdemux msb lsb err ckd ckdb clk2g msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 err0 err1 err2 err3 vdd vss demux

* wire loads
Cwire_heldp heldp vss {cwire*cscale}
Cwire_heldn heldn vss {cwire*cscale}
Cwire_t0 t0 vss {cwire*cscale}
Cwire_t1 t1 vss {cwire*cscale}
Cwire_t2 t2 vss {cwire*cscale}
Cwire_t0b t0b vss {cwire*cscale}
Cwire_t1b t1b vss {cwire*cscale}
Cwire_t2b t2b vss {cwire*cscale}
Cwire_c0refp0 c0refp0 vss {cwire*cscale}
Cwire_c0refn0 c0refn0 vss {cwire*cscale}
Cwire_c0refp1 c0refp1 vss {cwire*cscale}
Cwire_c0refn1 c0refn1 vss {cwire*cscale}
Cwire_c0refp2 c0refp2 vss {cwire*cscale}
Cwire_c0refn2 c0refn2 vss {cwire*cscale}
Cwire_c1refp0 c1refp0 vss {cwire*cscale}
Cwire_c1refn0 c1refn0 vss {cwire*cscale}
Cwire_c1refp1 c1refp1 vss {cwire*cscale}
Cwire_c1refn1 c1refn1 vss {cwire*cscale}
Cwire_c1refp2 c1refp2 vss {cwire*cscale}
Cwire_c1refn2 c1refn2 vss {cwire*cscale}
Cwire_c0en0 c0en0 vss {cwire*cscale}
Cwire_c0en1 c0en1 vss {cwire*cscale}
Cwire_c0en2 c0en2 vss {cwire*cscale}
Cwire_c1en0 c1en0 vss {cwire*cscale}
Cwire_c1en1 c1en1 vss {cwire*cscale}
Cwire_c1en2 c1en2 vss {cwire*cscale}
Cwire_q0 q0 vss {cwire*cscale}
Cwire_q0b q0b vss {cwire*cscale}
Cwire_q1 q1 vss {cwire*cscale}
Cwire_q1b q1b vss {cwire*cscale}
Cwire_err err vss {cwire*cscale}
Cwire_errb errb vss {cwire*cscale}
Cwire_msb msb vss {cwire*cscale}
Cwire_lsb lsb vss {cwire*cscale}
.ends rx_phase

* slicer_candidate: netlisted by xschem and scripts/wireload.py from cells/slicer_candidate.sch before the redraw (make netlists)
* slicer_candidate: netlisted from cells/slicer_candidate.sch by xschem, with wire loads added by scripts/wireload.py
.subckt slicer_candidate inp inn refp0 refn0 refp1 refn1 refp2 refn2 en0 en1 en2 ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
Ntail tail ck vss vss nmos_lvt l=20n nfin=12
Ntailreference tailreference ck vss vss nmos_lvt l=20n nfin=12
Nsignalswitch signaltail vdd tail vss nmos_lvt l=20n nfin=9
Nenable0 referencetail0 en0 tailreference vss nmos_lvt l=20n nfin=16
Nenable1 referencetail1 en1 tailreference vss nmos_lvt l=20n nfin=16
Nenable2 referencetail2 en2 tailreference vss nmos_lvt l=20n nfin=16
Ninp sump inp signaltail vss nmos_slvt l=20n nfin=8
Ninn sumn inn signaltail vss nmos_slvt l=20n nfin=8
Nrefn0 sump refn0 referencetail0 vss nmos_slvt l=20n nfin=8
Nrefp0 sumn refp0 referencetail0 vss nmos_slvt l=20n nfin=8
Nrefn1 sump refn1 referencetail1 vss nmos_slvt l=20n nfin=8
Nrefp1 sumn refp1 referencetail1 vss nmos_slvt l=20n nfin=8
Nrefn2 sump refn2 referencetail2 vss nmos_slvt l=20n nfin=8
Nrefp2 sumn refp2 referencetail2 vss nmos_slvt l=20n nfin=8
Nlatchn outn outp sump vss nmos_slvt l=20n nfin=8
Nlatchp outp outn sumn vss nmos_slvt l=20n nfin=8
Nloadn outn outp vdd vdd pmos_slvt l=20n nfin=4
Nloadp outp outn vdd vdd pmos_slvt l=20n nfin=4
Nprechargeoutn outn ck vdd vdd pmos_lvt l=20n nfin=2
Nprechargeoutp outp ck vdd vdd pmos_lvt l=20n nfin=2
Nprechargesump sump ck vdd vdd pmos_lvt l=20n nfin=2
Nprechargesumn sumn ck vdd vdd pmos_lvt l=20n nfin=2
Rbias vdd bias {20k*rscale} m=1
Nbias bias bias vss vss nmos_rvt l=20n nfin=1
Cbias bias vss {20f*cscale} m=1
Nraise0 sumn bias raisesource0 vss nmos_rvt l=20n nfin=1
Nraiseswitch0 raisesource0 raise0 tail vss nmos_lvt l=20n nfin=1
Rpathraise0 raisesource0 tail {10meg*rscale} m=1
Nlower0 sump bias lowersource0 vss nmos_rvt l=20n nfin=1
Nlowerswitch0 lowersource0 lower0 tail vss nmos_lvt l=20n nfin=1
Rpathlower0 lowersource0 tail {10meg*rscale} m=1
Nraise1 sumn bias raisesource1 vss nmos_rvt l=20n nfin=2
Nraiseswitch1 raisesource1 raise1 tail vss nmos_lvt l=20n nfin=1
Rpathraise1 raisesource1 tail {10meg*rscale} m=1
Nlower1 sump bias lowersource1 vss nmos_rvt l=20n nfin=2
Nlowerswitch1 lowersource1 lower1 tail vss nmos_lvt l=20n nfin=1
Rpathlower1 lowersource1 tail {10meg*rscale} m=1
Nraise2 sumn bias raisesource2 vss nmos_rvt l=20n nfin=4
Nraiseswitch2 raisesource2 raise2 tail vss nmos_lvt l=20n nfin=1
Rpathraise2 raisesource2 tail {10meg*rscale} m=1
Nlower2 sump bias lowersource2 vss nmos_rvt l=20n nfin=4
Nlowerswitch2 lowersource2 lower2 tail vss nmos_lvt l=20n nfin=1
Rpathlower2 lowersource2 tail {10meg*rscale} m=1
Nraise3 sumn bias raisesource3 vss nmos_rvt l=20n nfin=8
Nraiseswitch3 raisesource3 raise3 tail vss nmos_lvt l=20n nfin=2
Rpathraise3 raisesource3 tail {10meg*rscale} m=1
Nlower3 sump bias lowersource3 vss nmos_rvt l=20n nfin=8
Nlowerswitch3 lowersource3 lower3 tail vss nmos_lvt l=20n nfin=2
Rpathlower3 lowersource3 tail {10meg*rscale} m=1
Nraise4 sumn bias raisesource4 vss nmos_rvt l=20n nfin=16
Nraiseswitch4 raisesource4 raise4 tail vss nmos_lvt l=20n nfin=4
Rpathraise4 raisesource4 tail {10meg*rscale} m=1
Nlower4 sump bias lowersource4 vss nmos_rvt l=20n nfin=16
Nlowerswitch4 lowersource4 lower4 tail vss nmos_lvt l=20n nfin=4
Rpathlower4 lowersource4 tail {10meg*rscale} m=1
Nlowerunit sump bias lowerunitsource vss nmos_rvt l=20n nfin=1
Nlowerunitswitch lowerunitsource trim5 tail vss nmos_lvt l=20n nfin=1
Rpathlowerunit lowerunitsource tail {10meg*rscale} m=1
Nbalance sumn vss vss vss nmos_rvt l=20n nfin=1
Nraisebit0 raise0 trimb0 vss vss nmos_lvt l=20n nfin=1
Nraisesign0 raise0 trim5 vss vss nmos_lvt l=20n nfin=1
Nraisebitup0 raisestack0 trimb0 vdd vdd pmos_lvt l=20n nfin=1
Nraisesignup0 raise0 trim5 raisestack0 vdd pmos_lvt l=20n nfin=1
Nlowerbit0 lower0 trim0 vss vss nmos_lvt l=20n nfin=1
Nlowersign0 lower0 trimb5 vss vss nmos_lvt l=20n nfin=1
Nlowerbitup0 lowerstack0 trim0 vdd vdd pmos_lvt l=20n nfin=1
Nlowersignup0 lower0 trimb5 lowerstack0 vdd pmos_lvt l=20n nfin=1
Nraisebit1 raise1 trimb1 vss vss nmos_lvt l=20n nfin=1
Nraisesign1 raise1 trim5 vss vss nmos_lvt l=20n nfin=1
Nraisebitup1 raisestack1 trimb1 vdd vdd pmos_lvt l=20n nfin=1
Nraisesignup1 raise1 trim5 raisestack1 vdd pmos_lvt l=20n nfin=1
Nlowerbit1 lower1 trim1 vss vss nmos_lvt l=20n nfin=1
Nlowersign1 lower1 trimb5 vss vss nmos_lvt l=20n nfin=1
Nlowerbitup1 lowerstack1 trim1 vdd vdd pmos_lvt l=20n nfin=1
Nlowersignup1 lower1 trimb5 lowerstack1 vdd pmos_lvt l=20n nfin=1
Nraisebit2 raise2 trimb2 vss vss nmos_lvt l=20n nfin=1
Nraisesign2 raise2 trim5 vss vss nmos_lvt l=20n nfin=1
Nraisebitup2 raisestack2 trimb2 vdd vdd pmos_lvt l=20n nfin=1
Nraisesignup2 raise2 trim5 raisestack2 vdd pmos_lvt l=20n nfin=1
Nlowerbit2 lower2 trim2 vss vss nmos_lvt l=20n nfin=1
Nlowersign2 lower2 trimb5 vss vss nmos_lvt l=20n nfin=1
Nlowerbitup2 lowerstack2 trim2 vdd vdd pmos_lvt l=20n nfin=1
Nlowersignup2 lower2 trimb5 lowerstack2 vdd pmos_lvt l=20n nfin=1
Nraisebit3 raise3 trimb3 vss vss nmos_lvt l=20n nfin=1
Nraisesign3 raise3 trim5 vss vss nmos_lvt l=20n nfin=1
Nraisebitup3 raisestack3 trimb3 vdd vdd pmos_lvt l=20n nfin=1
Nraisesignup3 raise3 trim5 raisestack3 vdd pmos_lvt l=20n nfin=1
Nlowerbit3 lower3 trim3 vss vss nmos_lvt l=20n nfin=1
Nlowersign3 lower3 trimb5 vss vss nmos_lvt l=20n nfin=1
Nlowerbitup3 lowerstack3 trim3 vdd vdd pmos_lvt l=20n nfin=1
Nlowersignup3 lower3 trimb5 lowerstack3 vdd pmos_lvt l=20n nfin=1
Nraisebit4 raise4 trimb4 vss vss nmos_lvt l=20n nfin=1
Nraisesign4 raise4 trim5 vss vss nmos_lvt l=20n nfin=1
Nraisebitup4 raisestack4 trimb4 vdd vdd pmos_lvt l=20n nfin=1
Nraisesignup4 raise4 trim5 raisestack4 vdd pmos_lvt l=20n nfin=1
Nlowerbit4 lower4 trim4 vss vss nmos_lvt l=20n nfin=1
Nlowersign4 lower4 trimb5 vss vss nmos_lvt l=20n nfin=1
Nlowerbitup4 lowerstack4 trim4 vdd vdd pmos_lvt l=20n nfin=1
Nlowersignup4 lower4 trimb5 lowerstack4 vdd pmos_lvt l=20n nfin=1
Ninvertdown0 trimb0 trim0 vss vss nmos_lvt l=20n nfin=1
Ninvertup0 trimb0 trim0 vdd vdd pmos_lvt l=20n nfin=1
Ninvertdown1 trimb1 trim1 vss vss nmos_lvt l=20n nfin=1
Ninvertup1 trimb1 trim1 vdd vdd pmos_lvt l=20n nfin=1
Ninvertdown2 trimb2 trim2 vss vss nmos_lvt l=20n nfin=1
Ninvertup2 trimb2 trim2 vdd vdd pmos_lvt l=20n nfin=1
Ninvertdown3 trimb3 trim3 vss vss nmos_lvt l=20n nfin=1
Ninvertup3 trimb3 trim3 vdd vdd pmos_lvt l=20n nfin=1
Ninvertdown4 trimb4 trim4 vss vss nmos_lvt l=20n nfin=1
Ninvertup4 trimb4 trim4 vdd vdd pmos_lvt l=20n nfin=1
Ninvertdown5 trimb5 trim5 vss vss nmos_lvt l=20n nfin=1
Ninvertup5 trimb5 trim5 vdd vdd pmos_lvt l=20n nfin=1
Nsetup set outn vdd vdd pmos_lvt l=20n nfin=3
Nsetdown set outn vss vss nmos_lvt l=20n nfin=3
Nresetup reset outp vdd vdd pmos_lvt l=20n nfin=3
Nresetdown reset outp vss vss nmos_lvt l=20n nfin=3
Nqup q outn vdd vdd pmos_lvt l=20n nfin=5
Nqdown q reset vss vss nmos_lvt l=20n nfin=4
Nqbup qb outp vdd vdd pmos_lvt l=20n nfin=5
Nqbdown qb set vss vss nmos_lvt l=20n nfin=4
Nkeepqup q qb vdd vdd pmos_rvt l=20n nfin=1
Nkeepqdown q qb vss vss nmos_rvt l=20n nfin=1
Nkeepqbup qb q vdd vdd pmos_rvt l=20n nfin=1
Nkeepqbdown qb q vss vss nmos_rvt l=20n nfin=1
* wire loads
Cwire_tail tail vss {cwire*cscale}
Cwire_ck ck vss {cwire*cscale}
Cwire_tailreference tailreference vss {cwire*cscale}
Cwire_signaltail signaltail vss {cwire*cscale}
Cwire_referencetail0 referencetail0 vss {cwire*cscale}
Cwire_en0 en0 vss {cwire*cscale}
Cwire_referencetail1 referencetail1 vss {cwire*cscale}
Cwire_en1 en1 vss {cwire*cscale}
Cwire_referencetail2 referencetail2 vss {cwire*cscale}
Cwire_en2 en2 vss {cwire*cscale}
Cwire_sump sump vss {cwire*cscale}
Cwire_inp inp vss {cwire*cscale}
Cwire_sumn sumn vss {cwire*cscale}
Cwire_inn inn vss {cwire*cscale}
Cwire_refn0 refn0 vss {cwire*cscale}
Cwire_refp0 refp0 vss {cwire*cscale}
Cwire_refn1 refn1 vss {cwire*cscale}
Cwire_refp1 refp1 vss {cwire*cscale}
Cwire_refn2 refn2 vss {cwire*cscale}
Cwire_refp2 refp2 vss {cwire*cscale}
Cwire_outn outn vss {cwire*cscale}
Cwire_outp outp vss {cwire*cscale}
Cwire_bias bias vss {cwire*cscale}
Cwire_raisesource0 raisesource0 vss {cwire*cscale}
Cwire_raise0 raise0 vss {cwire*cscale}
Cwire_lowersource0 lowersource0 vss {cwire*cscale}
Cwire_lower0 lower0 vss {cwire*cscale}
Cwire_raisesource1 raisesource1 vss {cwire*cscale}
Cwire_raise1 raise1 vss {cwire*cscale}
Cwire_lowersource1 lowersource1 vss {cwire*cscale}
Cwire_lower1 lower1 vss {cwire*cscale}
Cwire_raisesource2 raisesource2 vss {cwire*cscale}
Cwire_raise2 raise2 vss {cwire*cscale}
Cwire_lowersource2 lowersource2 vss {cwire*cscale}
Cwire_lower2 lower2 vss {cwire*cscale}
Cwire_raisesource3 raisesource3 vss {cwire*cscale}
Cwire_raise3 raise3 vss {cwire*cscale}
Cwire_lowersource3 lowersource3 vss {cwire*cscale}
Cwire_lower3 lower3 vss {cwire*cscale}
Cwire_raisesource4 raisesource4 vss {cwire*cscale}
Cwire_raise4 raise4 vss {cwire*cscale}
Cwire_lowersource4 lowersource4 vss {cwire*cscale}
Cwire_lower4 lower4 vss {cwire*cscale}
Cwire_lowerunitsource lowerunitsource vss {cwire*cscale}
Cwire_trim5 trim5 vss {cwire*cscale}
Cwire_trimb0 trimb0 vss {cwire*cscale}
Cwire_raisestack0 raisestack0 vss {cwire*cscale}
Cwire_trim0 trim0 vss {cwire*cscale}
Cwire_trimb5 trimb5 vss {cwire*cscale}
Cwire_lowerstack0 lowerstack0 vss {cwire*cscale}
Cwire_trimb1 trimb1 vss {cwire*cscale}
Cwire_raisestack1 raisestack1 vss {cwire*cscale}
Cwire_trim1 trim1 vss {cwire*cscale}
Cwire_lowerstack1 lowerstack1 vss {cwire*cscale}
Cwire_trimb2 trimb2 vss {cwire*cscale}
Cwire_raisestack2 raisestack2 vss {cwire*cscale}
Cwire_trim2 trim2 vss {cwire*cscale}
Cwire_lowerstack2 lowerstack2 vss {cwire*cscale}
Cwire_trimb3 trimb3 vss {cwire*cscale}
Cwire_raisestack3 raisestack3 vss {cwire*cscale}
Cwire_trim3 trim3 vss {cwire*cscale}
Cwire_lowerstack3 lowerstack3 vss {cwire*cscale}
Cwire_trimb4 trimb4 vss {cwire*cscale}
Cwire_raisestack4 raisestack4 vss {cwire*cscale}
Cwire_trim4 trim4 vss {cwire*cscale}
Cwire_lowerstack4 lowerstack4 vss {cwire*cscale}
Cwire_set set vss {cwire*cscale}
Cwire_reset reset vss {cwire*cscale}
Cwire_q q vss {cwire*cscale}
Cwire_qb qb vss {cwire*cscale}
.ends slicer_candidate

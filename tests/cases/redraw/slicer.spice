* slicer: netlisted by xschem and scripts/wireload.py from cells/slicer.sch, with the output equaliser and the matched q-stage loads (make netlists)
* slicer: netlisted from cells/slicer.sch by xschem, with wire loads added by scripts/wireload.py
.subckt slicer inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
Ntail tail ck vss vss nmos_lvt l=20n nfin=16
Ninp sump inp tail vss nmos_slvt l=20n nfin=8
Ninn sumn inn tail vss nmos_slvt l=20n nfin=8
Nrefn sump refn tail vss nmos_slvt l=20n nfin=8
Nrefp sumn refp tail vss nmos_slvt l=20n nfin=8
Nlatchn outn outp sump vss nmos_lvt l=20n nfin=8
Nlatchp outp outn sumn vss nmos_lvt l=20n nfin=8
Nloadn outn outp vdd vdd pmos_lvt l=20n nfin=2
Nloadp outp outn vdd vdd pmos_lvt l=20n nfin=2
Nprechargeoutn outn ck vdd vdd pmos_lvt l=20n nfin=2
Nprechargeoutp outp ck vdd vdd pmos_lvt l=20n nfin=2
Nprechargesump sump ck vdd vdd pmos_lvt l=20n nfin=4
Nprechargesumn sumn ck vdd vdd pmos_lvt l=20n nfin=4
Rbias vdd bias {15k*rscale} m=1
Nbias bias bias vss vss nmos_rvt l=20n nfin=1
Cbias bias vss {20f*cscale} m=1
Nweight0 sumn bias trimsource0 vss nmos_rvt l=20n nfin=1
Nweight1 sumn bias trimsource1 vss nmos_rvt l=20n nfin=2
Nweight2 sumn bias trimsource2 vss nmos_rvt l=20n nfin=4
Nweight3 sumn bias trimsource3 vss nmos_rvt l=20n nfin=8
Nweight4 sumn bias trimsource4 vss nmos_rvt l=20n nfin=16
Nweight5 sump bias trimsource5 vss nmos_rvt l=20n nfin=32
Nswitch0 trimsource0 trim0 tail vss nmos_lvt l=20n nfin=1
Nswitch1 trimsource1 trim1 tail vss nmos_lvt l=20n nfin=1
Nswitch2 trimsource2 trim2 tail vss nmos_lvt l=20n nfin=1
Nswitch3 trimsource3 trim3 tail vss nmos_lvt l=20n nfin=2
Nswitch4 trimsource4 trim4 tail vss nmos_lvt l=20n nfin=4
Nswitch5 trimsource5 trim5 tail vss nmos_lvt l=20n nfin=8
Nbalance sumn vss vss vss nmos_rvt l=20n nfin=1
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
Nequalise outn ck outp vdd pmos_lvt l=20n nfin=2
Nmirrorn qb outn qb vdd pmos_lvt l=20n nfin=1
Nmirrorp q outp q vdd pmos_lvt l=20n nfin=1
* wire loads
Cwire_tail tail vss {cwire*cscale}
Cwire_ck ck vss {cwire*cscale}
Cwire_sump sump vss {cwire*cscale}
Cwire_inp inp vss {cwire*cscale}
Cwire_sumn sumn vss {cwire*cscale}
Cwire_inn inn vss {cwire*cscale}
Cwire_refn refn vss {cwire*cscale}
Cwire_refp refp vss {cwire*cscale}
Cwire_outn outn vss {cwire*cscale}
Cwire_outp outp vss {cwire*cscale}
Cwire_bias bias vss {cwire*cscale}
Cwire_trimsource0 trimsource0 vss {cwire*cscale}
Cwire_trimsource1 trimsource1 vss {cwire*cscale}
Cwire_trimsource2 trimsource2 vss {cwire*cscale}
Cwire_trimsource3 trimsource3 vss {cwire*cscale}
Cwire_trimsource4 trimsource4 vss {cwire*cscale}
Cwire_trimsource5 trimsource5 vss {cwire*cscale}
Cwire_trim0 trim0 vss {cwire*cscale}
Cwire_trim1 trim1 vss {cwire*cscale}
Cwire_trim2 trim2 vss {cwire*cscale}
Cwire_trim3 trim3 vss {cwire*cscale}
Cwire_trim4 trim4 vss {cwire*cscale}
Cwire_trim5 trim5 vss {cwire*cscale}
Cwire_set set vss {cwire*cscale}
Cwire_reset reset vss {cwire*cscale}
Cwire_q q vss {cwire*cscale}
Cwire_qb qb vss {cwire*cscale}
.ends slicer

* th: netlisted by xschem and scripts/wireload.py from cells/th.sch before the redraw (make netlists)
* th: netlisted from cells/th.sch by xschem, with wire loads added by scripts/wireload.py
.subckt th inp inn trk trkb outp outn vdd vss
Npassnp outp trk inp vss nmos_slvt l=20n nfin=18
Npasspp outp trkb inp vdd pmos_slvt l=20n nfin=18
Ndummynp outp trkb outp vss nmos_slvt l=20n nfin=9
Ndummypp outp trk outp vdd pmos_slvt l=20n nfin=9
Choldp outp vss {7f*cscale} m=1
Npassnn outn trk inn vss nmos_slvt l=20n nfin=18
Npasspn outn trkb inn vdd pmos_slvt l=20n nfin=18
Ndummynn outn trkb outn vss nmos_slvt l=20n nfin=9
Ndummypn outn trk outn vdd pmos_slvt l=20n nfin=9
Choldn outn vss {7f*cscale} m=1
* wire loads
Cwire_outp outp vss {cwire*cscale}
Cwire_trk trk vss {cwire*cscale}
Cwire_inp inp vss {cwire*cscale}
Cwire_trkb trkb vss {cwire*cscale}
Cwire_outn outn vss {cwire*cscale}
Cwire_inn inn vss {cwire*cscale}
.ends th

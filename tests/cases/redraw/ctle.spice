* ctle: netlisted by xschem and scripts/wireload.py from cells/ctle.sch before the redraw (make netlists)
* ctle: netlisted from cells/ctle.sch by xschem, with wire loads added by scripts/wireload.py
.subckt ctle inp inn outp outn ctle0 ctle1 ctle2 ibias vdd vss
Rinp inp gp {1k*rscale} m=1
Rinn inn gn {1k*rscale} m=1
Rshunt gp gn {2k*rscale} m=1
Cinp inp gp {60f*cscale} m=1
Cinn inn gn {60f*cscale} m=1
Rloadp vdd outn {330*rscale} m=1
Rloadn vdd outp {330*rscale} m=1
N1 outn gp sp vss nmos_slvt l=20n nfin=100
N2 outp gn sn vss nmos_slvt l=20n nfin=100
Rs sp sn {800*rscale} m=1
Cfixed sp sn {10f*cscale} m=1
C0p sp m0p {32f*cscale} m=1
N0p m0p ctle0 vss vss nmos_slvt l=20n nfin=8
C0n sn m0n {32f*cscale} m=1
N0n m0n ctle0 vss vss nmos_slvt l=20n nfin=8
C1p sp m1p {64f*cscale} m=1
N1p m1p ctle1 vss vss nmos_slvt l=20n nfin=16
C1n sn m1n {64f*cscale} m=1
N1n m1n ctle1 vss vss nmos_slvt l=20n nfin=16
C2p sp m2p {128f*cscale} m=1
N2p m2p ctle2 vss vss nmos_slvt l=20n nfin=32
C2n sn m2n {128f*cscale} m=1
N2n m2n ctle2 vss vss nmos_slvt l=20n nfin=32
Ntailp sp ibias vss vss nmos_slvt l=20n nfin=113
Ntailn sn ibias vss vss nmos_slvt l=20n nfin=113
Nbias ibias ibias vss vss nmos_slvt l=20n nfin=3
* wire loads
Cwire_inp inp vss {cwire*cscale}
Cwire_gp gp vss {cwire*cscale}
Cwire_inn inn vss {cwire*cscale}
Cwire_gn gn vss {cwire*cscale}
Cwire_outn outn vss {cwire*cscale}
Cwire_outp outp vss {cwire*cscale}
Cwire_sp sp vss {cwire*cscale}
Cwire_sn sn vss {cwire*cscale}
Cwire_m0p m0p vss {cwire*cscale}
Cwire_ctle0 ctle0 vss {cwire*cscale}
Cwire_m0n m0n vss {cwire*cscale}
Cwire_m1p m1p vss {cwire*cscale}
Cwire_ctle1 ctle1 vss {cwire*cscale}
Cwire_m1n m1n vss {cwire*cscale}
Cwire_m2p m2p vss {cwire*cscale}
Cwire_ctle2 ctle2 vss {cwire*cscale}
Cwire_m2n m2n vss {cwire*cscale}
Cwire_ibias ibias vss {cwire*cscale}
.ends ctle

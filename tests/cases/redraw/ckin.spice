* ckin: netlisted by xschem and scripts/wireload.py from cells/ckin.sch before the redraw (make netlists)
* ckin: netlisted from cells/ckin.sch by xschem, with wire loads added by scripts/wireload.py
.subckt ckin ckip ckin ckqp ckqn ibias ip in qp qn vdd vss
Nbias ibias ibias vss vss nmos_slvt l=20n nfin=2
Ntaili taili ibias vss vss nmos_slvt l=20n nfin=47
Ntailq tailq ibias vss vss nmos_slvt l=20n nfin=47
Nipair in ckip taili vss nmos_slvt l=20n nfin=24
Ninpair ip ckin taili vss nmos_slvt l=20n nfin=24
Nqpair qn ckqp tailq vss nmos_slvt l=20n nfin=24
Nqnpair qp ckqn tailq vss nmos_slvt l=20n nfin=24
Rip vdd ip {800*rscale} m=1
Rin vdd in {800*rscale} m=1
Rqp vdd qp {800*rscale} m=1
Rqn vdd qn {800*rscale} m=1
Cip ip vss {50f*cscale} m=1
Cin in vss {50f*cscale} m=1
Cqp qp vss {50f*cscale} m=1
Cqn qn vss {50f*cscale} m=1
* wire loads
Cwire_ibias ibias vss {cwire*cscale}
Cwire_taili taili vss {cwire*cscale}
Cwire_tailq tailq vss {cwire*cscale}
Cwire_in in vss {cwire*cscale}
Cwire_ckip ckip vss {cwire*cscale}
Cwire_ip ip vss {cwire*cscale}
Cwire_ckin ckin vss {cwire*cscale}
Cwire_qn qn vss {cwire*cscale}
Cwire_ckqp ckqp vss {cwire*cscale}
Cwire_qp qp vss {cwire*cscale}
Cwire_ckqn ckqn vss {cwire*cscale}
.ends ckin

* bias: netlisted by xschem and scripts/wireload.py from cells/bias.sch before the redraw (make netlists)
* bias: netlisted from cells/bias.sch by xschem, with wire loads added by scripts/wireload.py
.subckt bias ictle ivga irefdac ickin ipi ickbuf vdd vss
Nref ref ref vdd vdd pmos_slvt l=40n nfin=8
Rref ref vss {21k*rscale} m=1
Nctle ictle ref vdd vdd pmos_slvt l=40n nfin=8
Nvga ivga ref vdd vdd pmos_slvt l=40n nfin=8
Nrefdac irefdac ref vdd vdd pmos_slvt l=40n nfin=8
Nckin ickin ref vdd vdd pmos_slvt l=40n nfin=8
Npi ipi ref vdd vdd pmos_slvt l=40n nfin=8
Nckbuf ickbuf ref vdd vdd pmos_slvt l=40n nfin=8
* wire loads
Cwire_ref ref vss {cwire*cscale}
Cwire_ictle ictle vss {cwire*cscale}
Cwire_ivga ivga vss {cwire*cscale}
Cwire_irefdac irefdac vss {cwire*cscale}
Cwire_ickin ickin vss {cwire*cscale}
Cwire_ipi ipi vss {cwire*cscale}
Cwire_ickbuf ickbuf vss {cwire*cscale}
.ends bias

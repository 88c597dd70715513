* term: netlisted by xschem and scripts/wireload.py from cells/term.sch before the redraw (make netlists)
* term: netlisted from cells/term.sch by xschem, with wire loads added by scripts/wireload.py
.subckt term rxp rxn vcm vdd vss
Rp rxp vcm {50*rscale} m=1
Rn rxn vcm {50*rscale} m=1
Rtop vdd vcm {10k*rscale} m=1
Rbottom vcm vss {25k*rscale} m=1
Cdecap vcm vss {2p*cscale} m=1
* wire loads
Cwire_rxp rxp vss {cwire*cscale}
Cwire_vcm vcm vss {cwire*cscale}
Cwire_rxn rxn vss {cwire*cscale}
.ends term

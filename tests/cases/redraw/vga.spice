* vga: netlisted by xschem and scripts/wireload.py from cells/vga.sch before the redraw (make netlists)
* vga: netlisted from cells/vga.sch by xschem, with wire loads added by scripts/wireload.py
.subckt vga inp inn outp outn vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero ibias vdd vss
Rloadp vdd outn {255*rscale} m=1
Rloadn vdd outp {255*rscale} m=1
N1 outn inp sp vss nmos_slvt l=20n nfin=150
N2 outp inn sn vss nmos_slvt l=20n nfin=150
Ntailp sp tail vss vss nmos_slvt l=20n nfin=165
Ntailn sn tail vss vss nmos_slvt l=20n nfin=165
Rtail vdd tail {17.5k*rscale} m=1
Ntail tail tail vss vss nmos_slvt l=20n nfin=3
Rs sp sn {900*rscale} m=1
Rg0p sp g0p {1000*rscale} m=1
Ng0 g0p vga0 g0n vss nmos_slvt l=20n nfin=8
Rg0n g0n sn {1000*rscale} m=1
Rg1p sp g1p {500*rscale} m=1
Ng1 g1p vga1 g1n vss nmos_slvt l=20n nfin=16
Rg1n g1n sn {500*rscale} m=1
Rg2p sp g2p {250*rscale} m=1
Ng2 g2p vga2 g2n vss nmos_slvt l=20n nfin=32
Rg2n g2n sn {250*rscale} m=1
Rg3p sp g3p {125*rscale} m=1
Ng3 g3p vga3 g3n vss nmos_slvt l=20n nfin=64
Rg3n g3n sn {125*rscale} m=1
Nzerop outp zero outn vss nmos_slvt l=20n nfin=64
Nzeron outp zerob outn vdd pmos_slvt l=20n nfin=64
Nzeroin inp zerob inn vdd pmos_slvt l=20n nfin=32
Nzerobp zerob zero vdd vdd pmos_slvt l=20n nfin=1
Nzerobn zerob zero vss vss nmos_slvt l=20n nfin=1
Ntrim ibias ibias vss vss nmos_slvt l=20n nfin=4
Nunit0 d0 ibias vss vss nmos_slvt l=20n nfin=1
Nup0 outn vofs0 d0 vss nmos_slvt l=20n nfin=1
Ndown0 outp inv0 d0 vss nmos_slvt l=20n nfin=1
Ninvp0 inv0 vofs0 vdd vdd pmos_slvt l=20n nfin=1
Ninvn0 inv0 vofs0 vss vss nmos_slvt l=20n nfin=1
Nunit1 d1 ibias vss vss nmos_slvt l=20n nfin=2
Nup1 outn vofs1 d1 vss nmos_slvt l=20n nfin=2
Ndown1 outp inv1 d1 vss nmos_slvt l=20n nfin=2
Ninvp1 inv1 vofs1 vdd vdd pmos_slvt l=20n nfin=1
Ninvn1 inv1 vofs1 vss vss nmos_slvt l=20n nfin=1
Nunit2 d2 ibias vss vss nmos_slvt l=20n nfin=4
Nup2 outn vofs2 d2 vss nmos_slvt l=20n nfin=4
Ndown2 outp inv2 d2 vss nmos_slvt l=20n nfin=4
Ninvp2 inv2 vofs2 vdd vdd pmos_slvt l=20n nfin=1
Ninvn2 inv2 vofs2 vss vss nmos_slvt l=20n nfin=1
Nunit3 d3 ibias vss vss nmos_slvt l=20n nfin=8
Nup3 outn vofs3 d3 vss nmos_slvt l=20n nfin=8
Ndown3 outp inv3 d3 vss nmos_slvt l=20n nfin=8
Ninvp3 inv3 vofs3 vdd vdd pmos_slvt l=20n nfin=1
Ninvn3 inv3 vofs3 vss vss nmos_slvt l=20n nfin=1
Nunit4 d4 ibias vss vss nmos_slvt l=20n nfin=16
Nup4 outn vofs4 d4 vss nmos_slvt l=20n nfin=16
Ndown4 outp inv4 d4 vss nmos_slvt l=20n nfin=16
Ninvp4 inv4 vofs4 vdd vdd pmos_slvt l=20n nfin=1
Ninvn4 inv4 vofs4 vss vss nmos_slvt l=20n nfin=1
Nunit5 d5 ibias vss vss nmos_slvt l=20n nfin=32
Nup5 outn inv5 d5 vss nmos_slvt l=20n nfin=32
Ndown5 outp vofs5 d5 vss nmos_slvt l=20n nfin=32
Ninvp5 inv5 vofs5 vdd vdd pmos_slvt l=20n nfin=1
Ninvn5 inv5 vofs5 vss vss nmos_slvt l=20n nfin=1
Nhalf outp ibias vss vss nmos_slvt l=20n nfin=1
* wire loads
Cwire_outn outn vss {cwire*cscale}
Cwire_outp outp vss {cwire*cscale}
Cwire_inp inp vss {cwire*cscale}
Cwire_sp sp vss {cwire*cscale}
Cwire_inn inn vss {cwire*cscale}
Cwire_sn sn vss {cwire*cscale}
Cwire_tail tail vss {cwire*cscale}
Cwire_g0p g0p vss {cwire*cscale}
Cwire_vga0 vga0 vss {cwire*cscale}
Cwire_g0n g0n vss {cwire*cscale}
Cwire_g1p g1p vss {cwire*cscale}
Cwire_vga1 vga1 vss {cwire*cscale}
Cwire_g1n g1n vss {cwire*cscale}
Cwire_g2p g2p vss {cwire*cscale}
Cwire_vga2 vga2 vss {cwire*cscale}
Cwire_g2n g2n vss {cwire*cscale}
Cwire_g3p g3p vss {cwire*cscale}
Cwire_vga3 vga3 vss {cwire*cscale}
Cwire_g3n g3n vss {cwire*cscale}
Cwire_zero zero vss {cwire*cscale}
Cwire_zerob zerob vss {cwire*cscale}
Cwire_ibias ibias vss {cwire*cscale}
Cwire_d0 d0 vss {cwire*cscale}
Cwire_vofs0 vofs0 vss {cwire*cscale}
Cwire_inv0 inv0 vss {cwire*cscale}
Cwire_d1 d1 vss {cwire*cscale}
Cwire_vofs1 vofs1 vss {cwire*cscale}
Cwire_inv1 inv1 vss {cwire*cscale}
Cwire_d2 d2 vss {cwire*cscale}
Cwire_vofs2 vofs2 vss {cwire*cscale}
Cwire_inv2 inv2 vss {cwire*cscale}
Cwire_d3 d3 vss {cwire*cscale}
Cwire_vofs3 vofs3 vss {cwire*cscale}
Cwire_inv3 inv3 vss {cwire*cscale}
Cwire_d4 d4 vss {cwire*cscale}
Cwire_vofs4 vofs4 vss {cwire*cscale}
Cwire_inv4 inv4 vss {cwire*cscale}
Cwire_d5 d5 vss {cwire*cscale}
Cwire_inv5 inv5 vss {cwire*cscale}
Cwire_vofs5 vofs5 vss {cwire*cscale}
.ends vga

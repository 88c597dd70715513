* pi: netlisted by xschem and scripts/wireload.py from cells/pi.sch before the redraw (make netlists)
* pi: netlisted from cells/pi.sch by xschem, with wire loads added by scripts/wireload.py
.subckt pi ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 ibias outp outn vdd vss
Nbias ibias ibias vss vss nmos_slvt l=20n nfin=4
Npi0p pi0b pi0 vdd vdd pmos_slvt l=20n nfin=1
Npi0n pi0b pi0 vss vss nmos_slvt l=20n nfin=1
Npi1p pi1b pi1 vdd vdd pmos_slvt l=20n nfin=1
Npi1n pi1b pi1 vss vss nmos_slvt l=20n nfin=1
Npi2p pi2b pi2 vdd vdd pmos_slvt l=20n nfin=1
Npi2n pi2b pi2 vss vss nmos_slvt l=20n nfin=1
Npi3p pi3b pi3 vdd vdd pmos_slvt l=20n nfin=1
Npi3n pi3b pi3 vss vss nmos_slvt l=20n nfin=1
Npi4p pi4b pi4 vdd vdd pmos_slvt l=20n nfin=1
Npi4n pi4b pi4 vss vss nmos_slvt l=20n nfin=1
Npi5p pi5b pi5 vdd vdd pmos_slvt l=20n nfin=1
Npi5n pi5b pi5 vss vss nmos_slvt l=20n nfin=1
Nsign1n ip pi5b isp vss nmos_slvt l=20n nfin=12
Nsign1p ip pi5 isp vdd pmos_slvt l=20n nfin=12
Nsign2n in pi5 isp vss nmos_slvt l=20n nfin=12
Nsign2p in pi5b isp vdd pmos_slvt l=20n nfin=12
Nsign3n in pi5b isn vss nmos_slvt l=20n nfin=12
Nsign3p in pi5 isn vdd pmos_slvt l=20n nfin=12
Nsign4n ip pi5 isn vss nmos_slvt l=20n nfin=12
Nsign4p ip pi5b isn vdd pmos_slvt l=20n nfin=12
Nsign5n qp pi5b qsp vss nmos_slvt l=20n nfin=12
Nsign5p qp pi5 qsp vdd pmos_slvt l=20n nfin=12
Nsign6n qn pi5 qsp vss nmos_slvt l=20n nfin=12
Nsign6p qn pi5b qsp vdd pmos_slvt l=20n nfin=12
Nsign7n qn pi5b qsn vss nmos_slvt l=20n nfin=12
Nsign7p qn pi5 qsn vdd pmos_slvt l=20n nfin=12
Nsign8n qp pi5 qsn vss nmos_slvt l=20n nfin=12
Nsign8p qp pi5b qsn vdd pmos_slvt l=20n nfin=12
Nquad1n isp pi4b ap vss nmos_slvt l=20n nfin=12
Nquad1p isp pi4 ap vdd pmos_slvt l=20n nfin=12
Nquad2n qsp pi4 ap vss nmos_slvt l=20n nfin=12
Nquad2p qsp pi4b ap vdd pmos_slvt l=20n nfin=12
Nquad3n isn pi4b an vss nmos_slvt l=20n nfin=12
Nquad3p isn pi4 an vdd pmos_slvt l=20n nfin=12
Nquad4n qsn pi4 an vss nmos_slvt l=20n nfin=12
Nquad4p qsn pi4b an vdd pmos_slvt l=20n nfin=12
Nquad5n qsp pi4b bp vss nmos_slvt l=20n nfin=12
Nquad5p qsp pi4 bp vdd pmos_slvt l=20n nfin=12
Nquad6n isn pi4 bp vss nmos_slvt l=20n nfin=12
Nquad6p isn pi4b bp vdd pmos_slvt l=20n nfin=12
Nquad7n qsn pi4b bn vss nmos_slvt l=20n nfin=12
Nquad7p qsn pi4 bn vdd pmos_slvt l=20n nfin=12
Nquad8n isp pi4 bn vss nmos_slvt l=20n nfin=12
Nquad8p isp pi4b bn vdd pmos_slvt l=20n nfin=12
Routp vdd outp {300*rscale} m=1
Routn vdd outn {300*rscale} m=1
Napair outn ap tailc vss nmos_slvt l=20n nfin=8
Nanpair outp an tailc vss nmos_slvt l=20n nfin=8
Nunit tailc ibias vss vss nmos_slvt l=20n nfin=16
Nappair0 outn ap taila0 vss nmos_slvt l=20n nfin=8
Nanpair0 outp an taila0 vss nmos_slvt l=20n nfin=8
Nunita0 taila0 gatea0 vss vss nmos_slvt l=20n nfin=16
Nswitcha0p ibias pi0 gatea0 vdd pmos_slvt l=20n nfin=1
Nswitcha0n gatea0 pi0 vss vss nmos_slvt l=20n nfin=1
Nbppair0 outn bp tailb0 vss nmos_slvt l=20n nfin=8
Nbnpair0 outp bn tailb0 vss nmos_slvt l=20n nfin=8
Nunitb0 tailb0 gateb0 vss vss nmos_slvt l=20n nfin=16
Nswitchb0p ibias pi0b gateb0 vdd pmos_slvt l=20n nfin=1
Nswitchb0n gateb0 pi0b vss vss nmos_slvt l=20n nfin=1
Nappair1 outn ap taila1 vss nmos_slvt l=20n nfin=16
Nanpair1 outp an taila1 vss nmos_slvt l=20n nfin=16
Nunita1 taila1 gatea1 vss vss nmos_slvt l=20n nfin=32
Nswitcha1p ibias pi1 gatea1 vdd pmos_slvt l=20n nfin=1
Nswitcha1n gatea1 pi1 vss vss nmos_slvt l=20n nfin=1
Nbppair1 outn bp tailb1 vss nmos_slvt l=20n nfin=16
Nbnpair1 outp bn tailb1 vss nmos_slvt l=20n nfin=16
Nunitb1 tailb1 gateb1 vss vss nmos_slvt l=20n nfin=32
Nswitchb1p ibias pi1b gateb1 vdd pmos_slvt l=20n nfin=1
Nswitchb1n gateb1 pi1b vss vss nmos_slvt l=20n nfin=1
Nappair2 outn ap taila2 vss nmos_slvt l=20n nfin=32
Nanpair2 outp an taila2 vss nmos_slvt l=20n nfin=32
Nunita2 taila2 gatea2 vss vss nmos_slvt l=20n nfin=64
Nswitcha2p ibias pi2 gatea2 vdd pmos_slvt l=20n nfin=1
Nswitcha2n gatea2 pi2 vss vss nmos_slvt l=20n nfin=1
Nbppair2 outn bp tailb2 vss nmos_slvt l=20n nfin=32
Nbnpair2 outp bn tailb2 vss nmos_slvt l=20n nfin=32
Nunitb2 tailb2 gateb2 vss vss nmos_slvt l=20n nfin=64
Nswitchb2p ibias pi2b gateb2 vdd pmos_slvt l=20n nfin=1
Nswitchb2n gateb2 pi2b vss vss nmos_slvt l=20n nfin=1
Nappair3 outn ap taila3 vss nmos_slvt l=20n nfin=64
Nanpair3 outp an taila3 vss nmos_slvt l=20n nfin=64
Nunita3 taila3 gatea3 vss vss nmos_slvt l=20n nfin=128
Nswitcha3p ibias pi3 gatea3 vdd pmos_slvt l=20n nfin=1
Nswitcha3n gatea3 pi3 vss vss nmos_slvt l=20n nfin=1
Nbppair3 outn bp tailb3 vss nmos_slvt l=20n nfin=64
Nbnpair3 outp bn tailb3 vss nmos_slvt l=20n nfin=64
Nunitb3 tailb3 gateb3 vss vss nmos_slvt l=20n nfin=128
Nswitchb3p ibias pi3b gateb3 vdd pmos_slvt l=20n nfin=1
Nswitchb3n gateb3 pi3b vss vss nmos_slvt l=20n nfin=1
* wire loads
Cwire_ibias ibias vss {cwire*cscale}
Cwire_pi0b pi0b vss {cwire*cscale}
Cwire_pi0 pi0 vss {cwire*cscale}
Cwire_pi1b pi1b vss {cwire*cscale}
Cwire_pi1 pi1 vss {cwire*cscale}
Cwire_pi2b pi2b vss {cwire*cscale}
Cwire_pi2 pi2 vss {cwire*cscale}
Cwire_pi3b pi3b vss {cwire*cscale}
Cwire_pi3 pi3 vss {cwire*cscale}
Cwire_pi4b pi4b vss {cwire*cscale}
Cwire_pi4 pi4 vss {cwire*cscale}
Cwire_pi5b pi5b vss {cwire*cscale}
Cwire_pi5 pi5 vss {cwire*cscale}
Cwire_ip ip vss {cwire*cscale}
Cwire_isp isp vss {cwire*cscale}
Cwire_in in vss {cwire*cscale}
Cwire_isn isn vss {cwire*cscale}
Cwire_qp qp vss {cwire*cscale}
Cwire_qsp qsp vss {cwire*cscale}
Cwire_qn qn vss {cwire*cscale}
Cwire_qsn qsn vss {cwire*cscale}
Cwire_ap ap vss {cwire*cscale}
Cwire_an an vss {cwire*cscale}
Cwire_bp bp vss {cwire*cscale}
Cwire_bn bn vss {cwire*cscale}
Cwire_outp outp vss {cwire*cscale}
Cwire_outn outn vss {cwire*cscale}
Cwire_tailc tailc vss {cwire*cscale}
Cwire_taila0 taila0 vss {cwire*cscale}
Cwire_gatea0 gatea0 vss {cwire*cscale}
Cwire_tailb0 tailb0 vss {cwire*cscale}
Cwire_gateb0 gateb0 vss {cwire*cscale}
Cwire_taila1 taila1 vss {cwire*cscale}
Cwire_gatea1 gatea1 vss {cwire*cscale}
Cwire_tailb1 tailb1 vss {cwire*cscale}
Cwire_gateb1 gateb1 vss {cwire*cscale}
Cwire_taila2 taila2 vss {cwire*cscale}
Cwire_gatea2 gatea2 vss {cwire*cscale}
Cwire_tailb2 tailb2 vss {cwire*cscale}
Cwire_gateb2 gateb2 vss {cwire*cscale}
Cwire_taila3 taila3 vss {cwire*cscale}
Cwire_gatea3 gatea3 vss {cwire*cscale}
Cwire_tailb3 tailb3 vss {cwire*cscale}
Cwire_gateb3 gateb3 vss {cwire*cscale}
.ends pi

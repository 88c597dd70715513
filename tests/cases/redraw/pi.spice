* pi: netlisted by xschem and scripts/wireload.py from cells/pi.sch after the lean retimed interpolator was drawn, with Ropen opening its window later (make netlists)
* pi: netlisted from cells/pi.sch by xschem, with wire loads added by scripts/wireload.py
.subckt pi ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 ibias outp outn vdd vss
Routn vdd outn {300*rscale} m=1
Routp vdd outp {300*rscale} m=1
Nbias ibias ibias vss vss nmos_slvt l=20n nfin=4
Nextraip outn ap itailextra vss nmos_slvt l=20n nfin=6
Nextrain outp an itailextra vss nmos_slvt l=20n nfin=6
Nextraqp outn bp qtailextra vss nmos_slvt l=20n nfin=6
Nextraqn outp bn qtailextra vss nmos_slvt l=20n nfin=6
Nextrasi itailextra quadb tailextra vss nmos_slvt l=20n nfin=8
Nextrasq qtailextra quad tailextra vss nmos_slvt l=20n nfin=8
Nextratail tailextra ibias vss vss nmos_slvt l=20n nfin=16
Nbit0ip outn ap itail0 vss nmos_slvt l=20n nfin=6
Nbit0in outp an itail0 vss nmos_slvt l=20n nfin=6
Nbit0qp outn bp qtail0 vss nmos_slvt l=20n nfin=6
Nbit0qn outp bn qtail0 vss nmos_slvt l=20n nfin=6
Nbit0si itail0 oni0 tail0 vss nmos_slvt l=20n nfin=8
Nbit0sq qtail0 onq0 tail0 vss nmos_slvt l=20n nfin=8
Nbit0tail tail0 ibias vss vss nmos_slvt l=20n nfin=16
Nbit1ip outn ap itail1 vss nmos_slvt l=20n nfin=12
Nbit1in outp an itail1 vss nmos_slvt l=20n nfin=12
Nbit1qp outn bp qtail1 vss nmos_slvt l=20n nfin=12
Nbit1qn outp bn qtail1 vss nmos_slvt l=20n nfin=12
Nbit1si itail1 oni1 tail1 vss nmos_slvt l=20n nfin=16
Nbit1sq qtail1 onq1 tail1 vss nmos_slvt l=20n nfin=16
Nbit1tail tail1 ibias vss vss nmos_slvt l=20n nfin=32
Nbit2ip outn ap itail2 vss nmos_slvt l=20n nfin=24
Nbit2in outp an itail2 vss nmos_slvt l=20n nfin=24
Nbit2qp outn bp qtail2 vss nmos_slvt l=20n nfin=24
Nbit2qn outp bn qtail2 vss nmos_slvt l=20n nfin=24
Nbit2si itail2 oni2 tail2 vss nmos_slvt l=20n nfin=32
Nbit2sq qtail2 onq2 tail2 vss nmos_slvt l=20n nfin=32
Nbit2tail tail2 ibias vss vss nmos_slvt l=20n nfin=64
Nbit3ip outn ap itail3 vss nmos_slvt l=20n nfin=48
Nbit3in outp an itail3 vss nmos_slvt l=20n nfin=48
Nbit3qp outn bp qtail3 vss nmos_slvt l=20n nfin=48
Nbit3qn outp bn qtail3 vss nmos_slvt l=20n nfin=48
Nbit3si itail3 oni3 tail3 vss nmos_slvt l=20n nfin=64
Nbit3sq qtail3 onq3 tail3 vss nmos_slvt l=20n nfin=64
Nbit3tail tail3 ibias vss vss nmos_slvt l=20n nfin=128
Nsign1n ip negib ap vss nmos_slvt l=20n nfin=4
Nsign1p ip negi ap vdd pmos_slvt l=20n nfin=4
Nsign2n in negi ap vss nmos_slvt l=20n nfin=4
Nsign2p in negib ap vdd pmos_slvt l=20n nfin=4
Nsign3n in negib an vss nmos_slvt l=20n nfin=4
Nsign3p in negi an vdd pmos_slvt l=20n nfin=4
Nsign4n ip negi an vss nmos_slvt l=20n nfin=4
Nsign4p ip negib an vdd pmos_slvt l=20n nfin=4
Nsign5n qp negqb bp vss nmos_slvt l=20n nfin=4
Nsign5p qp negq bp vdd pmos_slvt l=20n nfin=4
Nsign6n qn negq bp vss nmos_slvt l=20n nfin=4
Nsign6p qn negqb bp vdd pmos_slvt l=20n nfin=4
Nsign7n qn negqb bn vss nmos_slvt l=20n nfin=4
Nsign7p qn negq bn vdd pmos_slvt l=20n nfin=4
Nsign8n qp negq bn vss nmos_slvt l=20n nfin=4
Nsign8p qp negqb bn vdd pmos_slvt l=20n nfin=4
Nquadbp quadb held4 vdd vdd pmos_slvt l=20n nfin=2
Nquadbn quadb held4 vss vss nmos_slvt l=20n nfin=2
Nquadp quad quadb vdd vdd pmos_slvt l=20n nfin=2
Nquadn quad quadb vss vss nmos_slvt l=20n nfin=2
Nnegqbp negqb held5 vdd vdd pmos_slvt l=20n nfin=2
Nnegqbn negqb held5 vss vss nmos_slvt l=20n nfin=2
Nnegqp negq negqb vdd vdd pmos_slvt l=20n nfin=2
Nnegqn negq negqb vss vss nmos_slvt l=20n nfin=2
Nflipan negq quadb flip vss nmos_slvt l=20n nfin=1
Nflipap negq quad flip vdd pmos_slvt l=20n nfin=1
Nflipbn negqb quad flip vss nmos_slvt l=20n nfin=1
Nflipbp negqb quadb flip vdd pmos_slvt l=20n nfin=1
Nnegibp negib flip vdd vdd pmos_slvt l=20n nfin=2
Nnegibn negib flip vss vss nmos_slvt l=20n nfin=2
Nnegip negi negib vdd vdd pmos_slvt l=20n nfin=2
Nnegin negi negib vss vss nmos_slvt l=20n nfin=2
Nheldb0p heldb0 held0 vdd vdd pmos_slvt l=20n nfin=1
Nheldb0n heldb0 held0 vss vss nmos_slvt l=20n nfin=1
Nfolda0n held0 quadb fold0 vss nmos_slvt l=20n nfin=1
Nfolda0p held0 quad fold0 vdd pmos_slvt l=20n nfin=1
Nfoldb0n heldb0 quad fold0 vss nmos_slvt l=20n nfin=1
Nfoldb0p heldb0 quadb fold0 vdd pmos_slvt l=20n nfin=1
Noni0p oni0 fold0 vdd vdd pmos_slvt l=20n nfin=1
Noni0n oni0 fold0 vss vss nmos_slvt l=20n nfin=1
Nonq0p onq0 oni0 vdd vdd pmos_slvt l=20n nfin=1
Nonq0n onq0 oni0 vss vss nmos_slvt l=20n nfin=1
Nheldb1p heldb1 held1 vdd vdd pmos_slvt l=20n nfin=1
Nheldb1n heldb1 held1 vss vss nmos_slvt l=20n nfin=1
Nfolda1n held1 quadb fold1 vss nmos_slvt l=20n nfin=1
Nfolda1p held1 quad fold1 vdd pmos_slvt l=20n nfin=1
Nfoldb1n heldb1 quad fold1 vss nmos_slvt l=20n nfin=1
Nfoldb1p heldb1 quadb fold1 vdd pmos_slvt l=20n nfin=1
Noni1p oni1 fold1 vdd vdd pmos_slvt l=20n nfin=1
Noni1n oni1 fold1 vss vss nmos_slvt l=20n nfin=1
Nonq1p onq1 oni1 vdd vdd pmos_slvt l=20n nfin=2
Nonq1n onq1 oni1 vss vss nmos_slvt l=20n nfin=2
Nheldb2p heldb2 held2 vdd vdd pmos_slvt l=20n nfin=1
Nheldb2n heldb2 held2 vss vss nmos_slvt l=20n nfin=1
Nfolda2n held2 quadb fold2 vss nmos_slvt l=20n nfin=1
Nfolda2p held2 quad fold2 vdd pmos_slvt l=20n nfin=1
Nfoldb2n heldb2 quad fold2 vss nmos_slvt l=20n nfin=1
Nfoldb2p heldb2 quadb fold2 vdd pmos_slvt l=20n nfin=1
Noni2p oni2 fold2 vdd vdd pmos_slvt l=20n nfin=2
Noni2n oni2 fold2 vss vss nmos_slvt l=20n nfin=2
Nonq2p onq2 oni2 vdd vdd pmos_slvt l=20n nfin=4
Nonq2n onq2 oni2 vss vss nmos_slvt l=20n nfin=4
Nheldb3p heldb3 held3 vdd vdd pmos_slvt l=20n nfin=1
Nheldb3n heldb3 held3 vss vss nmos_slvt l=20n nfin=1
Nfolda3n held3 quadb fold3 vss nmos_slvt l=20n nfin=1
Nfolda3p held3 quad fold3 vdd pmos_slvt l=20n nfin=1
Nfoldb3n heldb3 quad fold3 vss nmos_slvt l=20n nfin=1
Nfoldb3p heldb3 quadb fold3 vdd pmos_slvt l=20n nfin=1
Noni3p oni3 fold3 vdd vdd pmos_slvt l=20n nfin=4
Noni3n oni3 fold3 vss vss nmos_slvt l=20n nfin=4
Nonq3p onq3 oni3 vdd vdd pmos_slvt l=20n nfin=8
Nonq3n onq3 oni3 vss vss nmos_slvt l=20n nfin=8
Ropen tap_out tap_late {5k*rscale} m=1
Ctap outp tap_sense {5f*cscale} m=1
Rtap tap_out tap_sense {50k*rscale} m=1
Ntapp tap_out tap_sense vdd vdd pmos_lvt l=20n nfin=3
Ntapn tap_out tap_sense vss vss nmos_lvt l=20n nfin=2
Ndelay1p delay1 tap_out vdd vdd pmos_slvt l=20n nfin=1
Ndelay1n delay1 tap_out vss vss nmos_slvt l=20n nfin=2
Ndelay2p delay2 delay1 vdd vdd pmos_slvt l=20n nfin=1
Ndelay2n delay2 delay1 vss vss nmos_slvt l=20n nfin=1
Ndelay3p delay3 delay2 vdd vdd pmos_slvt l=20n nfin=1
Ndelay3n delay3 delay2 vss vss nmos_slvt l=20n nfin=1
Ncapturepa capture_mid tap_late vdd vdd pmos_slvt l=20n nfin=4
Ncapturepb capture delay3 capture_mid vdd pmos_slvt l=20n nfin=4
Ncapturena capture tap_late vss vss nmos_sram l=20n nfin=2
Ncapturenb capture delay3 vss vss nmos_slvt l=20n nfin=2
Ncapturebp captureb capture vdd vdd pmos_slvt l=20n nfin=2
Ncapturebn captureb capture vss vss nmos_slvt l=20n nfin=2
Nhold0n pi0 capture held0 vss nmos_slvt l=20n nfin=1
Nhold0p pi0 captureb held0 vdd pmos_slvt l=20n nfin=1
Nhold1n pi1 capture held1 vss nmos_slvt l=20n nfin=1
Nhold1p pi1 captureb held1 vdd pmos_slvt l=20n nfin=1
Nhold2n pi2 capture held2 vss nmos_slvt l=20n nfin=1
Nhold2p pi2 captureb held2 vdd pmos_slvt l=20n nfin=1
Nhold3n pi3 capture held3 vss nmos_slvt l=20n nfin=1
Nhold3p pi3 captureb held3 vdd pmos_slvt l=20n nfin=1
Nhold4n pi4 capture held4 vss nmos_slvt l=20n nfin=1
Nhold4p pi4 captureb held4 vdd pmos_slvt l=20n nfin=1
Nhold5n pi5 capture held5 vss nmos_slvt l=20n nfin=1
Nhold5p pi5 captureb held5 vdd pmos_slvt l=20n nfin=1
* wire loads
Cwire_outn outn vss {cwire*cscale}
Cwire_outp outp vss {cwire*cscale}
Cwire_ibias ibias vss {cwire*cscale}
Cwire_ap ap vss {cwire*cscale}
Cwire_itailextra itailextra vss {cwire*cscale}
Cwire_an an vss {cwire*cscale}
Cwire_bp bp vss {cwire*cscale}
Cwire_qtailextra qtailextra vss {cwire*cscale}
Cwire_bn bn vss {cwire*cscale}
Cwire_quadb quadb vss {cwire*cscale}
Cwire_tailextra tailextra vss {cwire*cscale}
Cwire_quad quad vss {cwire*cscale}
Cwire_itail0 itail0 vss {cwire*cscale}
Cwire_qtail0 qtail0 vss {cwire*cscale}
Cwire_oni0 oni0 vss {cwire*cscale}
Cwire_tail0 tail0 vss {cwire*cscale}
Cwire_onq0 onq0 vss {cwire*cscale}
Cwire_itail1 itail1 vss {cwire*cscale}
Cwire_qtail1 qtail1 vss {cwire*cscale}
Cwire_oni1 oni1 vss {cwire*cscale}
Cwire_tail1 tail1 vss {cwire*cscale}
Cwire_onq1 onq1 vss {cwire*cscale}
Cwire_itail2 itail2 vss {cwire*cscale}
Cwire_qtail2 qtail2 vss {cwire*cscale}
Cwire_oni2 oni2 vss {cwire*cscale}
Cwire_tail2 tail2 vss {cwire*cscale}
Cwire_onq2 onq2 vss {cwire*cscale}
Cwire_itail3 itail3 vss {cwire*cscale}
Cwire_qtail3 qtail3 vss {cwire*cscale}
Cwire_oni3 oni3 vss {cwire*cscale}
Cwire_tail3 tail3 vss {cwire*cscale}
Cwire_onq3 onq3 vss {cwire*cscale}
Cwire_ip ip vss {cwire*cscale}
Cwire_negib negib vss {cwire*cscale}
Cwire_negi negi vss {cwire*cscale}
Cwire_in in vss {cwire*cscale}
Cwire_qp qp vss {cwire*cscale}
Cwire_negqb negqb vss {cwire*cscale}
Cwire_negq negq vss {cwire*cscale}
Cwire_qn qn vss {cwire*cscale}
Cwire_held4 held4 vss {cwire*cscale}
Cwire_held5 held5 vss {cwire*cscale}
Cwire_flip flip vss {cwire*cscale}
Cwire_heldb0 heldb0 vss {cwire*cscale}
Cwire_held0 held0 vss {cwire*cscale}
Cwire_fold0 fold0 vss {cwire*cscale}
Cwire_heldb1 heldb1 vss {cwire*cscale}
Cwire_held1 held1 vss {cwire*cscale}
Cwire_fold1 fold1 vss {cwire*cscale}
Cwire_heldb2 heldb2 vss {cwire*cscale}
Cwire_held2 held2 vss {cwire*cscale}
Cwire_fold2 fold2 vss {cwire*cscale}
Cwire_heldb3 heldb3 vss {cwire*cscale}
Cwire_held3 held3 vss {cwire*cscale}
Cwire_fold3 fold3 vss {cwire*cscale}
Cwire_tap_out tap_out vss {cwire*cscale}
Cwire_tap_late tap_late vss {cwire*cscale}
Cwire_tap_sense tap_sense vss {cwire*cscale}
Cwire_delay1 delay1 vss {cwire*cscale}
Cwire_delay2 delay2 vss {cwire*cscale}
Cwire_delay3 delay3 vss {cwire*cscale}
Cwire_capture_mid capture_mid vss {cwire*cscale}
Cwire_capture capture vss {cwire*cscale}
Cwire_captureb captureb vss {cwire*cscale}
Cwire_pi0 pi0 vss {cwire*cscale}
Cwire_pi1 pi1 vss {cwire*cscale}
Cwire_pi2 pi2 vss {cwire*cscale}
Cwire_pi3 pi3 vss {cwire*cscale}
Cwire_pi4 pi4 vss {cwire*cscale}
Cwire_pi5 pi5 vss {cwire*cscale}
.ends pi

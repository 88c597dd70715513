* pi: netlisted by xschem and scripts/wireload.py from cells/pi.sch after the retimed interpolator was drawn (make netlists)
* pi: netlisted from cells/pi.sch by xschem, with wire loads added by scripts/wireload.py
.subckt pi ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 ibias outp outn vdd vss
Routn vdd outn {300*rscale} m=1
Routp vdd outp {300*rscale} m=1
Nip[15] outn isp itail[15] vss nmos_slvt l=20n nfin=6
Nip[14] outn isp itail[14] vss nmos_slvt l=20n nfin=6
Nip[13] outn isp itail[13] vss nmos_slvt l=20n nfin=6
Nip[12] outn isp itail[12] vss nmos_slvt l=20n nfin=6
Nip[11] outn isp itail[11] vss nmos_slvt l=20n nfin=6
Nip[10] outn isp itail[10] vss nmos_slvt l=20n nfin=6
Nip[9] outn isp itail[9] vss nmos_slvt l=20n nfin=6
Nip[8] outn isp itail[8] vss nmos_slvt l=20n nfin=6
Nip[7] outn isp itail[7] vss nmos_slvt l=20n nfin=6
Nip[6] outn isp itail[6] vss nmos_slvt l=20n nfin=6
Nip[5] outn isp itail[5] vss nmos_slvt l=20n nfin=6
Nip[4] outn isp itail[4] vss nmos_slvt l=20n nfin=6
Nip[3] outn isp itail[3] vss nmos_slvt l=20n nfin=6
Nip[2] outn isp itail[2] vss nmos_slvt l=20n nfin=6
Nip[1] outn isp itail[1] vss nmos_slvt l=20n nfin=6
Nip[0] outn isp itail[0] vss nmos_slvt l=20n nfin=6
Nin[15] outp isn itail[15] vss nmos_slvt l=20n nfin=6
Nin[14] outp isn itail[14] vss nmos_slvt l=20n nfin=6
Nin[13] outp isn itail[13] vss nmos_slvt l=20n nfin=6
Nin[12] outp isn itail[12] vss nmos_slvt l=20n nfin=6
Nin[11] outp isn itail[11] vss nmos_slvt l=20n nfin=6
Nin[10] outp isn itail[10] vss nmos_slvt l=20n nfin=6
Nin[9] outp isn itail[9] vss nmos_slvt l=20n nfin=6
Nin[8] outp isn itail[8] vss nmos_slvt l=20n nfin=6
Nin[7] outp isn itail[7] vss nmos_slvt l=20n nfin=6
Nin[6] outp isn itail[6] vss nmos_slvt l=20n nfin=6
Nin[5] outp isn itail[5] vss nmos_slvt l=20n nfin=6
Nin[4] outp isn itail[4] vss nmos_slvt l=20n nfin=6
Nin[3] outp isn itail[3] vss nmos_slvt l=20n nfin=6
Nin[2] outp isn itail[2] vss nmos_slvt l=20n nfin=6
Nin[1] outp isn itail[1] vss nmos_slvt l=20n nfin=6
Nin[0] outp isn itail[0] vss nmos_slvt l=20n nfin=6
Nqp[15] outn qsp qtail[15] vss nmos_slvt l=20n nfin=6
Nqp[14] outn qsp qtail[14] vss nmos_slvt l=20n nfin=6
Nqp[13] outn qsp qtail[13] vss nmos_slvt l=20n nfin=6
Nqp[12] outn qsp qtail[12] vss nmos_slvt l=20n nfin=6
Nqp[11] outn qsp qtail[11] vss nmos_slvt l=20n nfin=6
Nqp[10] outn qsp qtail[10] vss nmos_slvt l=20n nfin=6
Nqp[9] outn qsp qtail[9] vss nmos_slvt l=20n nfin=6
Nqp[8] outn qsp qtail[8] vss nmos_slvt l=20n nfin=6
Nqp[7] outn qsp qtail[7] vss nmos_slvt l=20n nfin=6
Nqp[6] outn qsp qtail[6] vss nmos_slvt l=20n nfin=6
Nqp[5] outn qsp qtail[5] vss nmos_slvt l=20n nfin=6
Nqp[4] outn qsp qtail[4] vss nmos_slvt l=20n nfin=6
Nqp[3] outn qsp qtail[3] vss nmos_slvt l=20n nfin=6
Nqp[2] outn qsp qtail[2] vss nmos_slvt l=20n nfin=6
Nqp[1] outn qsp qtail[1] vss nmos_slvt l=20n nfin=6
Nqp[0] outn qsp qtail[0] vss nmos_slvt l=20n nfin=6
Nqn[15] outp qsn qtail[15] vss nmos_slvt l=20n nfin=6
Nqn[14] outp qsn qtail[14] vss nmos_slvt l=20n nfin=6
Nqn[13] outp qsn qtail[13] vss nmos_slvt l=20n nfin=6
Nqn[12] outp qsn qtail[12] vss nmos_slvt l=20n nfin=6
Nqn[11] outp qsn qtail[11] vss nmos_slvt l=20n nfin=6
Nqn[10] outp qsn qtail[10] vss nmos_slvt l=20n nfin=6
Nqn[9] outp qsn qtail[9] vss nmos_slvt l=20n nfin=6
Nqn[8] outp qsn qtail[8] vss nmos_slvt l=20n nfin=6
Nqn[7] outp qsn qtail[7] vss nmos_slvt l=20n nfin=6
Nqn[6] outp qsn qtail[6] vss nmos_slvt l=20n nfin=6
Nqn[5] outp qsn qtail[5] vss nmos_slvt l=20n nfin=6
Nqn[4] outp qsn qtail[4] vss nmos_slvt l=20n nfin=6
Nqn[3] outp qsn qtail[3] vss nmos_slvt l=20n nfin=6
Nqn[2] outp qsn qtail[2] vss nmos_slvt l=20n nfin=6
Nqn[1] outp qsn qtail[1] vss nmos_slvt l=20n nfin=6
Nqn[0] outp qsn qtail[0] vss nmos_slvt l=20n nfin=6
Nsteeri[15] itail[15] heldb[15] tail[15] vss nmos_slvt l=20n nfin=8
Nsteeri[14] itail[14] heldb[14] tail[14] vss nmos_slvt l=20n nfin=8
Nsteeri[13] itail[13] heldb[13] tail[13] vss nmos_slvt l=20n nfin=8
Nsteeri[12] itail[12] heldb[12] tail[12] vss nmos_slvt l=20n nfin=8
Nsteeri[11] itail[11] heldb[11] tail[11] vss nmos_slvt l=20n nfin=8
Nsteeri[10] itail[10] heldb[10] tail[10] vss nmos_slvt l=20n nfin=8
Nsteeri[9] itail[9] heldb[9] tail[9] vss nmos_slvt l=20n nfin=8
Nsteeri[8] itail[8] heldb[8] tail[8] vss nmos_slvt l=20n nfin=8
Nsteeri[7] itail[7] heldb[7] tail[7] vss nmos_slvt l=20n nfin=8
Nsteeri[6] itail[6] heldb[6] tail[6] vss nmos_slvt l=20n nfin=8
Nsteeri[5] itail[5] heldb[5] tail[5] vss nmos_slvt l=20n nfin=8
Nsteeri[4] itail[4] heldb[4] tail[4] vss nmos_slvt l=20n nfin=8
Nsteeri[3] itail[3] heldb[3] tail[3] vss nmos_slvt l=20n nfin=8
Nsteeri[2] itail[2] heldb[2] tail[2] vss nmos_slvt l=20n nfin=8
Nsteeri[1] itail[1] heldb[1] tail[1] vss nmos_slvt l=20n nfin=8
Nsteeri[0] itail[0] heldb[0] tail[0] vss nmos_slvt l=20n nfin=8
Nsteerq[15] qtail[15] held[15] tail[15] vss nmos_slvt l=20n nfin=8
Nsteerq[14] qtail[14] held[14] tail[14] vss nmos_slvt l=20n nfin=8
Nsteerq[13] qtail[13] held[13] tail[13] vss nmos_slvt l=20n nfin=8
Nsteerq[12] qtail[12] held[12] tail[12] vss nmos_slvt l=20n nfin=8
Nsteerq[11] qtail[11] held[11] tail[11] vss nmos_slvt l=20n nfin=8
Nsteerq[10] qtail[10] held[10] tail[10] vss nmos_slvt l=20n nfin=8
Nsteerq[9] qtail[9] held[9] tail[9] vss nmos_slvt l=20n nfin=8
Nsteerq[8] qtail[8] held[8] tail[8] vss nmos_slvt l=20n nfin=8
Nsteerq[7] qtail[7] held[7] tail[7] vss nmos_slvt l=20n nfin=8
Nsteerq[6] qtail[6] held[6] tail[6] vss nmos_slvt l=20n nfin=8
Nsteerq[5] qtail[5] held[5] tail[5] vss nmos_slvt l=20n nfin=8
Nsteerq[4] qtail[4] held[4] tail[4] vss nmos_slvt l=20n nfin=8
Nsteerq[3] qtail[3] held[3] tail[3] vss nmos_slvt l=20n nfin=8
Nsteerq[2] qtail[2] held[2] tail[2] vss nmos_slvt l=20n nfin=8
Nsteerq[1] qtail[1] held[1] tail[1] vss nmos_slvt l=20n nfin=8
Nsteerq[0] qtail[0] held[0] tail[0] vss nmos_slvt l=20n nfin=8
Nunit[15] tail[15] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[14] tail[14] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[13] tail[13] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[12] tail[12] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[11] tail[11] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[10] tail[10] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[9] tail[9] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[8] tail[8] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[7] tail[7] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[6] tail[6] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[5] tail[5] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[4] tail[4] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[3] tail[3] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[2] tail[2] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[1] tail[1] ibias vss vss nmos_slvt l=20n nfin=16
Nunit[0] tail[0] ibias vss vss nmos_slvt l=20n nfin=16
Nbias ibias ibias vss vss nmos_slvt l=20n nfin=4
Nsign1n ip negib isp vss nmos_slvt l=20n nfin=4
Nsign1p ip negi isp vdd pmos_slvt l=20n nfin=4
Nsign2n in negi isp vss nmos_slvt l=20n nfin=4
Nsign2p in negib isp vdd pmos_slvt l=20n nfin=4
Nsign3n in negib isn vss nmos_slvt l=20n nfin=4
Nsign3p in negi isn vdd pmos_slvt l=20n nfin=4
Nsign4n ip negi isn vss nmos_slvt l=20n nfin=4
Nsign4p ip negib isn vdd pmos_slvt l=20n nfin=4
Nsign5n qp negqb qsp vss nmos_slvt l=20n nfin=4
Nsign5p qp negq qsp vdd pmos_slvt l=20n nfin=4
Nsign6n qn negq qsp vss nmos_slvt l=20n nfin=4
Nsign6p qn negqb qsp vdd pmos_slvt l=20n nfin=4
Nsign7n qn negqb qsn vss nmos_slvt l=20n nfin=4
Nsign7p qn negq qsn vdd pmos_slvt l=20n nfin=4
Nsign8n qp negq qsn vss nmos_slvt l=20n nfin=4
Nsign8p qp negqb qsn vdd pmos_slvt l=20n nfin=4
Npi0p pi0b code0_held vdd vdd pmos_slvt l=20n nfin=1
Npi0n pi0b code0_held vss vss nmos_slvt l=20n nfin=1
Npi1p pi1b code1_held vdd vdd pmos_slvt l=20n nfin=1
Npi1n pi1b code1_held vss vss nmos_slvt l=20n nfin=1
Npi2p pi2b code2_held vdd vdd pmos_slvt l=20n nfin=1
Npi2n pi2b code2_held vss vss nmos_slvt l=20n nfin=1
Npi3p pi3b code3_held vdd vdd pmos_slvt l=20n nfin=1
Npi3n pi3b code3_held vss vss nmos_slvt l=20n nfin=1
Npi4p pi4b code4_held vdd vdd pmos_slvt l=20n nfin=2
Npi4n pi4b code4_held vss vss nmos_slvt l=20n nfin=2
Npi5p pi5b code5_held vdd vdd pmos_slvt l=20n nfin=1
Npi5n pi5b code5_held vss vss nmos_slvt l=20n nfin=1
Nfold1zn pi1b pi4b fold1b vss nmos_slvt l=20n nfin=2
Nfold1zp pi1b code4 fold1b vdd pmos_slvt l=20n nfin=2
Nfold1on code1 code4 fold1b vss nmos_slvt l=20n nfin=2
Nfold1op code1 pi4b fold1b vdd pmos_slvt l=20n nfin=2
Nfold2zn code2 pi4b fold2 vss nmos_slvt l=20n nfin=2
Nfold2zp code2 code4 fold2 vdd pmos_slvt l=20n nfin=2
Nfold2on pi2b code4 fold2 vss nmos_slvt l=20n nfin=2
Nfold2op pi2b pi4b fold2 vdd pmos_slvt l=20n nfin=2
Nfold3zn pi3b pi4b fold3b vss nmos_slvt l=20n nfin=2
Nfold3zp pi3b code4 fold3b vdd pmos_slvt l=20n nfin=2
Nfold3on code3 code4 fold3b vss nmos_slvt l=20n nfin=2
Nfold3op code3 pi4b fold3b vdd pmos_slvt l=20n nfin=2
Nsigni1n code5 pi4b sign_i vss nmos_slvt l=20n nfin=1
Nsigni1p code5 code4 sign_i vdd pmos_slvt l=20n nfin=1
Nsigni2n pi5b code4 sign_i vss nmos_slvt l=20n nfin=1
Nsigni2p pi5b pi4b sign_i vdd pmos_slvt l=20n nfin=1
Nfirstnorpa first_nor code0 vdd vdd pmos_slvt l=20n nfin=1
Nfirstnorpb first_b[0] code4 first_nor vdd pmos_slvt l=20n nfin=1
Nfirstnorna first_b[0] code0 vss vss nmos_slvt l=20n nfin=1
Nfirstnornb first_b[0] code4 vss vss nmos_slvt l=20n nfin=1
Nfirstnandpa first_b[1] code4 vdd vdd pmos_slvt l=20n nfin=1
Nfirstnandpb first_b[1] pi0b vdd vdd pmos_slvt l=20n nfin=1
Nfirstnandna first_b[1] code4 first_nand vss nmos_slvt l=20n nfin=1
Nfirstnandnb first_nand pi0b vss vss nmos_slvt l=20n nfin=1
Nsecondnandpa[1] second[1] fold1b vdd vdd pmos_slvt l=20n nfin=1
Nsecondnandpa[0] second[0] fold1b vdd vdd pmos_slvt l=20n nfin=1
Nsecondnandpb[1] second[1] first_b[1] vdd vdd pmos_slvt l=20n nfin=1
Nsecondnandpb[0] second[0] first_b[0] vdd vdd pmos_slvt l=20n nfin=1
Nsecondnandna[1] second[1] fold1b second_nand[1] vss nmos_slvt l=20n nfin=1
Nsecondnandna[0] second[0] fold1b second_nand[0] vss nmos_slvt l=20n nfin=1
Nsecondnandnb[1] second_nand[1] first_b[1] vss vss nmos_slvt l=20n nfin=1
Nsecondnandnb[0] second_nand[0] first_b[0] vss vss nmos_slvt l=20n nfin=1
Nsecondnorpa[1] second_nor[1] fold1b vdd vdd pmos_slvt l=20n nfin=1
Nsecondnorpa[0] second_nor[0] fold1b vdd vdd pmos_slvt l=20n nfin=1
Nsecondnorpb[1] second[3] first_b[1] second_nor[1] vdd pmos_slvt l=20n nfin=1
Nsecondnorpb[0] second[2] first_b[0] second_nor[0] vdd pmos_slvt l=20n nfin=1
Nsecondnorna[1] second[3] fold1b vss vss nmos_slvt l=20n nfin=1
Nsecondnorna[0] second[2] fold1b vss vss nmos_slvt l=20n nfin=1
Nsecondnornb[1] second[3] first_b[1] vss vss nmos_slvt l=20n nfin=1
Nsecondnornb[0] second[2] first_b[0] vss vss nmos_slvt l=20n nfin=1
Nthirdnorpa[3] third_nor[3] fold2 vdd vdd pmos_slvt l=20n nfin=1
Nthirdnorpa[2] third_nor[2] fold2 vdd vdd pmos_slvt l=20n nfin=1
Nthirdnorpa[1] third_nor[1] fold2 vdd vdd pmos_slvt l=20n nfin=1
Nthirdnorpa[0] third_nor[0] fold2 vdd vdd pmos_slvt l=20n nfin=1
Nthirdnorpb[3] third_b[3] second[3] third_nor[3] vdd pmos_slvt l=20n nfin=1
Nthirdnorpb[2] third_b[2] second[2] third_nor[2] vdd pmos_slvt l=20n nfin=1
Nthirdnorpb[1] third_b[1] second[1] third_nor[1] vdd pmos_slvt l=20n nfin=1
Nthirdnorpb[0] third_b[0] second[0] third_nor[0] vdd pmos_slvt l=20n nfin=1
Nthirdnorna[3] third_b[3] fold2 vss vss nmos_slvt l=20n nfin=1
Nthirdnorna[2] third_b[2] fold2 vss vss nmos_slvt l=20n nfin=1
Nthirdnorna[1] third_b[1] fold2 vss vss nmos_slvt l=20n nfin=1
Nthirdnorna[0] third_b[0] fold2 vss vss nmos_slvt l=20n nfin=1
Nthirdnornb[3] third_b[3] second[3] vss vss nmos_slvt l=20n nfin=1
Nthirdnornb[2] third_b[2] second[2] vss vss nmos_slvt l=20n nfin=1
Nthirdnornb[1] third_b[1] second[1] vss vss nmos_slvt l=20n nfin=1
Nthirdnornb[0] third_b[0] second[0] vss vss nmos_slvt l=20n nfin=1
Nthirdnandpa[3] third_b[7] fold2 vdd vdd pmos_slvt l=20n nfin=1
Nthirdnandpa[2] third_b[6] fold2 vdd vdd pmos_slvt l=20n nfin=1
Nthirdnandpa[1] third_b[5] fold2 vdd vdd pmos_slvt l=20n nfin=1
Nthirdnandpa[0] third_b[4] fold2 vdd vdd pmos_slvt l=20n nfin=1
Nthirdnandpb[3] third_b[7] second[3] vdd vdd pmos_slvt l=20n nfin=1
Nthirdnandpb[2] third_b[6] second[2] vdd vdd pmos_slvt l=20n nfin=1
Nthirdnandpb[1] third_b[5] second[1] vdd vdd pmos_slvt l=20n nfin=1
Nthirdnandpb[0] third_b[4] second[0] vdd vdd pmos_slvt l=20n nfin=1
Nthirdnandna[3] third_b[7] fold2 third_nand[3] vss nmos_slvt l=20n nfin=1
Nthirdnandna[2] third_b[6] fold2 third_nand[2] vss nmos_slvt l=20n nfin=1
Nthirdnandna[1] third_b[5] fold2 third_nand[1] vss nmos_slvt l=20n nfin=1
Nthirdnandna[0] third_b[4] fold2 third_nand[0] vss nmos_slvt l=20n nfin=1
Nthirdnandnb[3] third_nand[3] second[3] vss vss nmos_slvt l=20n nfin=1
Nthirdnandnb[2] third_nand[2] second[2] vss vss nmos_slvt l=20n nfin=1
Nthirdnandnb[1] third_nand[1] second[1] vss vss nmos_slvt l=20n nfin=1
Nthirdnandnb[0] third_nand[0] second[0] vss vss nmos_slvt l=20n nfin=1
Nfourthnandpa[7] onq[7] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpa[6] onq[6] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpa[5] onq[5] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpa[4] onq[4] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpa[3] onq[3] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpa[2] onq[2] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpa[1] onq[1] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpa[0] onq[0] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpb[7] onq[7] third_b[7] vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpb[6] onq[6] third_b[6] vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpb[5] onq[5] third_b[5] vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpb[4] onq[4] third_b[4] vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpb[3] onq[3] third_b[3] vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpb[2] onq[2] third_b[2] vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpb[1] onq[1] third_b[1] vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandpb[0] onq[0] third_b[0] vdd vdd pmos_slvt l=20n nfin=1
Nfourthnandna[7] onq[7] fold3b fourth_nand[7] vss nmos_slvt l=20n nfin=1
Nfourthnandna[6] onq[6] fold3b fourth_nand[6] vss nmos_slvt l=20n nfin=1
Nfourthnandna[5] onq[5] fold3b fourth_nand[5] vss nmos_slvt l=20n nfin=1
Nfourthnandna[4] onq[4] fold3b fourth_nand[4] vss nmos_slvt l=20n nfin=1
Nfourthnandna[3] onq[3] fold3b fourth_nand[3] vss nmos_slvt l=20n nfin=1
Nfourthnandna[2] onq[2] fold3b fourth_nand[2] vss nmos_slvt l=20n nfin=1
Nfourthnandna[1] onq[1] fold3b fourth_nand[1] vss nmos_slvt l=20n nfin=1
Nfourthnandna[0] onq[0] fold3b fourth_nand[0] vss nmos_slvt l=20n nfin=1
Nfourthnandnb[7] fourth_nand[7] third_b[7] vss vss nmos_slvt l=20n nfin=1
Nfourthnandnb[6] fourth_nand[6] third_b[6] vss vss nmos_slvt l=20n nfin=1
Nfourthnandnb[5] fourth_nand[5] third_b[5] vss vss nmos_slvt l=20n nfin=1
Nfourthnandnb[4] fourth_nand[4] third_b[4] vss vss nmos_slvt l=20n nfin=1
Nfourthnandnb[3] fourth_nand[3] third_b[3] vss vss nmos_slvt l=20n nfin=1
Nfourthnandnb[2] fourth_nand[2] third_b[2] vss vss nmos_slvt l=20n nfin=1
Nfourthnandnb[1] fourth_nand[1] third_b[1] vss vss nmos_slvt l=20n nfin=1
Nfourthnandnb[0] fourth_nand[0] third_b[0] vss vss nmos_slvt l=20n nfin=1
Nfourthnorpa[7] fourth_nor[7] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnorpa[6] fourth_nor[6] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnorpa[5] fourth_nor[5] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnorpa[4] fourth_nor[4] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnorpa[3] fourth_nor[3] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnorpa[2] fourth_nor[2] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnorpa[1] fourth_nor[1] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnorpa[0] fourth_nor[0] fold3b vdd vdd pmos_slvt l=20n nfin=1
Nfourthnorpb[7] onq[15] third_b[7] fourth_nor[7] vdd pmos_slvt l=20n nfin=1
Nfourthnorpb[6] onq[14] third_b[6] fourth_nor[6] vdd pmos_slvt l=20n nfin=1
Nfourthnorpb[5] onq[13] third_b[5] fourth_nor[5] vdd pmos_slvt l=20n nfin=1
Nfourthnorpb[4] onq[12] third_b[4] fourth_nor[4] vdd pmos_slvt l=20n nfin=1
Nfourthnorpb[3] onq[11] third_b[3] fourth_nor[3] vdd pmos_slvt l=20n nfin=1
Nfourthnorpb[2] onq[10] third_b[2] fourth_nor[2] vdd pmos_slvt l=20n nfin=1
Nfourthnorpb[1] onq[9] third_b[1] fourth_nor[1] vdd pmos_slvt l=20n nfin=1
Nfourthnorpb[0] onq[8] third_b[0] fourth_nor[0] vdd pmos_slvt l=20n nfin=1
Nfourthnorna[7] onq[15] fold3b vss vss nmos_slvt l=20n nfin=1
Nfourthnorna[6] onq[14] fold3b vss vss nmos_slvt l=20n nfin=1
Nfourthnorna[5] onq[13] fold3b vss vss nmos_slvt l=20n nfin=1
Nfourthnorna[4] onq[12] fold3b vss vss nmos_slvt l=20n nfin=1
Nfourthnorna[3] onq[11] fold3b vss vss nmos_slvt l=20n nfin=1
Nfourthnorna[2] onq[10] fold3b vss vss nmos_slvt l=20n nfin=1
Nfourthnorna[1] onq[9] fold3b vss vss nmos_slvt l=20n nfin=1
Nfourthnorna[0] onq[8] fold3b vss vss nmos_slvt l=20n nfin=1
Nfourthnornb[7] onq[15] third_b[7] vss vss nmos_slvt l=20n nfin=1
Nfourthnornb[6] onq[14] third_b[6] vss vss nmos_slvt l=20n nfin=1
Nfourthnornb[5] onq[13] third_b[5] vss vss nmos_slvt l=20n nfin=1
Nfourthnornb[4] onq[12] third_b[4] vss vss nmos_slvt l=20n nfin=1
Nfourthnornb[3] onq[11] third_b[3] vss vss nmos_slvt l=20n nfin=1
Nfourthnornb[2] onq[10] third_b[2] vss vss nmos_slvt l=20n nfin=1
Nfourthnornb[1] onq[9] third_b[1] vss vss nmos_slvt l=20n nfin=1
Nfourthnornb[0] onq[8] third_b[0] vss vss nmos_slvt l=20n nfin=1
Nholdn[15] onq[15] window held[15] vss nmos_slvt l=20n nfin=1
Nholdn[14] onq[14] window held[14] vss nmos_slvt l=20n nfin=1
Nholdn[13] onq[13] window held[13] vss nmos_slvt l=20n nfin=1
Nholdn[12] onq[12] window held[12] vss nmos_slvt l=20n nfin=1
Nholdn[11] onq[11] window held[11] vss nmos_slvt l=20n nfin=1
Nholdn[10] onq[10] window held[10] vss nmos_slvt l=20n nfin=1
Nholdn[9] onq[9] window held[9] vss nmos_slvt l=20n nfin=1
Nholdn[8] onq[8] window held[8] vss nmos_slvt l=20n nfin=1
Nholdn[7] onq[7] window held[7] vss nmos_slvt l=20n nfin=1
Nholdn[6] onq[6] window held[6] vss nmos_slvt l=20n nfin=1
Nholdn[5] onq[5] window held[5] vss nmos_slvt l=20n nfin=1
Nholdn[4] onq[4] window held[4] vss nmos_slvt l=20n nfin=1
Nholdn[3] onq[3] window held[3] vss nmos_slvt l=20n nfin=1
Nholdn[2] onq[2] window held[2] vss nmos_slvt l=20n nfin=1
Nholdn[1] onq[1] window held[1] vss nmos_slvt l=20n nfin=1
Nholdn[0] onq[0] window held[0] vss nmos_slvt l=20n nfin=1
Nholdp[15] onq[15] windowb held[15] vdd pmos_slvt l=20n nfin=1
Nholdp[14] onq[14] windowb held[14] vdd pmos_slvt l=20n nfin=1
Nholdp[13] onq[13] windowb held[13] vdd pmos_slvt l=20n nfin=1
Nholdp[12] onq[12] windowb held[12] vdd pmos_slvt l=20n nfin=1
Nholdp[11] onq[11] windowb held[11] vdd pmos_slvt l=20n nfin=1
Nholdp[10] onq[10] windowb held[10] vdd pmos_slvt l=20n nfin=1
Nholdp[9] onq[9] windowb held[9] vdd pmos_slvt l=20n nfin=1
Nholdp[8] onq[8] windowb held[8] vdd pmos_slvt l=20n nfin=1
Nholdp[7] onq[7] windowb held[7] vdd pmos_slvt l=20n nfin=1
Nholdp[6] onq[6] windowb held[6] vdd pmos_slvt l=20n nfin=1
Nholdp[5] onq[5] windowb held[5] vdd pmos_slvt l=20n nfin=1
Nholdp[4] onq[4] windowb held[4] vdd pmos_slvt l=20n nfin=1
Nholdp[3] onq[3] windowb held[3] vdd pmos_slvt l=20n nfin=1
Nholdp[2] onq[2] windowb held[2] vdd pmos_slvt l=20n nfin=1
Nholdp[1] onq[1] windowb held[1] vdd pmos_slvt l=20n nfin=1
Nholdp[0] onq[0] windowb held[0] vdd pmos_slvt l=20n nfin=1
Nheldinvp[15] heldb[15] held[15] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[14] heldb[14] held[14] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[13] heldb[13] held[13] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[12] heldb[12] held[12] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[11] heldb[11] held[11] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[10] heldb[10] held[10] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[9] heldb[9] held[9] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[8] heldb[8] held[8] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[7] heldb[7] held[7] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[6] heldb[6] held[6] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[5] heldb[5] held[5] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[4] heldb[4] held[4] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[3] heldb[3] held[3] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[2] heldb[2] held[2] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[1] heldb[1] held[1] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvp[0] heldb[0] held[0] vdd vdd pmos_slvt l=20n nfin=2
Nheldinvn[15] heldb[15] held[15] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[14] heldb[14] held[14] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[13] heldb[13] held[13] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[12] heldb[12] held[12] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[11] heldb[11] held[11] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[10] heldb[10] held[10] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[9] heldb[9] held[9] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[8] heldb[8] held[8] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[7] heldb[7] held[7] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[6] heldb[6] held[6] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[5] heldb[5] held[5] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[4] heldb[4] held[4] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[3] heldb[3] held[3] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[2] heldb[2] held[2] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[1] heldb[1] held[1] vss vss nmos_slvt l=20n nfin=2
Nheldinvn[0] heldb[0] held[0] vss vss nmos_slvt l=20n nfin=2
Nholdin sign_i window sign_i_held vss nmos_slvt l=20n nfin=1
Nholdip sign_i windowb sign_i_held vdd pmos_slvt l=20n nfin=1
Nnegibp negib sign_i_held vdd vdd pmos_slvt l=20n nfin=3
Nnegibn negib sign_i_held vss vss nmos_slvt l=20n nfin=3
Nnegip negi negib vdd vdd pmos_slvt l=20n nfin=4
Nnegin negi negib vss vss nmos_slvt l=20n nfin=4
Nholdqn code5 window sign_q_held vss nmos_slvt l=20n nfin=1
Nholdqp code5 windowb sign_q_held vdd pmos_slvt l=20n nfin=1
Nnegqbp negqb sign_q_held vdd vdd pmos_slvt l=20n nfin=3
Nnegqbn negqb sign_q_held vss vss nmos_slvt l=20n nfin=3
Nnegqp negq negqb vdd vdd pmos_slvt l=20n nfin=4
Nnegqn negq negqb vss vss nmos_slvt l=20n nfin=4
Ctap outp tap_sense {5f*cscale} m=1
Rtap tap_out tap_sense {50k*rscale} m=1
Ntapp tap_out tap_sense vdd vdd pmos_lvt l=20n nfin=3
Ntapn tap_out tap_sense vss vss nmos_lvt l=20n nfin=2
Ndelay1p delay1 tap_out vdd vdd pmos_slvt l=20n nfin=1
Ndelay1n delay1 tap_out vss vss nmos_slvt l=20n nfin=1
Ndelay2p delay2 delay1 vdd vdd pmos_slvt l=20n nfin=1
Ndelay2n delay2 delay1 vss vss nmos_slvt l=20n nfin=1
Ndelay3p delay3 delay2 vdd vdd pmos_slvt l=20n nfin=1
Ndelay3n delay3 delay2 vss vss nmos_slvt l=20n nfin=1
Ncapturepa capture_mid tap_out vdd vdd pmos_slvt l=20n nfin=4
Ncapturepb capture delay3 capture_mid vdd pmos_slvt l=20n nfin=4
Ncapturena capture tap_out vss vss nmos_slvt l=20n nfin=2
Ncapturenb capture delay3 vss vss nmos_slvt l=20n nfin=2
Ncapturebp captureb capture vdd vdd pmos_slvt l=20n nfin=2
Ncapturebn captureb capture vss vss nmos_slvt l=20n nfin=2
Cwindow outn window_sense {5f*cscale} m=1
Rwindow window_tap window_sense {50k*rscale} m=1
Nwindowtapp window_tap window_sense vdd vdd pmos_lvt l=20n nfin=3
Nwindowtapn window_tap window_sense vss vss nmos_lvt l=20n nfin=2
Nwindowdelay1p window_delay1 window_tap vdd vdd pmos_slvt l=20n nfin=1
Nwindowdelay1n window_delay1 window_tap vss vss nmos_slvt l=20n nfin=1
Nwindowdelay2p window_delay2 window_delay1 vdd vdd pmos_slvt l=20n nfin=1
Nwindowdelay2n window_delay2 window_delay1 vss vss nmos_slvt l=20n nfin=1
Nwindowdelay3p window_delay3 window_delay2 vdd vdd pmos_slvt l=20n nfin=1
Nwindowdelay3n window_delay3 window_delay2 vss vss nmos_slvt l=20n nfin=1
Nwindowpa window_mid window_tap vdd vdd pmos_slvt l=20n nfin=4
Nwindowpb window window_delay3 window_mid vdd pmos_slvt l=20n nfin=4
Nwindowna window window_tap vss vss nmos_slvt l=20n nfin=2
Nwindownb window window_delay3 vss vss nmos_slvt l=20n nfin=2
Nwindowbp windowb window vdd vdd pmos_slvt l=20n nfin=2
Nwindowbn windowb window vss vss nmos_slvt l=20n nfin=2
Ncodehold0n pi0 capture code0_held vss nmos_slvt l=20n nfin=1
Ncodehold0p pi0 captureb code0_held vdd pmos_slvt l=20n nfin=1
Ncodehold1n pi1 capture code1_held vss nmos_slvt l=20n nfin=1
Ncodehold1p pi1 captureb code1_held vdd pmos_slvt l=20n nfin=1
Ncodehold2n pi2 capture code2_held vss nmos_slvt l=20n nfin=1
Ncodehold2p pi2 captureb code2_held vdd pmos_slvt l=20n nfin=1
Ncodehold3n pi3 capture code3_held vss nmos_slvt l=20n nfin=1
Ncodehold3p pi3 captureb code3_held vdd pmos_slvt l=20n nfin=1
Ncodehold4n pi4 capture code4_held vss nmos_slvt l=20n nfin=1
Ncodehold4p pi4 captureb code4_held vdd pmos_slvt l=20n nfin=1
Ncodehold5n pi5 capture code5_held vss nmos_slvt l=20n nfin=1
Ncodehold5p pi5 captureb code5_held vdd pmos_slvt l=20n nfin=1
Ncode0p code0 pi0b vdd vdd pmos_slvt l=20n nfin=1
Ncode0n code0 pi0b vss vss nmos_slvt l=20n nfin=1
Ncode1p code1 pi1b vdd vdd pmos_slvt l=20n nfin=1
Ncode1n code1 pi1b vss vss nmos_slvt l=20n nfin=1
Ncode2p code2 pi2b vdd vdd pmos_slvt l=20n nfin=1
Ncode2n code2 pi2b vss vss nmos_slvt l=20n nfin=1
Ncode3p code3 pi3b vdd vdd pmos_slvt l=20n nfin=1
Ncode3n code3 pi3b vss vss nmos_slvt l=20n nfin=1
Ncode4p code4 pi4b vdd vdd pmos_slvt l=20n nfin=2
Ncode4n code4 pi4b vss vss nmos_slvt l=20n nfin=2
Ncode5p code5 pi5b vdd vdd pmos_slvt l=20n nfin=1
Ncode5n code5 pi5b vss vss nmos_slvt l=20n nfin=1
* wire loads
Cwire_outn outn vss {cwire*cscale}
Cwire_outp outp vss {cwire*cscale}
Cwire_isp isp vss {cwire*cscale}
Cwire_itail_15_ itail[15] vss {cwire*cscale}
Cwire_itail_14_ itail[14] vss {cwire*cscale}
Cwire_itail_13_ itail[13] vss {cwire*cscale}
Cwire_itail_12_ itail[12] vss {cwire*cscale}
Cwire_itail_11_ itail[11] vss {cwire*cscale}
Cwire_itail_10_ itail[10] vss {cwire*cscale}
Cwire_itail_9_ itail[9] vss {cwire*cscale}
Cwire_itail_8_ itail[8] vss {cwire*cscale}
Cwire_itail_7_ itail[7] vss {cwire*cscale}
Cwire_itail_6_ itail[6] vss {cwire*cscale}
Cwire_itail_5_ itail[5] vss {cwire*cscale}
Cwire_itail_4_ itail[4] vss {cwire*cscale}
Cwire_itail_3_ itail[3] vss {cwire*cscale}
Cwire_itail_2_ itail[2] vss {cwire*cscale}
Cwire_itail_1_ itail[1] vss {cwire*cscale}
Cwire_itail_0_ itail[0] vss {cwire*cscale}
Cwire_isn isn vss {cwire*cscale}
Cwire_qsp qsp vss {cwire*cscale}
Cwire_qtail_15_ qtail[15] vss {cwire*cscale}
Cwire_qtail_14_ qtail[14] vss {cwire*cscale}
Cwire_qtail_13_ qtail[13] vss {cwire*cscale}
Cwire_qtail_12_ qtail[12] vss {cwire*cscale}
Cwire_qtail_11_ qtail[11] vss {cwire*cscale}
Cwire_qtail_10_ qtail[10] vss {cwire*cscale}
Cwire_qtail_9_ qtail[9] vss {cwire*cscale}
Cwire_qtail_8_ qtail[8] vss {cwire*cscale}
Cwire_qtail_7_ qtail[7] vss {cwire*cscale}
Cwire_qtail_6_ qtail[6] vss {cwire*cscale}
Cwire_qtail_5_ qtail[5] vss {cwire*cscale}
Cwire_qtail_4_ qtail[4] vss {cwire*cscale}
Cwire_qtail_3_ qtail[3] vss {cwire*cscale}
Cwire_qtail_2_ qtail[2] vss {cwire*cscale}
Cwire_qtail_1_ qtail[1] vss {cwire*cscale}
Cwire_qtail_0_ qtail[0] vss {cwire*cscale}
Cwire_qsn qsn vss {cwire*cscale}
Cwire_heldb_15_ heldb[15] vss {cwire*cscale}
Cwire_tail_15_ tail[15] vss {cwire*cscale}
Cwire_heldb_14_ heldb[14] vss {cwire*cscale}
Cwire_tail_14_ tail[14] vss {cwire*cscale}
Cwire_heldb_13_ heldb[13] vss {cwire*cscale}
Cwire_tail_13_ tail[13] vss {cwire*cscale}
Cwire_heldb_12_ heldb[12] vss {cwire*cscale}
Cwire_tail_12_ tail[12] vss {cwire*cscale}
Cwire_heldb_11_ heldb[11] vss {cwire*cscale}
Cwire_tail_11_ tail[11] vss {cwire*cscale}
Cwire_heldb_10_ heldb[10] vss {cwire*cscale}
Cwire_tail_10_ tail[10] vss {cwire*cscale}
Cwire_heldb_9_ heldb[9] vss {cwire*cscale}
Cwire_tail_9_ tail[9] vss {cwire*cscale}
Cwire_heldb_8_ heldb[8] vss {cwire*cscale}
Cwire_tail_8_ tail[8] vss {cwire*cscale}
Cwire_heldb_7_ heldb[7] vss {cwire*cscale}
Cwire_tail_7_ tail[7] vss {cwire*cscale}
Cwire_heldb_6_ heldb[6] vss {cwire*cscale}
Cwire_tail_6_ tail[6] vss {cwire*cscale}
Cwire_heldb_5_ heldb[5] vss {cwire*cscale}
Cwire_tail_5_ tail[5] vss {cwire*cscale}
Cwire_heldb_4_ heldb[4] vss {cwire*cscale}
Cwire_tail_4_ tail[4] vss {cwire*cscale}
Cwire_heldb_3_ heldb[3] vss {cwire*cscale}
Cwire_tail_3_ tail[3] vss {cwire*cscale}
Cwire_heldb_2_ heldb[2] vss {cwire*cscale}
Cwire_tail_2_ tail[2] vss {cwire*cscale}
Cwire_heldb_1_ heldb[1] vss {cwire*cscale}
Cwire_tail_1_ tail[1] vss {cwire*cscale}
Cwire_heldb_0_ heldb[0] vss {cwire*cscale}
Cwire_tail_0_ tail[0] vss {cwire*cscale}
Cwire_held_15_ held[15] vss {cwire*cscale}
Cwire_held_14_ held[14] vss {cwire*cscale}
Cwire_held_13_ held[13] vss {cwire*cscale}
Cwire_held_12_ held[12] vss {cwire*cscale}
Cwire_held_11_ held[11] vss {cwire*cscale}
Cwire_held_10_ held[10] vss {cwire*cscale}
Cwire_held_9_ held[9] vss {cwire*cscale}
Cwire_held_8_ held[8] vss {cwire*cscale}
Cwire_held_7_ held[7] vss {cwire*cscale}
Cwire_held_6_ held[6] vss {cwire*cscale}
Cwire_held_5_ held[5] vss {cwire*cscale}
Cwire_held_4_ held[4] vss {cwire*cscale}
Cwire_held_3_ held[3] vss {cwire*cscale}
Cwire_held_2_ held[2] vss {cwire*cscale}
Cwire_held_1_ held[1] vss {cwire*cscale}
Cwire_held_0_ held[0] vss {cwire*cscale}
Cwire_ibias ibias vss {cwire*cscale}
Cwire_ip ip vss {cwire*cscale}
Cwire_negib negib vss {cwire*cscale}
Cwire_negi negi vss {cwire*cscale}
Cwire_in in vss {cwire*cscale}
Cwire_qp qp vss {cwire*cscale}
Cwire_negqb negqb vss {cwire*cscale}
Cwire_negq negq vss {cwire*cscale}
Cwire_qn qn vss {cwire*cscale}
Cwire_pi0b pi0b vss {cwire*cscale}
Cwire_code0_held code0_held vss {cwire*cscale}
Cwire_pi1b pi1b vss {cwire*cscale}
Cwire_code1_held code1_held vss {cwire*cscale}
Cwire_pi2b pi2b vss {cwire*cscale}
Cwire_code2_held code2_held vss {cwire*cscale}
Cwire_pi3b pi3b vss {cwire*cscale}
Cwire_code3_held code3_held vss {cwire*cscale}
Cwire_pi4b pi4b vss {cwire*cscale}
Cwire_code4_held code4_held vss {cwire*cscale}
Cwire_pi5b pi5b vss {cwire*cscale}
Cwire_code5_held code5_held vss {cwire*cscale}
Cwire_fold1b fold1b vss {cwire*cscale}
Cwire_code4 code4 vss {cwire*cscale}
Cwire_code1 code1 vss {cwire*cscale}
Cwire_code2 code2 vss {cwire*cscale}
Cwire_fold2 fold2 vss {cwire*cscale}
Cwire_fold3b fold3b vss {cwire*cscale}
Cwire_code3 code3 vss {cwire*cscale}
Cwire_code5 code5 vss {cwire*cscale}
Cwire_sign_i sign_i vss {cwire*cscale}
Cwire_first_nor first_nor vss {cwire*cscale}
Cwire_code0 code0 vss {cwire*cscale}
Cwire_first_b_0_ first_b[0] vss {cwire*cscale}
Cwire_first_b_1_ first_b[1] vss {cwire*cscale}
Cwire_first_nand first_nand vss {cwire*cscale}
Cwire_second_1_ second[1] vss {cwire*cscale}
Cwire_second_0_ second[0] vss {cwire*cscale}
Cwire_second_nand_1_ second_nand[1] vss {cwire*cscale}
Cwire_second_nand_0_ second_nand[0] vss {cwire*cscale}
Cwire_second_nor_1_ second_nor[1] vss {cwire*cscale}
Cwire_second_nor_0_ second_nor[0] vss {cwire*cscale}
Cwire_second_3_ second[3] vss {cwire*cscale}
Cwire_second_2_ second[2] vss {cwire*cscale}
Cwire_third_nor_3_ third_nor[3] vss {cwire*cscale}
Cwire_third_nor_2_ third_nor[2] vss {cwire*cscale}
Cwire_third_nor_1_ third_nor[1] vss {cwire*cscale}
Cwire_third_nor_0_ third_nor[0] vss {cwire*cscale}
Cwire_third_b_3_ third_b[3] vss {cwire*cscale}
Cwire_third_b_2_ third_b[2] vss {cwire*cscale}
Cwire_third_b_1_ third_b[1] vss {cwire*cscale}
Cwire_third_b_0_ third_b[0] vss {cwire*cscale}
Cwire_third_b_7_ third_b[7] vss {cwire*cscale}
Cwire_third_b_6_ third_b[6] vss {cwire*cscale}
Cwire_third_b_5_ third_b[5] vss {cwire*cscale}
Cwire_third_b_4_ third_b[4] vss {cwire*cscale}
Cwire_third_nand_3_ third_nand[3] vss {cwire*cscale}
Cwire_third_nand_2_ third_nand[2] vss {cwire*cscale}
Cwire_third_nand_1_ third_nand[1] vss {cwire*cscale}
Cwire_third_nand_0_ third_nand[0] vss {cwire*cscale}
Cwire_onq_7_ onq[7] vss {cwire*cscale}
Cwire_onq_6_ onq[6] vss {cwire*cscale}
Cwire_onq_5_ onq[5] vss {cwire*cscale}
Cwire_onq_4_ onq[4] vss {cwire*cscale}
Cwire_onq_3_ onq[3] vss {cwire*cscale}
Cwire_onq_2_ onq[2] vss {cwire*cscale}
Cwire_onq_1_ onq[1] vss {cwire*cscale}
Cwire_onq_0_ onq[0] vss {cwire*cscale}
Cwire_fourth_nand_7_ fourth_nand[7] vss {cwire*cscale}
Cwire_fourth_nand_6_ fourth_nand[6] vss {cwire*cscale}
Cwire_fourth_nand_5_ fourth_nand[5] vss {cwire*cscale}
Cwire_fourth_nand_4_ fourth_nand[4] vss {cwire*cscale}
Cwire_fourth_nand_3_ fourth_nand[3] vss {cwire*cscale}
Cwire_fourth_nand_2_ fourth_nand[2] vss {cwire*cscale}
Cwire_fourth_nand_1_ fourth_nand[1] vss {cwire*cscale}
Cwire_fourth_nand_0_ fourth_nand[0] vss {cwire*cscale}
Cwire_fourth_nor_7_ fourth_nor[7] vss {cwire*cscale}
Cwire_fourth_nor_6_ fourth_nor[6] vss {cwire*cscale}
Cwire_fourth_nor_5_ fourth_nor[5] vss {cwire*cscale}
Cwire_fourth_nor_4_ fourth_nor[4] vss {cwire*cscale}
Cwire_fourth_nor_3_ fourth_nor[3] vss {cwire*cscale}
Cwire_fourth_nor_2_ fourth_nor[2] vss {cwire*cscale}
Cwire_fourth_nor_1_ fourth_nor[1] vss {cwire*cscale}
Cwire_fourth_nor_0_ fourth_nor[0] vss {cwire*cscale}
Cwire_onq_15_ onq[15] vss {cwire*cscale}
Cwire_onq_14_ onq[14] vss {cwire*cscale}
Cwire_onq_13_ onq[13] vss {cwire*cscale}
Cwire_onq_12_ onq[12] vss {cwire*cscale}
Cwire_onq_11_ onq[11] vss {cwire*cscale}
Cwire_onq_10_ onq[10] vss {cwire*cscale}
Cwire_onq_9_ onq[9] vss {cwire*cscale}
Cwire_onq_8_ onq[8] vss {cwire*cscale}
Cwire_window window vss {cwire*cscale}
Cwire_windowb windowb vss {cwire*cscale}
Cwire_sign_i_held sign_i_held vss {cwire*cscale}
Cwire_sign_q_held sign_q_held vss {cwire*cscale}
Cwire_tap_sense tap_sense vss {cwire*cscale}
Cwire_tap_out tap_out vss {cwire*cscale}
Cwire_delay1 delay1 vss {cwire*cscale}
Cwire_delay2 delay2 vss {cwire*cscale}
Cwire_delay3 delay3 vss {cwire*cscale}
Cwire_capture_mid capture_mid vss {cwire*cscale}
Cwire_capture capture vss {cwire*cscale}
Cwire_captureb captureb vss {cwire*cscale}
Cwire_window_sense window_sense vss {cwire*cscale}
Cwire_window_tap window_tap vss {cwire*cscale}
Cwire_window_delay1 window_delay1 vss {cwire*cscale}
Cwire_window_delay2 window_delay2 vss {cwire*cscale}
Cwire_window_delay3 window_delay3 vss {cwire*cscale}
Cwire_window_mid window_mid vss {cwire*cscale}
Cwire_pi0 pi0 vss {cwire*cscale}
Cwire_pi1 pi1 vss {cwire*cscale}
Cwire_pi2 pi2 vss {cwire*cscale}
Cwire_pi3 pi3 vss {cwire*cscale}
Cwire_pi4 pi4 vss {cwire*cscale}
Cwire_pi5 pi5 vss {cwire*cscale}
.ends pi

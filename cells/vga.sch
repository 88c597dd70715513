v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -1400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -1400 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -1400 -240 0 0 {name=p5 lab=vga0}
C {ipin.sym} -1400 -200 0 0 {name=p6 lab=vga1}
C {ipin.sym} -1400 -160 0 0 {name=p7 lab=vga2}
C {ipin.sym} -1400 -120 0 0 {name=p8 lab=vga3}
C {ipin.sym} -1400 -80 0 0 {name=p9 lab=vofs0}
C {ipin.sym} -1400 -40 0 0 {name=p10 lab=vofs1}
C {ipin.sym} -1400 0 0 0 {name=p11 lab=vofs2}
C {ipin.sym} -1400 40 0 0 {name=p12 lab=vofs3}
C {ipin.sym} -1400 80 0 0 {name=p13 lab=vofs4}
C {ipin.sym} -1400 120 0 0 {name=p14 lab=vofs5}
C {ipin.sym} -1400 160 0 0 {name=p15 lab=zero}
C {ipin.sym} -1400 200 0 0 {name=p16 lab=ibias}
C {iopin.sym} -1400 240 0 0 {name=p17 lab=vdd}
C {iopin.sym} -1400 280 0 0 {name=p18 lab=vss}
C {res.sym} -400 -380 0 0 {name=Rloadp value="\{255*rscale\}" m=1}
C {lab_pin.sym} -400 -410 0 0 {name=l1 lab=vdd}
T {sets the output common mode near 0.37 V} -420 -390 0 1 0.2 0.2 {}
C {res.sym} 400 -380 0 1 {name=Rloadn value="\{255*rscale\}" m=1}
C {lab_pin.sym} 400 -410 0 1 {name=l2 lab=vdd}
T {sets the output common mode near 0.37 V} 420 -390 0 0 0.2 0.2 {}
N -400 -350 -400 -240 {lab=outn}
N -400 -240 -400 -200 {lab=outn}
N -400 -200 -400 -140 {lab=outn}
N -400 -140 -400 -70 {lab=outn}
N -400 -200 -500 -200 {lab=outn}
C {lab_pin.sym} -500 -200 0 0 {name=l3 lab=outn}
N 400 -350 400 -300 {lab=outp}
N 400 -300 400 -200 {lab=outp}
N 400 -200 400 -70 {lab=outp}
N 400 -200 500 -200 {lab=outp}
C {lab_pin.sym} 500 -200 0 1 {name=l4 lab=outp}
C {nfet.sym} -420 -40 0 0 {name=N1 model=nmos_slvt l=20n nfin=150}
C {lab_pin.sym} -40 -270 0 0 {name=l5 lab=zero}
C {lab_pin.sym} 0 -270 0 1 {name=l6 lab=vss}
T {shorts the output for slicer calibration} -100 -285 0 1 0.2 0.2 {}
N 400 -300 0 -300 {lab=outp}
N -400 -240 0 -240 {lab=outn}
C {nfet.sym} 420 -40 0 1 {name=N2 model=nmos_slvt l=20n nfin=150}
C {lab_pin.sym} -40 -170 0 0 {name=l7 lab=zerob}
C {lab_pin.sym} 0 -170 0 1 {name=l8 lab=vdd}
T {halves the short resistance} -100 -185 0 1 0.2 0.2 {}
N 400 -200 0 -200 {lab=outp}
N -400 -140 0 -140 {lab=outn}
C {nfet.sym} -380 940 0 1 {name=Ntailp model=nmos_slvt l=20n nfin=165}
C {lab_pin.sym} -440 -40 0 0 {name=l9 lab=inp}
C {lab_pin.sym} -400 -40 0 1 {name=l10 lab=vss}
T {low density for gm at 0.3 V headroom} -520 -50 0 1 0.2 0.2 {}
C {nfet.sym} 380 940 0 0 {name=Ntailn model=nmos_slvt l=20n nfin=165}
C {lab_pin.sym} 440 -40 0 1 {name=l11 lab=inn}
C {lab_pin.sym} 400 -40 0 0 {name=l12 lab=vss}
T {low density for gm at 0.3 V headroom} 520 -50 0 0 0.2 0.2 {}
N -400 -10 -400 40 {lab=sp}
N -400 40 -400 210 {lab=sp}
N -400 210 -400 380 {lab=sp}
N -400 380 -400 550 {lab=sp}
N -400 550 -400 720 {lab=sp}
N -400 720 -400 910 {lab=sp}
C {lab_wire.sym} -400 120 0 0 {name=l13 lab=sp}
N 400 -10 400 40 {lab=sn}
N 400 40 400 210 {lab=sn}
N 400 210 400 380 {lab=sn}
N 400 380 400 550 {lab=sn}
N 400 550 400 720 {lab=sn}
N 400 720 400 910 {lab=sn}
C {lab_wire.sym} 400 120 0 1 {name=l14 lab=sn}
C {res.sym} 0 880 0 0 {name=Rtail value="\{17.5k*rscale\}" m=1}
T {lowest gain at code 0} -55 10 0 0 0.2 0.2 {}
N -400 40 -30 40 {lab=sp}
N 30 40 400 40 {lab=sn}
C {nfet.sym} -20 1010 0 0 {name=Ntail model=nmos_slvt l=20n nfin=3}
T {gain step 1 of 15} -305 180 0 0 0.2 0.2 {}
C {res.sym} 0 40 3 1 {name=Rs value="\{900*rscale\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l15 lab=vga0}
N 0 210 0 300 {lab=vss}
C {lab_pin.sym} 0 300 0 1 {name=l16 lab=vss}
T {on resistance small beside the step} 15 155 0 0 0.2 0.2 {}
C {res.sym} -260 210 3 1 {name=Rg0p value="\{1000*rscale\}" m=1}
T {gain step 1 of 15} 215 180 0 0 0.2 0.2 {}
N -400 210 -290 210 {lab=sp}
N -230 210 -30 210 {lab=g0p}
N 30 210 230 210 {lab=g0n}
N 290 210 400 210 {lab=sn}
C {lab_wire.sym} -130 210 0 0 {name=l17 lab=g0p}
C {lab_wire.sym} 130 210 0 1 {name=l18 lab=g0n}
C {nfet.sym} 0 190 3 1 {name=Ng0 model=nmos_slvt l=20n nfin=8}
T {gain step 2 of 15} -305 350 0 0 0.2 0.2 {}
C {res.sym} 260 210 3 1 {name=Rg0n value="\{1000*rscale\}" m=1}
C {lab_pin.sym} 0 340 0 0 {name=l19 lab=vga1}
N 0 380 0 470 {lab=vss}
C {lab_pin.sym} 0 470 0 1 {name=l20 lab=vss}
T {on resistance small beside the step} 15 325 0 0 0.2 0.2 {}
C {res.sym} -260 380 3 1 {name=Rg1p value="\{500*rscale\}" m=1}
T {gain step 2 of 15} 215 350 0 0 0.2 0.2 {}
N -400 380 -290 380 {lab=sp}
N -230 380 -30 380 {lab=g1p}
N 30 380 230 380 {lab=g1n}
N 290 380 400 380 {lab=sn}
C {lab_wire.sym} -130 380 0 0 {name=l21 lab=g1p}
C {lab_wire.sym} 130 380 0 1 {name=l22 lab=g1n}
C {nfet.sym} 0 360 3 1 {name=Ng1 model=nmos_slvt l=20n nfin=16}
T {gain step 4 of 15} -305 520 0 0 0.2 0.2 {}
C {res.sym} 260 380 3 1 {name=Rg1n value="\{500*rscale\}" m=1}
C {lab_pin.sym} 0 510 0 0 {name=l23 lab=vga2}
N 0 550 0 640 {lab=vss}
C {lab_pin.sym} 0 640 0 1 {name=l24 lab=vss}
T {on resistance small beside the step} 15 495 0 0 0.2 0.2 {}
C {res.sym} -260 550 3 1 {name=Rg2p value="\{250*rscale\}" m=1}
T {gain step 4 of 15} 215 520 0 0 0.2 0.2 {}
N -400 550 -290 550 {lab=sp}
N -230 550 -30 550 {lab=g2p}
N 30 550 230 550 {lab=g2n}
N 290 550 400 550 {lab=sn}
C {lab_wire.sym} -130 550 0 0 {name=l25 lab=g2p}
C {lab_wire.sym} 130 550 0 1 {name=l26 lab=g2n}
C {nfet.sym} 0 530 3 1 {name=Ng2 model=nmos_slvt l=20n nfin=32}
T {gain step 8 of 15} -305 690 0 0 0.2 0.2 {}
C {res.sym} 260 550 3 1 {name=Rg2n value="\{250*rscale\}" m=1}
C {lab_pin.sym} 0 680 0 0 {name=l27 lab=vga3}
N 0 720 0 810 {lab=vss}
C {lab_pin.sym} 0 810 0 1 {name=l28 lab=vss}
T {on resistance small beside the step} 15 665 0 0 0.2 0.2 {}
C {res.sym} -260 720 3 1 {name=Rg3p value="\{125*rscale\}" m=1}
T {gain step 8 of 15} 215 690 0 0 0.2 0.2 {}
N -400 720 -290 720 {lab=sp}
N -230 720 -30 720 {lab=g3p}
N 30 720 230 720 {lab=g3n}
N 290 720 400 720 {lab=sn}
C {lab_wire.sym} -130 720 0 0 {name=l29 lab=g3p}
C {lab_wire.sym} 130 720 0 1 {name=l30 lab=g3n}
C {nfet.sym} 0 700 3 1 {name=Ng3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} -400 970 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -400 940 0 0 {name=l32 lab=vss}
T {1.14 mA split tail} -520 930 0 1 0.2 0.2 {}
C {res.sym} 260 720 3 1 {name=Rg3n value="\{125*rscale\}" m=1}
C {lab_pin.sym} 400 970 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 400 940 0 1 {name=l34 lab=vss}
T {1.14 mA split tail} 520 930 0 0 0.2 0.2 {}
C {nfet.sym} -20 -270 0 0 {name=Nzerop model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 0 850 0 0 {name=l35 lab=vdd}
T {tail current tracks the loads, so the output common mode holds} -20 870 0 1 0.2 0.2 {}
N 0 910 0 940 {lab=tail}
N -360 940 -40 940 {lab=tail}
N -40 940 0 940 {lab=tail}
N 0 940 360 940 {lab=tail}
N 0 940 0 980 {lab=tail}
N -40 940 -40 1010 {lab=tail}
C {lab_wire.sym} -200 940 0 0 {name=l36 lab=tail}
C {pfet.sym} -20 -170 0 0 {name=Nzeron model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 0 1040 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 0 1010 0 1 {name=l38 lab=vss}
T {mirror reference for the tails} 110 1000 0 0 0.2 0.2 {}
C {pfet.sym} 880 -130 0 0 {name=Nzeroin model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 900 -370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 900 -340 0 1 {name=l40 lab=vdd}
T {zero complement} 1010 -360 0 0 0.2 0.2 {}
C {pfet.sym} 880 -340 2 1 {name=Nzerobp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 900 -230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 900 -260 0 1 {name=l42 lab=vss}
T {zero complement} 1010 -250 0 0 0.2 0.2 {}
N 900 -310 900 -300 {lab=zerob}
N 900 -300 900 -290 {lab=zerob}
N 900 -300 1040 -300 {lab=zerob}
C {lab_pin.sym} 1040 -300 0 1 {name=l43 lab=zerob}
N 860 -340 860 -300 {lab=zero}
N 860 -300 860 -260 {lab=zero}
N 860 -300 800 -300 {lab=zero}
C {lab_pin.sym} 800 -300 0 0 {name=l44 lab=zero}
C {nfet.sym} 880 -260 0 0 {name=Nzerobn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 -130 0 0 {name=l45 lab=zerob}
C {lab_pin.sym} 900 -130 0 1 {name=l46 lab=vdd}
N 900 -160 900 -190 {lab=inp}
C {lab_pin.sym} 900 -190 0 0 {name=l47 lab=inp}
N 900 -100 900 -70 {lab=inn}
C {lab_pin.sym} 900 -70 0 0 {name=l48 lab=inn}
T {shorts the input too, so the residual is small} 780 -40 0 0 0.2 0.2 {}
C {nfet.sym} -1020 1410 0 0 {name=Ntrim model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -1000 1440 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -1000 1410 0 1 {name=l50 lab=vss}
T {5 uA a fin for the trim units} -1060 1430 0 1 0.2 0.2 {}
N -1000 1380 -1000 1350 {lab=ibias}
N -1000 1350 -1040 1350 {lab=ibias}
N -1040 1350 -1040 1410 {lab=ibias}
N -1040 1410 -1040 1500 {lab=ibias}
N -1040 1350 -1100 1350 {lab=ibias}
C {lab_pin.sym} -1100 1350 0 0 {name=l51 lab=ibias}
N -1040 1500 -730 1500 {lab=ibias}
N -730 1500 -90 1500 {lab=ibias}
N -90 1500 550 1500 {lab=ibias}
C {nfet.sym} -710 1410 0 0 {name=Nunit0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -840 1280 0 0 {name=l52 lab=vofs0}
C {lab_pin.sym} -800 1280 0 1 {name=l53 lab=vss}
N -800 1250 -800 1220 {lab=outn}
C {lab_pin.sym} -800 1220 0 0 {name=l54 lab=outn}
T {steers to outn when set} -795 1315 0 0 0.2 0.2 {}
C {nfet.sym} -820 1280 0 0 {name=Nup0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -580 1280 0 0 {name=l55 lab=vss}
N -580 1250 -580 1220 {lab=outp}
C {lab_pin.sym} -580 1220 0 1 {name=l56 lab=outp}
T {steers to outp when clear} -570 1365 0 0 0.2 0.2 {}
N -540 1280 -420 1280 {lab=inv0}
C {lab_wire.sym} -470 1280 0 0 {name=l57 lab=inv0}
N -800 1310 -800 1340 {lab=d0}
N -800 1340 -690 1340 {lab=d0}
N -690 1340 -580 1340 {lab=d0}
N -580 1340 -580 1310 {lab=d0}
N -690 1340 -690 1380 {lab=d0}
C {lab_wire.sym} -630 1340 0 0 {name=l58 lab=d0}
C {nfet.sym} -560 1280 0 1 {name=Ndown0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -690 1440 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -690 1410 0 1 {name=l60 lab=vss}
N -730 1410 -730 1500 {lab=ibias}
T {5 uA trim weight} -580 1400 0 0 0.2 0.2 {}
C {pfet.sym} -400 1240 2 0 {name=Ninvp0 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -420 1210 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -420 1240 0 0 {name=l62 lab=vdd}
T {code complement} -370 1220 0 0 0.2 0.2 {}
C {nfet.sym} -400 1320 0 1 {name=Ninvn0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -420 1350 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -420 1320 0 0 {name=l64 lab=vss}
T {code complement} -370 1330 0 0 0.2 0.2 {}
N -420 1270 -420 1280 {lab=inv0}
N -420 1280 -420 1290 {lab=inv0}
N -380 1240 -380 1280 {lab=vofs0}
N -380 1280 -380 1320 {lab=vofs0}
N -380 1280 -330 1280 {lab=vofs0}
C {lab_pin.sym} -330 1280 0 1 {name=l65 lab=vofs0}
C {nfet.sym} -70 1410 0 0 {name=Nunit1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -200 1280 0 0 {name=l66 lab=vofs1}
C {lab_pin.sym} -160 1280 0 1 {name=l67 lab=vss}
N -160 1250 -160 1220 {lab=outn}
C {lab_pin.sym} -160 1220 0 0 {name=l68 lab=outn}
T {steers to outn when set} -155 1315 0 0 0.2 0.2 {}
C {nfet.sym} -180 1280 0 0 {name=Nup1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 60 1280 0 0 {name=l69 lab=vss}
N 60 1250 60 1220 {lab=outp}
C {lab_pin.sym} 60 1220 0 1 {name=l70 lab=outp}
T {steers to outp when clear} 70 1365 0 0 0.2 0.2 {}
N 100 1280 220 1280 {lab=inv1}
C {lab_wire.sym} 170 1280 0 0 {name=l71 lab=inv1}
N -160 1310 -160 1340 {lab=d1}
N -160 1340 -50 1340 {lab=d1}
N -50 1340 60 1340 {lab=d1}
N 60 1340 60 1310 {lab=d1}
N -50 1340 -50 1380 {lab=d1}
C {lab_wire.sym} 10 1340 0 0 {name=l72 lab=d1}
C {nfet.sym} 80 1280 0 1 {name=Ndown1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -50 1440 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -50 1410 0 1 {name=l74 lab=vss}
N -90 1410 -90 1500 {lab=ibias}
T {10 uA trim weight} 60 1400 0 0 0.2 0.2 {}
C {pfet.sym} 240 1240 2 0 {name=Ninvp1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 1210 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 220 1240 0 0 {name=l76 lab=vdd}
T {code complement} 270 1220 0 0 0.2 0.2 {}
C {nfet.sym} 240 1320 0 1 {name=Ninvn1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 1350 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 220 1320 0 0 {name=l78 lab=vss}
T {code complement} 270 1330 0 0 0.2 0.2 {}
N 220 1270 220 1280 {lab=inv1}
N 220 1280 220 1290 {lab=inv1}
N 260 1240 260 1280 {lab=vofs1}
N 260 1280 260 1320 {lab=vofs1}
N 260 1280 310 1280 {lab=vofs1}
C {lab_pin.sym} 310 1280 0 1 {name=l79 lab=vofs1}
C {nfet.sym} 570 1410 0 0 {name=Nunit2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 440 1280 0 0 {name=l80 lab=vofs2}
C {lab_pin.sym} 480 1280 0 1 {name=l81 lab=vss}
N 480 1250 480 1220 {lab=outn}
C {lab_pin.sym} 480 1220 0 0 {name=l82 lab=outn}
T {steers to outn when set} 485 1315 0 0 0.2 0.2 {}
C {nfet.sym} 460 1280 0 0 {name=Nup2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 700 1280 0 0 {name=l83 lab=vss}
N 700 1250 700 1220 {lab=outp}
C {lab_pin.sym} 700 1220 0 1 {name=l84 lab=outp}
T {steers to outp when clear} 710 1365 0 0 0.2 0.2 {}
N 740 1280 860 1280 {lab=inv2}
C {lab_wire.sym} 810 1280 0 0 {name=l85 lab=inv2}
N 480 1310 480 1340 {lab=d2}
N 480 1340 590 1340 {lab=d2}
N 590 1340 700 1340 {lab=d2}
N 700 1340 700 1310 {lab=d2}
N 590 1340 590 1380 {lab=d2}
C {lab_wire.sym} 650 1340 0 0 {name=l86 lab=d2}
C {nfet.sym} 720 1280 0 1 {name=Ndown2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 590 1440 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 590 1410 0 1 {name=l88 lab=vss}
N 550 1410 550 1500 {lab=ibias}
T {20 uA trim weight} 700 1400 0 0 0.2 0.2 {}
C {pfet.sym} 880 1240 2 0 {name=Ninvp2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 1210 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 860 1240 0 0 {name=l90 lab=vdd}
T {code complement} 910 1220 0 0 0.2 0.2 {}
C {nfet.sym} 880 1320 0 1 {name=Ninvn2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 1350 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 860 1320 0 0 {name=l92 lab=vss}
T {code complement} 910 1330 0 0 0.2 0.2 {}
N 860 1270 860 1280 {lab=inv2}
N 860 1280 860 1290 {lab=inv2}
N 900 1240 900 1280 {lab=vofs2}
N 900 1280 900 1320 {lab=vofs2}
N 900 1280 950 1280 {lab=vofs2}
C {lab_pin.sym} 950 1280 0 1 {name=l93 lab=vofs2}
C {lab_pin.sym} -900 1960 0 0 {name=l94 lab=ibias}
N -900 1960 -730 1960 {lab=ibias}
N -730 1960 -90 1960 {lab=ibias}
N -90 1960 750 1960 {lab=ibias}
N 750 1960 1060 1960 {lab=ibias}
C {nfet.sym} -710 1870 0 0 {name=Nunit3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -840 1740 0 0 {name=l95 lab=vofs3}
C {lab_pin.sym} -800 1740 0 1 {name=l96 lab=vss}
N -800 1710 -800 1680 {lab=outn}
C {lab_pin.sym} -800 1680 0 0 {name=l97 lab=outn}
T {steers to outn when set} -795 1775 0 0 0.2 0.2 {}
C {nfet.sym} -820 1740 0 0 {name=Nup3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -580 1740 0 0 {name=l98 lab=vss}
N -580 1710 -580 1680 {lab=outp}
C {lab_pin.sym} -580 1680 0 1 {name=l99 lab=outp}
T {steers to outp when clear} -570 1825 0 0 0.2 0.2 {}
N -540 1740 -420 1740 {lab=inv3}
C {lab_wire.sym} -470 1740 0 0 {name=l100 lab=inv3}
N -800 1770 -800 1800 {lab=d3}
N -800 1800 -690 1800 {lab=d3}
N -690 1800 -580 1800 {lab=d3}
N -580 1800 -580 1770 {lab=d3}
N -690 1800 -690 1840 {lab=d3}
C {lab_wire.sym} -630 1800 0 0 {name=l101 lab=d3}
C {nfet.sym} -560 1740 0 1 {name=Ndown3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -690 1900 0 0 {name=l102 lab=vss}
C {lab_pin.sym} -690 1870 0 1 {name=l103 lab=vss}
N -730 1870 -730 1960 {lab=ibias}
T {40 uA trim weight} -580 1860 0 0 0.2 0.2 {}
C {pfet.sym} -400 1700 2 0 {name=Ninvp3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -420 1670 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} -420 1700 0 0 {name=l105 lab=vdd}
T {code complement} -370 1680 0 0 0.2 0.2 {}
C {nfet.sym} -400 1780 0 1 {name=Ninvn3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -420 1810 0 0 {name=l106 lab=vss}
C {lab_pin.sym} -420 1780 0 0 {name=l107 lab=vss}
T {code complement} -370 1790 0 0 0.2 0.2 {}
N -420 1730 -420 1740 {lab=inv3}
N -420 1740 -420 1750 {lab=inv3}
N -380 1700 -380 1740 {lab=vofs3}
N -380 1740 -380 1780 {lab=vofs3}
N -380 1740 -330 1740 {lab=vofs3}
C {lab_pin.sym} -330 1740 0 1 {name=l108 lab=vofs3}
C {nfet.sym} -70 1870 0 0 {name=Nunit4 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} -200 1740 0 0 {name=l109 lab=vofs4}
C {lab_pin.sym} -160 1740 0 1 {name=l110 lab=vss}
N -160 1710 -160 1680 {lab=outn}
C {lab_pin.sym} -160 1680 0 0 {name=l111 lab=outn}
T {steers to outn when set} -155 1775 0 0 0.2 0.2 {}
C {nfet.sym} -180 1740 0 0 {name=Nup4 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 60 1740 0 0 {name=l112 lab=vss}
N 60 1710 60 1680 {lab=outp}
C {lab_pin.sym} 60 1680 0 1 {name=l113 lab=outp}
T {steers to outp when clear} 70 1825 0 0 0.2 0.2 {}
N 100 1740 220 1740 {lab=inv4}
C {lab_wire.sym} 170 1740 0 0 {name=l114 lab=inv4}
N -160 1770 -160 1800 {lab=d4}
N -160 1800 -50 1800 {lab=d4}
N -50 1800 60 1800 {lab=d4}
N 60 1800 60 1770 {lab=d4}
N -50 1800 -50 1840 {lab=d4}
C {lab_wire.sym} 10 1800 0 0 {name=l115 lab=d4}
C {nfet.sym} 80 1740 0 1 {name=Ndown4 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} -50 1900 0 0 {name=l116 lab=vss}
C {lab_pin.sym} -50 1870 0 1 {name=l117 lab=vss}
N -90 1870 -90 1960 {lab=ibias}
T {80 uA trim weight} 60 1860 0 0 0.2 0.2 {}
C {pfet.sym} 240 1700 2 0 {name=Ninvp4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 1670 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 220 1700 0 0 {name=l119 lab=vdd}
T {code complement} 270 1680 0 0 0.2 0.2 {}
C {nfet.sym} 240 1780 0 1 {name=Ninvn4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 1810 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 220 1780 0 0 {name=l121 lab=vss}
T {code complement} 270 1790 0 0 0.2 0.2 {}
N 220 1730 220 1740 {lab=inv4}
N 220 1740 220 1750 {lab=inv4}
N 260 1700 260 1740 {lab=vofs4}
N 260 1740 260 1780 {lab=vofs4}
N 260 1740 310 1740 {lab=vofs4}
C {lab_pin.sym} 310 1740 0 1 {name=l122 lab=vofs4}
C {nfet.sym} 770 1870 0 0 {name=Nunit5 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 540 1670 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 540 1700 0 1 {name=l124 lab=vdd}
T {code complement} 490 1680 0 1 0.2 0.2 {}
C {nfet.sym} 660 1740 0 0 {name=Nup5 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 540 1810 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 540 1780 0 1 {name=l126 lab=vss}
T {code complement} 490 1790 0 1 0.2 0.2 {}
N 500 1700 500 1740 {lab=vofs5}
N 500 1740 500 1780 {lab=vofs5}
N 500 1740 450 1740 {lab=vofs5}
C {lab_pin.sym} 450 1740 0 0 {name=l127 lab=vofs5}
N 540 1730 540 1740 {lab=inv5}
N 540 1740 540 1750 {lab=inv5}
N 540 1740 640 1740 {lab=inv5}
C {lab_wire.sym} 560 1740 2 0 {name=l128 lab=inv5}
C {nfet.sym} 920 1740 0 1 {name=Ndown5 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 680 1740 0 1 {name=l129 lab=vss}
N 680 1710 680 1680 {lab=outn}
C {lab_pin.sym} 680 1680 0 0 {name=l130 lab=outn}
T {sign clear steers to outn} 685 1775 0 0 0.2 0.2 {}
C {pfet.sym} 520 1700 2 1 {name=Ninvp5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 940 1740 0 1 {name=l131 lab=vofs5}
C {lab_pin.sym} 900 1740 0 0 {name=l132 lab=vss}
N 900 1710 900 1680 {lab=outp}
C {lab_pin.sym} 900 1680 0 1 {name=l133 lab=outp}
T {sign set steers to outp} 910 1825 0 0 0.2 0.2 {}
N 680 1770 680 1800 {lab=d5}
N 680 1800 790 1800 {lab=d5}
N 790 1800 900 1800 {lab=d5}
N 900 1800 900 1770 {lab=d5}
N 790 1800 790 1840 {lab=d5}
C {lab_wire.sym} 850 1800 0 0 {name=l134 lab=d5}
C {nfet.sym} 520 1780 0 0 {name=Ninvn5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 790 1900 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 790 1870 0 1 {name=l136 lab=vss}
N 750 1870 750 1960 {lab=ibias}
T {160 uA trim weight} 900 1860 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1870 0 0 {name=Nhalf model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1100 1900 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1100 1870 0 1 {name=l138 lab=vss}
N 1100 1840 1100 1800 {lab=outp}
C {lab_pin.sym} 1100 1800 0 1 {name=l139 lab=outp}
N 1060 1870 1060 1960 {lab=ibias}
T {one unit to outp centres code 0} 1210 1860 0 0 0.2 0.2 {}

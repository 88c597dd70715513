v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vga0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vga1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vga2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vga3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vofs0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vofs1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vofs2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=vofs3}
C {ipin.sym} -400 480 0 0 {name=p13 lab=vofs4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=vofs5}
C {ipin.sym} -400 560 0 0 {name=p15 lab=zero}
C {ipin.sym} -400 600 0 0 {name=p16 lab=ibias}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vss}
C {res.sym} 0 0 0 0 {name=Rloadp value="\{255*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outn}
T {sets the output common mode near 0.37 V} 130 -10 0 0 0.2 0.2 {}
C {res.sym} 500 0 0 0 {name=Rloadn value="\{255*rscale\}" m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=outp}
T {sets the output common mode near 0.37 V} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=150}
C {lab_pin.sym} 1020 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 1020 30 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 1020 0 0 1 {name=l8 lab=vss}
T {low density for gm at 0.3 V headroom} 1130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=150}
C {lab_pin.sym} 1520 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 1480 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1520 30 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 1520 0 0 1 {name=l12 lab=vss}
T {low density for gm at 0.3 V headroom} 1630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Ntailp model=nmos_slvt l=20n nfin=165}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=sp}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {1.14 mA split tail} 130 190 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=Ntailn model=nmos_slvt l=20n nfin=165}
C {lab_pin.sym} 520 170 0 1 {name=l17 lab=sn}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 520 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=vss}
T {1.14 mA split tail} 630 190 0 0 0.2 0.2 {}
C {res.sym} 1000 200 0 0 {name=Rtail value="\{17.5k*rscale\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1000 230 0 0 {name=l22 lab=tail}
T {tail current tracks the loads, so the output common mode holds} 1130 190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 200 0 0 {name=Ntail model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 170 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1480 200 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 1520 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l26 lab=vss}
T {mirror reference for the tails} 1630 190 0 0 0.2 0.2 {}
C {res.sym} 0 400 0 0 {name=Rs value="\{900*rscale\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 0 430 0 0 {name=l28 lab=sn}
T {lowest gain at code 0} 130 390 0 0 0.2 0.2 {}
C {res.sym} 500 400 0 0 {name=Rg0p value="\{1000*rscale\}" m=1}
C {lab_pin.sym} 500 370 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 500 430 0 0 {name=l30 lab=g0p}
T {gain step 1 of 15} 630 390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 400 0 0 {name=Ng0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 370 0 1 {name=l31 lab=g0p}
C {lab_pin.sym} 980 400 0 0 {name=l32 lab=vga0}
C {lab_pin.sym} 1020 430 0 1 {name=l33 lab=g0n}
C {lab_pin.sym} 1020 400 0 1 {name=l34 lab=vss}
T {on resistance small beside the step} 1130 390 0 0 0.2 0.2 {}
C {res.sym} 1500 400 0 0 {name=Rg0n value="\{1000*rscale\}" m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l35 lab=g0n}
C {lab_pin.sym} 1500 430 0 0 {name=l36 lab=sn}
T {gain step 1 of 15} 1630 390 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=Rg1p value="\{500*rscale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=sp}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=g1p}
T {gain step 2 of 15} 130 590 0 0 0.2 0.2 {}
C {nfet.sym} 500 600 0 0 {name=Ng1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 520 570 0 1 {name=l39 lab=g1p}
C {lab_pin.sym} 480 600 0 0 {name=l40 lab=vga1}
C {lab_pin.sym} 520 630 0 1 {name=l41 lab=g1n}
C {lab_pin.sym} 520 600 0 1 {name=l42 lab=vss}
T {on resistance small beside the step} 630 590 0 0 0.2 0.2 {}
C {res.sym} 1000 600 0 0 {name=Rg1n value="\{500*rscale\}" m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l43 lab=g1n}
C {lab_pin.sym} 1000 630 0 0 {name=l44 lab=sn}
T {gain step 2 of 15} 1130 590 0 0 0.2 0.2 {}
C {res.sym} 1500 600 0 0 {name=Rg2p value="\{250*rscale\}" m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 1500 630 0 0 {name=l46 lab=g2p}
T {gain step 4 of 15} 1630 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Ng2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 770 0 1 {name=l47 lab=g2p}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=vga2}
C {lab_pin.sym} 20 830 0 1 {name=l49 lab=g2n}
C {lab_pin.sym} 20 800 0 1 {name=l50 lab=vss}
T {on resistance small beside the step} 130 790 0 0 0.2 0.2 {}
C {res.sym} 500 800 0 0 {name=Rg2n value="\{250*rscale\}" m=1}
C {lab_pin.sym} 500 770 0 0 {name=l51 lab=g2n}
C {lab_pin.sym} 500 830 0 0 {name=l52 lab=sn}
T {gain step 4 of 15} 630 790 0 0 0.2 0.2 {}
C {res.sym} 1000 800 0 0 {name=Rg3p value="\{125*rscale\}" m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l53 lab=sp}
C {lab_pin.sym} 1000 830 0 0 {name=l54 lab=g3p}
T {gain step 8 of 15} 1130 790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 800 0 0 {name=Ng3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1520 770 0 1 {name=l55 lab=g3p}
C {lab_pin.sym} 1480 800 0 0 {name=l56 lab=vga3}
C {lab_pin.sym} 1520 830 0 1 {name=l57 lab=g3n}
C {lab_pin.sym} 1520 800 0 1 {name=l58 lab=vss}
T {on resistance small beside the step} 1630 790 0 0 0.2 0.2 {}
C {res.sym} 0 1000 0 0 {name=Rg3n value="\{125*rscale\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l59 lab=g3n}
C {lab_pin.sym} 0 1030 0 0 {name=l60 lab=sn}
T {gain step 8 of 15} 130 990 0 0 0.2 0.2 {}
C {nfet.sym} 500 1000 0 0 {name=Nzerop model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 520 970 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 480 1000 0 0 {name=l62 lab=zero}
C {lab_pin.sym} 520 1030 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 520 1000 0 1 {name=l64 lab=vss}
T {shorts the output for slicer calibration} 630 990 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1000 0 0 {name=Nzeron model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1020 970 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 980 1000 0 0 {name=l66 lab=zerob}
C {lab_pin.sym} 1020 1030 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 1020 1000 0 1 {name=l68 lab=vdd}
T {halves the short resistance} 1130 990 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1000 0 0 {name=Nzeroin model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1520 970 0 1 {name=l69 lab=inp}
C {lab_pin.sym} 1480 1000 0 0 {name=l70 lab=zerob}
C {lab_pin.sym} 1520 1030 0 1 {name=l71 lab=inn}
C {lab_pin.sym} 1520 1000 0 1 {name=l72 lab=vdd}
T {shorts the input too, so the residual is small} 1630 990 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=Nzerobp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l73 lab=zerob}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=zero}
C {lab_pin.sym} 20 1230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l76 lab=vdd}
T {zero complement} 130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=Nzerobn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 1170 0 1 {name=l77 lab=zerob}
C {lab_pin.sym} 480 1200 0 0 {name=l78 lab=zero}
C {lab_pin.sym} 520 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l80 lab=vss}
T {zero complement} 630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=Ntrim model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1020 1170 0 1 {name=l81 lab=ibias}
C {lab_pin.sym} 980 1200 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1020 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l84 lab=vss}
T {5 uA a fin for the trim units} 1130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1200 0 0 {name=Nunit0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 1170 0 1 {name=l85 lab=d0}
C {lab_pin.sym} 1480 1200 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 1520 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l88 lab=vss}
T {5 uA trim weight} 1630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=Nup0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l89 lab=outn}
C {lab_pin.sym} -20 1400 0 0 {name=l90 lab=vofs0}
C {lab_pin.sym} 20 1430 0 1 {name=l91 lab=d0}
C {lab_pin.sym} 20 1400 0 1 {name=l92 lab=vss}
T {steers to outn when set} 130 1390 0 0 0.2 0.2 {}
C {nfet.sym} 500 1400 0 0 {name=Ndown0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 1370 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 480 1400 0 0 {name=l94 lab=inv0}
C {lab_pin.sym} 520 1430 0 1 {name=l95 lab=d0}
C {lab_pin.sym} 520 1400 0 1 {name=l96 lab=vss}
T {steers to outp when clear} 630 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1400 0 0 {name=Ninvp0 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 1370 0 1 {name=l97 lab=inv0}
C {lab_pin.sym} 980 1400 0 0 {name=l98 lab=vofs0}
C {lab_pin.sym} 1020 1430 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1020 1400 0 1 {name=l100 lab=vdd}
T {code complement} 1130 1390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1400 0 0 {name=Ninvn0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 1370 0 1 {name=l101 lab=inv0}
C {lab_pin.sym} 1480 1400 0 0 {name=l102 lab=vofs0}
C {lab_pin.sym} 1520 1430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l104 lab=vss}
T {code complement} 1630 1390 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=Nunit1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l105 lab=d1}
C {lab_pin.sym} -20 1600 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 20 1630 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l108 lab=vss}
T {10 uA trim weight} 130 1590 0 0 0.2 0.2 {}
C {nfet.sym} 500 1600 0 0 {name=Nup1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 1570 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 480 1600 0 0 {name=l110 lab=vofs1}
C {lab_pin.sym} 520 1630 0 1 {name=l111 lab=d1}
C {lab_pin.sym} 520 1600 0 1 {name=l112 lab=vss}
T {steers to outn when set} 630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1600 0 0 {name=Ndown1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 1570 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 980 1600 0 0 {name=l114 lab=inv1}
C {lab_pin.sym} 1020 1630 0 1 {name=l115 lab=d1}
C {lab_pin.sym} 1020 1600 0 1 {name=l116 lab=vss}
T {steers to outp when clear} 1130 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1600 0 0 {name=Ninvp1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 1570 0 1 {name=l117 lab=inv1}
C {lab_pin.sym} 1480 1600 0 0 {name=l118 lab=vofs1}
C {lab_pin.sym} 1520 1630 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 1600 0 1 {name=l120 lab=vdd}
T {code complement} 1630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=Ninvn1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l121 lab=inv1}
C {lab_pin.sym} -20 1800 0 0 {name=l122 lab=vofs1}
C {lab_pin.sym} 20 1830 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l124 lab=vss}
T {code complement} 130 1790 0 0 0.2 0.2 {}
C {nfet.sym} 500 1800 0 0 {name=Nunit2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 520 1770 0 1 {name=l125 lab=d2}
C {lab_pin.sym} 480 1800 0 0 {name=l126 lab=ibias}
C {lab_pin.sym} 520 1830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l128 lab=vss}
T {20 uA trim weight} 630 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1800 0 0 {name=Nup2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1020 1770 0 1 {name=l129 lab=outn}
C {lab_pin.sym} 980 1800 0 0 {name=l130 lab=vofs2}
C {lab_pin.sym} 1020 1830 0 1 {name=l131 lab=d2}
C {lab_pin.sym} 1020 1800 0 1 {name=l132 lab=vss}
T {steers to outn when set} 1130 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1800 0 0 {name=Ndown2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1520 1770 0 1 {name=l133 lab=outp}
C {lab_pin.sym} 1480 1800 0 0 {name=l134 lab=inv2}
C {lab_pin.sym} 1520 1830 0 1 {name=l135 lab=d2}
C {lab_pin.sym} 1520 1800 0 1 {name=l136 lab=vss}
T {steers to outp when clear} 1630 1790 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=Ninvp2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 1 {name=l137 lab=inv2}
C {lab_pin.sym} -20 2000 0 0 {name=l138 lab=vofs2}
C {lab_pin.sym} 20 2030 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l140 lab=vdd}
T {code complement} 130 1990 0 0 0.2 0.2 {}
C {nfet.sym} 500 2000 0 0 {name=Ninvn2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 1970 0 1 {name=l141 lab=inv2}
C {lab_pin.sym} 480 2000 0 0 {name=l142 lab=vofs2}
C {lab_pin.sym} 520 2030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 520 2000 0 1 {name=l144 lab=vss}
T {code complement} 630 1990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2000 0 0 {name=Nunit3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 1970 0 1 {name=l145 lab=d3}
C {lab_pin.sym} 980 2000 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 1020 2030 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1020 2000 0 1 {name=l148 lab=vss}
T {40 uA trim weight} 1130 1990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2000 0 0 {name=Nup3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 1970 0 1 {name=l149 lab=outn}
C {lab_pin.sym} 1480 2000 0 0 {name=l150 lab=vofs3}
C {lab_pin.sym} 1520 2030 0 1 {name=l151 lab=d3}
C {lab_pin.sym} 1520 2000 0 1 {name=l152 lab=vss}
T {steers to outn when set} 1630 1990 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=Ndown3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 2170 0 1 {name=l153 lab=outp}
C {lab_pin.sym} -20 2200 0 0 {name=l154 lab=inv3}
C {lab_pin.sym} 20 2230 0 1 {name=l155 lab=d3}
C {lab_pin.sym} 20 2200 0 1 {name=l156 lab=vss}
T {steers to outp when clear} 130 2190 0 0 0.2 0.2 {}
C {pfet.sym} 500 2200 0 0 {name=Ninvp3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 2170 0 1 {name=l157 lab=inv3}
C {lab_pin.sym} 480 2200 0 0 {name=l158 lab=vofs3}
C {lab_pin.sym} 520 2230 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 520 2200 0 1 {name=l160 lab=vdd}
T {code complement} 630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2200 0 0 {name=Ninvn3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 2170 0 1 {name=l161 lab=inv3}
C {lab_pin.sym} 980 2200 0 0 {name=l162 lab=vofs3}
C {lab_pin.sym} 1020 2230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1020 2200 0 1 {name=l164 lab=vss}
T {code complement} 1130 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2200 0 0 {name=Nunit4 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1520 2170 0 1 {name=l165 lab=d4}
C {lab_pin.sym} 1480 2200 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 1520 2230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1520 2200 0 1 {name=l168 lab=vss}
T {80 uA trim weight} 1630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=Nup4 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 2370 0 1 {name=l169 lab=outn}
C {lab_pin.sym} -20 2400 0 0 {name=l170 lab=vofs4}
C {lab_pin.sym} 20 2430 0 1 {name=l171 lab=d4}
C {lab_pin.sym} 20 2400 0 1 {name=l172 lab=vss}
T {steers to outn when set} 130 2390 0 0 0.2 0.2 {}
C {nfet.sym} 500 2400 0 0 {name=Ndown4 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 520 2370 0 1 {name=l173 lab=outp}
C {lab_pin.sym} 480 2400 0 0 {name=l174 lab=inv4}
C {lab_pin.sym} 520 2430 0 1 {name=l175 lab=d4}
C {lab_pin.sym} 520 2400 0 1 {name=l176 lab=vss}
T {steers to outp when clear} 630 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2400 0 0 {name=Ninvp4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 2370 0 1 {name=l177 lab=inv4}
C {lab_pin.sym} 980 2400 0 0 {name=l178 lab=vofs4}
C {lab_pin.sym} 1020 2430 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1020 2400 0 1 {name=l180 lab=vdd}
T {code complement} 1130 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2400 0 0 {name=Ninvn4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 2370 0 1 {name=l181 lab=inv4}
C {lab_pin.sym} 1480 2400 0 0 {name=l182 lab=vofs4}
C {lab_pin.sym} 1520 2430 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1520 2400 0 1 {name=l184 lab=vss}
T {code complement} 1630 2390 0 0 0.2 0.2 {}
C {nfet.sym} 0 2600 0 0 {name=Nunit5 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 2570 0 1 {name=l185 lab=d5}
C {lab_pin.sym} -20 2600 0 0 {name=l186 lab=ibias}
C {lab_pin.sym} 20 2630 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l188 lab=vss}
T {160 uA trim weight} 130 2590 0 0 0.2 0.2 {}
C {nfet.sym} 500 2600 0 0 {name=Nup5 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 520 2570 0 1 {name=l189 lab=outn}
C {lab_pin.sym} 480 2600 0 0 {name=l190 lab=inv5}
C {lab_pin.sym} 520 2630 0 1 {name=l191 lab=d5}
C {lab_pin.sym} 520 2600 0 1 {name=l192 lab=vss}
T {sign clear steers to outn} 630 2590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2600 0 0 {name=Ndown5 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1020 2570 0 1 {name=l193 lab=outp}
C {lab_pin.sym} 980 2600 0 0 {name=l194 lab=vofs5}
C {lab_pin.sym} 1020 2630 0 1 {name=l195 lab=d5}
C {lab_pin.sym} 1020 2600 0 1 {name=l196 lab=vss}
T {sign set steers to outp} 1130 2590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2600 0 0 {name=Ninvp5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 2570 0 1 {name=l197 lab=inv5}
C {lab_pin.sym} 1480 2600 0 0 {name=l198 lab=vofs5}
C {lab_pin.sym} 1520 2630 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1520 2600 0 1 {name=l200 lab=vdd}
T {code complement} 1630 2590 0 0 0.2 0.2 {}
C {nfet.sym} 0 2800 0 0 {name=Ninvn5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2770 0 1 {name=l201 lab=inv5}
C {lab_pin.sym} -20 2800 0 0 {name=l202 lab=vofs5}
C {lab_pin.sym} 20 2830 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l204 lab=vss}
T {code complement} 130 2790 0 0 0.2 0.2 {}
C {nfet.sym} 500 2800 0 0 {name=Nhalf model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 2770 0 1 {name=l205 lab=outp}
C {lab_pin.sym} 480 2800 0 0 {name=l206 lab=ibias}
C {lab_pin.sym} 520 2830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 520 2800 0 1 {name=l208 lab=vss}
T {one unit to outp centres code 0} 630 2790 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in00p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in00n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in01p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in01n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=in02p}
C {ipin.sym} -400 200 0 0 {name=p6 lab=in02n}
C {ipin.sym} -400 240 0 0 {name=p7 lab=in10p}
C {ipin.sym} -400 280 0 0 {name=p8 lab=in10n}
C {ipin.sym} -400 320 0 0 {name=p9 lab=in11p}
C {ipin.sym} -400 360 0 0 {name=p10 lab=in11n}
C {ipin.sym} -400 400 0 0 {name=p11 lab=in12p}
C {ipin.sym} -400 440 0 0 {name=p12 lab=in12n}
C {ipin.sym} -400 480 0 0 {name=p13 lab=in20p}
C {ipin.sym} -400 520 0 0 {name=p14 lab=in20n}
C {ipin.sym} -400 560 0 0 {name=p15 lab=in21p}
C {ipin.sym} -400 600 0 0 {name=p16 lab=in21n}
C {ipin.sym} -400 640 0 0 {name=p17 lab=in22p}
C {ipin.sym} -400 680 0 0 {name=p18 lab=in22n}
C {ipin.sym} -400 720 0 0 {name=p19 lab=sel0}
C {ipin.sym} -400 760 0 0 {name=p20 lab=sel1}
C {ipin.sym} -400 800 0 0 {name=p21 lab=sel2}
C {ipin.sym} -400 840 0 0 {name=p22 lab=sel0b}
C {ipin.sym} -400 880 0 0 {name=p23 lab=sel1b}
C {ipin.sym} -400 920 0 0 {name=p24 lab=sel2b}
C {ipin.sym} -400 960 0 0 {name=p25 lab=pos}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=posb}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=t0}
C {ipin.sym} -400 1080 0 0 {name=p28 lab=t1}
C {ipin.sym} -400 1120 0 0 {name=p29 lab=t2}
C {opin.sym} -400 1160 0 0 {name=p30 lab=refp0}
C {opin.sym} -400 1200 0 0 {name=p31 lab=refn0}
C {opin.sym} -400 1240 0 0 {name=p32 lab=refp1}
C {opin.sym} -400 1280 0 0 {name=p33 lab=refn1}
C {opin.sym} -400 1320 0 0 {name=p34 lab=refp2}
C {opin.sym} -400 1360 0 0 {name=p35 lab=refn2}
C {opin.sym} -400 1400 0 0 {name=p36 lab=en0}
C {opin.sym} -400 1440 0 0 {name=p37 lab=en1}
C {opin.sym} -400 1480 0 0 {name=p38 lab=en2}
C {iopin.sym} -400 1520 0 0 {name=p39 lab=vdd}
C {iopin.sym} -400 1560 0 0 {name=p40 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Npass00p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=refp0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=in00p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {mid-rail pass at ss} 130 -10 0 0 0.2 0.2 {}
C {pfet.sym} 500 0 0 0 {name=Npassb00p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=refp0}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=sel0b}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=in00p}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {mid-rail pass at ss} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Npass00n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=refn0}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=in00n}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {mid-rail pass at ss} 1130 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=Npassb00n model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=refn0}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=sel0b}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=in00n}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
T {mid-rail pass at ss} 1630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Npass01p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=refp0}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=in01p}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {mid-rail pass at ss} 130 190 0 0 0.2 0.2 {}
C {pfet.sym} 500 200 0 0 {name=Npassb01p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=refp0}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=sel1b}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=in01p}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vdd}
T {mid-rail pass at ss} 630 190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 200 0 0 {name=Npass01n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=refn0}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=sel1}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=in01n}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
T {mid-rail pass at ss} 1130 190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 200 0 0 {name=Npassb01n model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 170 0 1 {name=l29 lab=refn0}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=sel1b}
C {lab_pin.sym} 1520 230 0 1 {name=l31 lab=in01n}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vdd}
T {mid-rail pass at ss} 1630 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Npass02p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=refp0}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=sel2}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=in02p}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {mid-rail pass at ss} 130 390 0 0 0.2 0.2 {}
C {pfet.sym} 500 400 0 0 {name=Npassb02p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=refp0}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=sel2b}
C {lab_pin.sym} 520 430 0 1 {name=l39 lab=in02p}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vdd}
T {mid-rail pass at ss} 630 390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 400 0 0 {name=Npass02n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=refn0}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=sel2}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=in02n}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vss}
T {mid-rail pass at ss} 1130 390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 400 0 0 {name=Npassb02n model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=refn0}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=sel2b}
C {lab_pin.sym} 1520 430 0 1 {name=l47 lab=in02n}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=vdd}
T {mid-rail pass at ss} 1630 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Npass10p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=refp1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=sel0}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=in10p}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {mid-rail pass at ss} 130 590 0 0 0.2 0.2 {}
C {pfet.sym} 500 600 0 0 {name=Npassb10p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=refp1}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=sel0b}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=in10p}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vdd}
T {mid-rail pass at ss} 630 590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 600 0 0 {name=Npass10n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=refn1}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=sel0}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=in10n}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vss}
T {mid-rail pass at ss} 1130 590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 600 0 0 {name=Npassb10n model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=refn1}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=sel0b}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=in10n}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vdd}
T {mid-rail pass at ss} 1630 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Npass11p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=refp1}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=sel1}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=in11p}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
T {mid-rail pass at ss} 130 790 0 0 0.2 0.2 {}
C {pfet.sym} 500 800 0 0 {name=Npassb11p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=refp1}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=sel1b}
C {lab_pin.sym} 520 830 0 1 {name=l71 lab=in11p}
C {lab_pin.sym} 520 800 0 1 {name=l72 lab=vdd}
T {mid-rail pass at ss} 630 790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 800 0 0 {name=Npass11n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 770 0 1 {name=l73 lab=refn1}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=sel1}
C {lab_pin.sym} 1020 830 0 1 {name=l75 lab=in11n}
C {lab_pin.sym} 1020 800 0 1 {name=l76 lab=vss}
T {mid-rail pass at ss} 1130 790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 800 0 0 {name=Npassb11n model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 770 0 1 {name=l77 lab=refn1}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=sel1b}
C {lab_pin.sym} 1520 830 0 1 {name=l79 lab=in11n}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vdd}
T {mid-rail pass at ss} 1630 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=Npass12p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=refp1}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=sel2}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=in12p}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vss}
T {mid-rail pass at ss} 130 990 0 0 0.2 0.2 {}
C {pfet.sym} 500 1000 0 0 {name=Npassb12p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=refp1}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=sel2b}
C {lab_pin.sym} 520 1030 0 1 {name=l87 lab=in12p}
C {lab_pin.sym} 520 1000 0 1 {name=l88 lab=vdd}
T {mid-rail pass at ss} 630 990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1000 0 0 {name=Npass12n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 970 0 1 {name=l89 lab=refn1}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=sel2}
C {lab_pin.sym} 1020 1030 0 1 {name=l91 lab=in12n}
C {lab_pin.sym} 1020 1000 0 1 {name=l92 lab=vss}
T {mid-rail pass at ss} 1130 990 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1000 0 0 {name=Npassb12n model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 970 0 1 {name=l93 lab=refn1}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=sel2b}
C {lab_pin.sym} 1520 1030 0 1 {name=l95 lab=in12n}
C {lab_pin.sym} 1520 1000 0 1 {name=l96 lab=vdd}
T {mid-rail pass at ss} 1630 990 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Npass20p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=refp2}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=sel0}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=in20p}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {mid-rail pass at ss} 130 1190 0 0 0.2 0.2 {}
C {pfet.sym} 500 1200 0 0 {name=Npassb20p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 1170 0 1 {name=l101 lab=refp2}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=sel0b}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=in20p}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=vdd}
T {mid-rail pass at ss} 630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=Npass20n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 1170 0 1 {name=l105 lab=refn2}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=sel0}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 lab=in20n}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vss}
T {mid-rail pass at ss} 1130 1190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1200 0 0 {name=Npassb20n model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 1170 0 1 {name=l109 lab=refn2}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=sel0b}
C {lab_pin.sym} 1520 1230 0 1 {name=l111 lab=in20n}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vdd}
T {mid-rail pass at ss} 1630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=Npass21p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=refp2}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=sel1}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=in21p}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=vss}
T {mid-rail pass at ss} 130 1390 0 0 0.2 0.2 {}
C {pfet.sym} 500 1400 0 0 {name=Npassb21p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 1370 0 1 {name=l117 lab=refp2}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=sel1b}
C {lab_pin.sym} 520 1430 0 1 {name=l119 lab=in21p}
C {lab_pin.sym} 520 1400 0 1 {name=l120 lab=vdd}
T {mid-rail pass at ss} 630 1390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1400 0 0 {name=Npass21n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 1370 0 1 {name=l121 lab=refn2}
C {lab_pin.sym} 980 1400 0 0 {name=l122 lab=sel1}
C {lab_pin.sym} 1020 1430 0 1 {name=l123 lab=in21n}
C {lab_pin.sym} 1020 1400 0 1 {name=l124 lab=vss}
T {mid-rail pass at ss} 1130 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1400 0 0 {name=Npassb21n model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 1370 0 1 {name=l125 lab=refn2}
C {lab_pin.sym} 1480 1400 0 0 {name=l126 lab=sel1b}
C {lab_pin.sym} 1520 1430 0 1 {name=l127 lab=in21n}
C {lab_pin.sym} 1520 1400 0 1 {name=l128 lab=vdd}
T {mid-rail pass at ss} 1630 1390 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=Npass22p model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=refp2}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=sel2}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=in22p}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vss}
T {mid-rail pass at ss} 130 1590 0 0 0.2 0.2 {}
C {pfet.sym} 500 1600 0 0 {name=Npassb22p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 1570 0 1 {name=l133 lab=refp2}
C {lab_pin.sym} 480 1600 0 0 {name=l134 lab=sel2b}
C {lab_pin.sym} 520 1630 0 1 {name=l135 lab=in22p}
C {lab_pin.sym} 520 1600 0 1 {name=l136 lab=vdd}
T {mid-rail pass at ss} 630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1600 0 0 {name=Npass22n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1020 1570 0 1 {name=l137 lab=refn2}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=sel2}
C {lab_pin.sym} 1020 1630 0 1 {name=l139 lab=in22n}
C {lab_pin.sym} 1020 1600 0 1 {name=l140 lab=vss}
T {mid-rail pass at ss} 1130 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1600 0 0 {name=Npassb22n model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 1570 0 1 {name=l141 lab=refn2}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=sel2b}
C {lab_pin.sym} 1520 1630 0 1 {name=l143 lab=in22n}
C {lab_pin.sym} 1520 1600 0 1 {name=l144 lab=vdd}
T {mid-rail pass at ss} 1630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=Nlow0a model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=en0}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=pos}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=low0a}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {fall within the enable budget} 130 1790 0 0 0.2 0.2 {}
C {nfet.sym} 500 1800 0 0 {name=Nlow0b model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 520 1770 0 1 {name=l149 lab=low0a}
C {lab_pin.sym} 480 1800 0 0 {name=l150 lab=t1}
C {lab_pin.sym} 520 1830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l152 lab=vss}
T {fall within the enable budget} 630 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1800 0 0 {name=Nlow0c model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1020 1770 0 1 {name=l153 lab=en0}
C {lab_pin.sym} 980 1800 0 0 {name=l154 lab=posb}
C {lab_pin.sym} 1020 1830 0 1 {name=l155 lab=low0c}
C {lab_pin.sym} 1020 1800 0 1 {name=l156 lab=vss}
T {fall within the enable budget} 1130 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1800 0 0 {name=Nlow0d model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 1770 0 1 {name=l157 lab=low0c}
C {lab_pin.sym} 1480 1800 0 0 {name=l158 lab=t0}
C {lab_pin.sym} 1520 1830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l160 lab=vss}
T {fall within the enable budget} 1630 1790 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=Nhigh0a model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 1970 0 1 {name=l161 lab=high0}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=pos}
C {lab_pin.sym} 20 2030 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l164 lab=vdd}
T {rise within the enable budget} 130 1990 0 0 0.2 0.2 {}
C {pfet.sym} 500 2000 0 0 {name=Nhigh0b model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 520 1970 0 1 {name=l165 lab=high0}
C {lab_pin.sym} 480 2000 0 0 {name=l166 lab=t1}
C {lab_pin.sym} 520 2030 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 520 2000 0 1 {name=l168 lab=vdd}
T {rise within the enable budget} 630 1990 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2000 0 0 {name=Nhigh0c model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1020 1970 0 1 {name=l169 lab=en0}
C {lab_pin.sym} 980 2000 0 0 {name=l170 lab=posb}
C {lab_pin.sym} 1020 2030 0 1 {name=l171 lab=high0}
C {lab_pin.sym} 1020 2000 0 1 {name=l172 lab=vdd}
T {rise within the enable budget} 1130 1990 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2000 0 0 {name=Nhigh0d model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 1970 0 1 {name=l173 lab=en0}
C {lab_pin.sym} 1480 2000 0 0 {name=l174 lab=t0}
C {lab_pin.sym} 1520 2030 0 1 {name=l175 lab=high0}
C {lab_pin.sym} 1520 2000 0 1 {name=l176 lab=vdd}
T {rise within the enable budget} 1630 1990 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=Nsteer2a model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 2170 0 1 {name=l177 lab=en2}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=pos}
C {lab_pin.sym} 20 2230 0 1 {name=l179 lab=t2}
C {lab_pin.sym} 20 2200 0 1 {name=l180 lab=vss}
T {passes t2 while positive} 130 2190 0 0 0.2 0.2 {}
C {pfet.sym} 500 2200 0 0 {name=Nsteer2b model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 520 2170 0 1 {name=l181 lab=en2}
C {lab_pin.sym} 480 2200 0 0 {name=l182 lab=posb}
C {lab_pin.sym} 520 2230 0 1 {name=l183 lab=t2}
C {lab_pin.sym} 520 2200 0 1 {name=l184 lab=vdd}
T {passes t2 while positive} 630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2200 0 0 {name=Nsteer2c model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 2170 0 1 {name=l185 lab=en2}
C {lab_pin.sym} 980 2200 0 0 {name=l186 lab=posb}
C {lab_pin.sym} 1020 2230 0 1 {name=l187 lab=t1}
C {lab_pin.sym} 1020 2200 0 1 {name=l188 lab=vss}
T {passes t1 while negative} 1130 2190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2200 0 0 {name=Nsteer2d model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1520 2170 0 1 {name=l189 lab=en2}
C {lab_pin.sym} 1480 2200 0 0 {name=l190 lab=pos}
C {lab_pin.sym} 1520 2230 0 1 {name=l191 lab=t1}
C {lab_pin.sym} 1520 2200 0 1 {name=l192 lab=vdd}
T {passes t1 while negative} 1630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=Nlow1a model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=en1}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=en0}
C {lab_pin.sym} 20 2430 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=vss}
T {pulls en1 low} 130 2390 0 0 0.2 0.2 {}
C {nfet.sym} 500 2400 0 0 {name=Nlow1b model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 2370 0 1 {name=l197 lab=en1}
C {lab_pin.sym} 480 2400 0 0 {name=l198 lab=en2}
C {lab_pin.sym} 520 2430 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 520 2400 0 1 {name=l200 lab=vss}
T {pulls en1 low} 630 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2400 0 0 {name=Nhigh1a model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1020 2370 0 1 {name=l201 lab=high1}
C {lab_pin.sym} 980 2400 0 0 {name=l202 lab=en0}
C {lab_pin.sym} 1020 2430 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1020 2400 0 1 {name=l204 lab=vdd}
T {stack of two into the tail switch} 1130 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2400 0 0 {name=Nhigh1b model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1520 2370 0 1 {name=l205 lab=en1}
C {lab_pin.sym} 1480 2400 0 0 {name=l206 lab=en2}
C {lab_pin.sym} 1520 2430 0 1 {name=l207 lab=high1}
C {lab_pin.sym} 1520 2400 0 1 {name=l208 lab=vdd}
T {stack of two into the tail switch} 1630 2390 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=q0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=q0b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=q1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=q1b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=e00}
C {ipin.sym} -400 200 0 0 {name=p6 lab=e01}
C {ipin.sym} -400 240 0 0 {name=p7 lab=e02}
C {ipin.sym} -400 280 0 0 {name=p8 lab=e10}
C {ipin.sym} -400 320 0 0 {name=p9 lab=e11}
C {ipin.sym} -400 360 0 0 {name=p10 lab=e12}
C {ipin.sym} -400 400 0 0 {name=p11 lab=s}
C {ipin.sym} -400 440 0 0 {name=p12 lab=sb}
C {ipin.sym} -400 480 0 0 {name=p13 lab=ckd}
C {ipin.sym} -400 520 0 0 {name=p14 lab=ckdb}
C {opin.sym} -400 560 0 0 {name=p15 lab=qs}
C {opin.sym} -400 600 0 0 {name=p16 lab=qsb}
C {opin.sym} -400 640 0 0 {name=p17 lab=p0}
C {opin.sym} -400 680 0 0 {name=p18 lab=p1}
C {opin.sym} -400 720 0 0 {name=p19 lab=p2}
C {opin.sym} -400 760 0 0 {name=p20 lab=p0b}
C {opin.sym} -400 800 0 0 {name=p21 lab=p1b}
C {opin.sym} -400 840 0 0 {name=p22 lab=p2b}
C {opin.sym} -400 880 0 0 {name=p23 lab=msb}
C {opin.sym} -400 920 0 0 {name=p24 lab=lsb}
C {iopin.sym} -400 960 0 0 {name=p25 lab=vdd}
C {iopin.sym} -400 1000 0 0 {name=p26 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nqpn1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=qpick_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=qstack1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {late candidate bit next to the output} 130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 500 0 0 0 {name=Nqpn2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=qstack1}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=s}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {two-high stack} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Nqpn3 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=qpick_b}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=q0}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=qstack0}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {late candidate bit next to the output} 1130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=Nqpn4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=qstack0}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=sb}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {two-high stack} 1630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=Nqpp1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=qpull}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=s}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {two-high stack} 130 190 0 0 0.2 0.2 {}
C {pfet.sym} 500 200 0 0 {name=Nqpp2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=qpull}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=q1}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vdd}
T {two-high stack} 630 190 0 0 0.2 0.2 {}
C {pfet.sym} 1000 200 0 0 {name=Nqpp3 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=qpick_b}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=sb}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=qpull}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vdd}
T {two-high stack} 1130 190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 200 0 0 {name=Nqpp4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 170 0 1 {name=l29 lab=qpick_b}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=q0}
C {lab_pin.sym} 1520 230 0 1 {name=l31 lab=qpull}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vdd}
T {two-high stack} 1630 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Ne0n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=pick0_b}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=e10}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=estack10}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {two-high stack} 130 390 0 0 0.2 0.2 {}
C {nfet.sym} 500 400 0 0 {name=Ne0n2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=estack10}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=s}
C {lab_pin.sym} 520 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vss}
T {two-high stack} 630 390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 400 0 0 {name=Ne0n3 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=pick0_b}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=e00}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=estack00}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vss}
T {two-high stack} 1130 390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 400 0 0 {name=Ne0n4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=estack00}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=sb}
C {lab_pin.sym} 1520 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=vss}
T {two-high stack} 1630 390 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Ne0p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=epull0}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=s}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {two-high stack} 130 590 0 0 0.2 0.2 {}
C {pfet.sym} 500 600 0 0 {name=Ne0p2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=epull0}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=e10}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vdd}
T {two-high stack} 630 590 0 0 0.2 0.2 {}
C {pfet.sym} 1000 600 0 0 {name=Ne0p3 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=pick0_b}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=epull0}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vdd}
T {two-high stack} 1130 590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 600 0 0 {name=Ne0p4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=pick0_b}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=e00}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=epull0}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vdd}
T {two-high stack} 1630 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Ne1n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=pick1_b}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=e11}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=estack11}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
T {two-high stack} 130 790 0 0 0.2 0.2 {}
C {nfet.sym} 500 800 0 0 {name=Ne1n2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=estack11}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=s}
C {lab_pin.sym} 520 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l72 lab=vss}
T {two-high stack} 630 790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 800 0 0 {name=Ne1n3 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 770 0 1 {name=l73 lab=pick1_b}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=e01}
C {lab_pin.sym} 1020 830 0 1 {name=l75 lab=estack01}
C {lab_pin.sym} 1020 800 0 1 {name=l76 lab=vss}
T {two-high stack} 1130 790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 800 0 0 {name=Ne1n4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 770 0 1 {name=l77 lab=estack01}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=sb}
C {lab_pin.sym} 1520 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vss}
T {two-high stack} 1630 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=Ne1p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=epull1}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=s}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vdd}
T {two-high stack} 130 990 0 0 0.2 0.2 {}
C {pfet.sym} 500 1000 0 0 {name=Ne1p2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=epull1}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=e11}
C {lab_pin.sym} 520 1030 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 520 1000 0 1 {name=l88 lab=vdd}
T {two-high stack} 630 990 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1000 0 0 {name=Ne1p3 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 970 0 1 {name=l89 lab=pick1_b}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=sb}
C {lab_pin.sym} 1020 1030 0 1 {name=l91 lab=epull1}
C {lab_pin.sym} 1020 1000 0 1 {name=l92 lab=vdd}
T {two-high stack} 1130 990 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1000 0 0 {name=Ne1p4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 970 0 1 {name=l93 lab=pick1_b}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=e01}
C {lab_pin.sym} 1520 1030 0 1 {name=l95 lab=epull1}
C {lab_pin.sym} 1520 1000 0 1 {name=l96 lab=vdd}
T {two-high stack} 1630 990 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Ne2n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=pick2_b}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=e12}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=estack12}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {two-high stack} 130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=Ne2n2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 1170 0 1 {name=l101 lab=estack12}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=s}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=vss}
T {two-high stack} 630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=Ne2n3 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 1170 0 1 {name=l105 lab=pick2_b}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=e02}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 lab=estack02}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vss}
T {two-high stack} 1130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1200 0 0 {name=Ne2n4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 1170 0 1 {name=l109 lab=estack02}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=sb}
C {lab_pin.sym} 1520 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vss}
T {two-high stack} 1630 1190 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=Ne2p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=epull2}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=s}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=vdd}
T {two-high stack} 130 1390 0 0 0.2 0.2 {}
C {pfet.sym} 500 1400 0 0 {name=Ne2p2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 1370 0 1 {name=l117 lab=epull2}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=e12}
C {lab_pin.sym} 520 1430 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 520 1400 0 1 {name=l120 lab=vdd}
T {two-high stack} 630 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1400 0 0 {name=Ne2p3 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 1370 0 1 {name=l121 lab=pick2_b}
C {lab_pin.sym} 980 1400 0 0 {name=l122 lab=sb}
C {lab_pin.sym} 1020 1430 0 1 {name=l123 lab=epull2}
C {lab_pin.sym} 1020 1400 0 1 {name=l124 lab=vdd}
T {two-high stack} 1130 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1400 0 0 {name=Ne2p4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 1370 0 1 {name=l125 lab=pick2_b}
C {lab_pin.sym} 1480 1400 0 0 {name=l126 lab=e02}
C {lab_pin.sym} 1520 1430 0 1 {name=l127 lab=epull2}
C {lab_pin.sym} 1520 1400 0 1 {name=l128 lab=vdd}
T {two-high stack} 1630 1390 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=Nqtn1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=qpick}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=q1b}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=qtstack1}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vss}
T {late candidate bit next to the output} 130 1590 0 0 0.2 0.2 {}
C {nfet.sym} 500 1600 0 0 {name=Nqtn2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 1570 0 1 {name=l133 lab=qtstack1}
C {lab_pin.sym} 480 1600 0 0 {name=l134 lab=s}
C {lab_pin.sym} 520 1630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 520 1600 0 1 {name=l136 lab=vss}
T {two-high stack} 630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1600 0 0 {name=Nqtn3 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 1570 0 1 {name=l137 lab=qpick}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=q0b}
C {lab_pin.sym} 1020 1630 0 1 {name=l139 lab=qtstack0}
C {lab_pin.sym} 1020 1600 0 1 {name=l140 lab=vss}
T {late candidate bit next to the output} 1130 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1600 0 0 {name=Nqtn4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 1570 0 1 {name=l141 lab=qtstack0}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=sb}
C {lab_pin.sym} 1520 1630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1520 1600 0 1 {name=l144 lab=vss}
T {two-high stack} 1630 1590 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=Nqtp1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=qtpull}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=s}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vdd}
T {two-high stack} 130 1790 0 0 0.2 0.2 {}
C {pfet.sym} 500 1800 0 0 {name=Nqtp2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 1770 0 1 {name=l149 lab=qtpull}
C {lab_pin.sym} 480 1800 0 0 {name=l150 lab=q1b}
C {lab_pin.sym} 520 1830 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 520 1800 0 1 {name=l152 lab=vdd}
T {two-high stack} 630 1790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1800 0 0 {name=Nqtp3 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 1770 0 1 {name=l153 lab=qpick}
C {lab_pin.sym} 980 1800 0 0 {name=l154 lab=sb}
C {lab_pin.sym} 1020 1830 0 1 {name=l155 lab=qtpull}
C {lab_pin.sym} 1020 1800 0 1 {name=l156 lab=vdd}
T {two-high stack} 1130 1790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1800 0 0 {name=Nqtp4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 1770 0 1 {name=l157 lab=qpick}
C {lab_pin.sym} 1480 1800 0 0 {name=l158 lab=q0b}
C {lab_pin.sym} 1520 1830 0 1 {name=l159 lab=qtpull}
C {lab_pin.sym} 1520 1800 0 1 {name=l160 lab=vdd}
T {two-high stack} 1630 1790 0 0 0.2 0.2 {}
C {nfet.sym} 0 2000 0 0 {name=Nqln1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 1970 0 1 {name=l161 lab=qpick_b}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=ckd}
C {lab_pin.sym} 20 2030 0 1 {name=l163 lab=qheld_b}
C {lab_pin.sym} 20 2000 0 1 {name=l164 lab=vss}
T {pass gate, open while ckd is high} 130 1990 0 0 0.2 0.2 {}
C {pfet.sym} 500 2000 0 0 {name=Nqlp1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 1970 0 1 {name=l165 lab=qpick_b}
C {lab_pin.sym} 480 2000 0 0 {name=l166 lab=ckdb}
C {lab_pin.sym} 520 2030 0 1 {name=l167 lab=qheld_b}
C {lab_pin.sym} 520 2000 0 1 {name=l168 lab=vdd}
T {pass gate, open while ckd is high} 630 1990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2000 0 0 {name=Nqtn5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 1970 0 1 {name=l169 lab=qpick}
C {lab_pin.sym} 980 2000 0 0 {name=l170 lab=ckd}
C {lab_pin.sym} 1020 2030 0 1 {name=l171 lab=qheld}
C {lab_pin.sym} 1020 2000 0 1 {name=l172 lab=vss}
T {pass gate, open while ckd is high} 1130 1990 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2000 0 0 {name=Nqtp5 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 1970 0 1 {name=l173 lab=qpick}
C {lab_pin.sym} 1480 2000 0 0 {name=l174 lab=ckdb}
C {lab_pin.sym} 1520 2030 0 1 {name=l175 lab=qheld}
C {lab_pin.sym} 1520 2000 0 1 {name=l176 lab=vdd}
T {pass gate, open while ckd is high} 1630 1990 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=Nqln3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2170 0 1 {name=l177 lab=qsb}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=qheld}
C {lab_pin.sym} 20 2230 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l180 lab=vss}
T {drives sb of the other decode} 130 2190 0 0 0.2 0.2 {}
C {pfet.sym} 500 2200 0 0 {name=Nqlp3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 2170 0 1 {name=l181 lab=qsb}
C {lab_pin.sym} 480 2200 0 0 {name=l182 lab=qheld}
C {lab_pin.sym} 520 2230 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 520 2200 0 1 {name=l184 lab=vdd}
T {drives sb of the other decode} 630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2200 0 0 {name=Nqln5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 2170 0 1 {name=l185 lab=qs}
C {lab_pin.sym} 980 2200 0 0 {name=l186 lab=qheld_b}
C {lab_pin.sym} 1020 2230 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1020 2200 0 1 {name=l188 lab=vss}
T {drives s of the other decode} 1130 2190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2200 0 0 {name=Nqlp5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 2170 0 1 {name=l189 lab=qs}
C {lab_pin.sym} 1480 2200 0 0 {name=l190 lab=qheld_b}
C {lab_pin.sym} 1520 2230 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1520 2200 0 1 {name=l192 lab=vdd}
T {drives s of the other decode} 1630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=Nqln4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=qsb}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=ckdb}
C {lab_pin.sym} 20 2430 0 1 {name=l195 lab=qheld_b}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=vss}
T {keeper gate, closed while ckd is high} 130 2390 0 0 0.2 0.2 {}
C {pfet.sym} 500 2400 0 0 {name=Nqlp4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2370 0 1 {name=l197 lab=qsb}
C {lab_pin.sym} 480 2400 0 0 {name=l198 lab=ckd}
C {lab_pin.sym} 520 2430 0 1 {name=l199 lab=qheld_b}
C {lab_pin.sym} 520 2400 0 1 {name=l200 lab=vdd}
T {keeper gate, closed while ckd is high} 630 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2400 0 0 {name=Nqtn6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 2370 0 1 {name=l201 lab=qs}
C {lab_pin.sym} 980 2400 0 0 {name=l202 lab=ckdb}
C {lab_pin.sym} 1020 2430 0 1 {name=l203 lab=qheld}
C {lab_pin.sym} 1020 2400 0 1 {name=l204 lab=vss}
T {keeper gate, closed while ckd is high} 1130 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2400 0 0 {name=Nqtp6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2370 0 1 {name=l205 lab=qs}
C {lab_pin.sym} 1480 2400 0 0 {name=l206 lab=ckd}
C {lab_pin.sym} 1520 2430 0 1 {name=l207 lab=qheld}
C {lab_pin.sym} 1520 2400 0 1 {name=l208 lab=vdd}
T {keeper gate, closed while ckd is high} 1630 2390 0 0 0.2 0.2 {}
C {nfet.sym} 0 2600 0 0 {name=Nl0n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 2570 0 1 {name=l209 lab=pick0_b}
C {lab_pin.sym} -20 2600 0 0 {name=l210 lab=ckd}
C {lab_pin.sym} 20 2630 0 1 {name=l211 lab=held0_b}
C {lab_pin.sym} 20 2600 0 1 {name=l212 lab=vss}
T {pass gate, open while ckd is high} 130 2590 0 0 0.2 0.2 {}
C {pfet.sym} 500 2600 0 0 {name=Nl0p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 2570 0 1 {name=l213 lab=pick0_b}
C {lab_pin.sym} 480 2600 0 0 {name=l214 lab=ckdb}
C {lab_pin.sym} 520 2630 0 1 {name=l215 lab=held0_b}
C {lab_pin.sym} 520 2600 0 1 {name=l216 lab=vdd}
T {pass gate, open while ckd is high} 630 2590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2600 0 0 {name=Nl0n2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 2570 0 1 {name=l217 lab=p0}
C {lab_pin.sym} 980 2600 0 0 {name=l218 lab=held0_b}
C {lab_pin.sym} 1020 2630 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1020 2600 0 1 {name=l220 lab=vss}
T {drives two refsels} 1130 2590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2600 0 0 {name=Nl0p2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 2570 0 1 {name=l221 lab=p0}
C {lab_pin.sym} 1480 2600 0 0 {name=l222 lab=held0_b}
C {lab_pin.sym} 1520 2630 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1520 2600 0 1 {name=l224 lab=vdd}
T {drives two refsels} 1630 2590 0 0 0.2 0.2 {}
C {nfet.sym} 0 2800 0 0 {name=Nl0n3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2770 0 1 {name=l225 lab=p0b}
C {lab_pin.sym} -20 2800 0 0 {name=l226 lab=p0}
C {lab_pin.sym} 20 2830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l228 lab=vss}
T {drives two refsels} 130 2790 0 0 0.2 0.2 {}
C {pfet.sym} 500 2800 0 0 {name=Nl0p3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 2770 0 1 {name=l229 lab=p0b}
C {lab_pin.sym} 480 2800 0 0 {name=l230 lab=p0}
C {lab_pin.sym} 520 2830 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 520 2800 0 1 {name=l232 lab=vdd}
T {drives two refsels} 630 2790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2800 0 0 {name=Nl0n4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 2770 0 1 {name=l233 lab=p0b}
C {lab_pin.sym} 980 2800 0 0 {name=l234 lab=ckdb}
C {lab_pin.sym} 1020 2830 0 1 {name=l235 lab=held0_b}
C {lab_pin.sym} 1020 2800 0 1 {name=l236 lab=vss}
T {keeper gate, closed while ckd is high} 1130 2790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2800 0 0 {name=Nl0p4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2770 0 1 {name=l237 lab=p0b}
C {lab_pin.sym} 1480 2800 0 0 {name=l238 lab=ckd}
C {lab_pin.sym} 1520 2830 0 1 {name=l239 lab=held0_b}
C {lab_pin.sym} 1520 2800 0 1 {name=l240 lab=vdd}
T {keeper gate, closed while ckd is high} 1630 2790 0 0 0.2 0.2 {}
C {nfet.sym} 0 3000 0 0 {name=Nl1n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 2970 0 1 {name=l241 lab=pick1_b}
C {lab_pin.sym} -20 3000 0 0 {name=l242 lab=ckd}
C {lab_pin.sym} 20 3030 0 1 {name=l243 lab=held1_b}
C {lab_pin.sym} 20 3000 0 1 {name=l244 lab=vss}
T {pass gate, open while ckd is high} 130 2990 0 0 0.2 0.2 {}
C {pfet.sym} 500 3000 0 0 {name=Nl1p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 2970 0 1 {name=l245 lab=pick1_b}
C {lab_pin.sym} 480 3000 0 0 {name=l246 lab=ckdb}
C {lab_pin.sym} 520 3030 0 1 {name=l247 lab=held1_b}
C {lab_pin.sym} 520 3000 0 1 {name=l248 lab=vdd}
T {pass gate, open while ckd is high} 630 2990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3000 0 0 {name=Nl1n2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 2970 0 1 {name=l249 lab=p1}
C {lab_pin.sym} 980 3000 0 0 {name=l250 lab=held1_b}
C {lab_pin.sym} 1020 3030 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1020 3000 0 1 {name=l252 lab=vss}
T {drives two refsels} 1130 2990 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3000 0 0 {name=Nl1p2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 2970 0 1 {name=l253 lab=p1}
C {lab_pin.sym} 1480 3000 0 0 {name=l254 lab=held1_b}
C {lab_pin.sym} 1520 3030 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1520 3000 0 1 {name=l256 lab=vdd}
T {drives two refsels} 1630 2990 0 0 0.2 0.2 {}
C {nfet.sym} 0 3200 0 0 {name=Nl1n3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 3170 0 1 {name=l257 lab=p1b}
C {lab_pin.sym} -20 3200 0 0 {name=l258 lab=p1}
C {lab_pin.sym} 20 3230 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l260 lab=vss}
T {drives two refsels} 130 3190 0 0 0.2 0.2 {}
C {pfet.sym} 500 3200 0 0 {name=Nl1p3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 3170 0 1 {name=l261 lab=p1b}
C {lab_pin.sym} 480 3200 0 0 {name=l262 lab=p1}
C {lab_pin.sym} 520 3230 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 520 3200 0 1 {name=l264 lab=vdd}
T {drives two refsels} 630 3190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3200 0 0 {name=Nl1n4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3170 0 1 {name=l265 lab=p1b}
C {lab_pin.sym} 980 3200 0 0 {name=l266 lab=ckdb}
C {lab_pin.sym} 1020 3230 0 1 {name=l267 lab=held1_b}
C {lab_pin.sym} 1020 3200 0 1 {name=l268 lab=vss}
T {keeper gate, closed while ckd is high} 1130 3190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3200 0 0 {name=Nl1p4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3170 0 1 {name=l269 lab=p1b}
C {lab_pin.sym} 1480 3200 0 0 {name=l270 lab=ckd}
C {lab_pin.sym} 1520 3230 0 1 {name=l271 lab=held1_b}
C {lab_pin.sym} 1520 3200 0 1 {name=l272 lab=vdd}
T {keeper gate, closed while ckd is high} 1630 3190 0 0 0.2 0.2 {}
C {nfet.sym} 0 3400 0 0 {name=Nl2n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 3370 0 1 {name=l273 lab=pick2_b}
C {lab_pin.sym} -20 3400 0 0 {name=l274 lab=ckd}
C {lab_pin.sym} 20 3430 0 1 {name=l275 lab=held2_b}
C {lab_pin.sym} 20 3400 0 1 {name=l276 lab=vss}
T {pass gate, open while ckd is high} 130 3390 0 0 0.2 0.2 {}
C {pfet.sym} 500 3400 0 0 {name=Nl2p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 3370 0 1 {name=l277 lab=pick2_b}
C {lab_pin.sym} 480 3400 0 0 {name=l278 lab=ckdb}
C {lab_pin.sym} 520 3430 0 1 {name=l279 lab=held2_b}
C {lab_pin.sym} 520 3400 0 1 {name=l280 lab=vdd}
T {pass gate, open while ckd is high} 630 3390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3400 0 0 {name=Nl2n2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 3370 0 1 {name=l281 lab=p2}
C {lab_pin.sym} 980 3400 0 0 {name=l282 lab=held2_b}
C {lab_pin.sym} 1020 3430 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1020 3400 0 1 {name=l284 lab=vss}
T {drives two refsels} 1130 3390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3400 0 0 {name=Nl2p2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 3370 0 1 {name=l285 lab=p2}
C {lab_pin.sym} 1480 3400 0 0 {name=l286 lab=held2_b}
C {lab_pin.sym} 1520 3430 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 1520 3400 0 1 {name=l288 lab=vdd}
T {drives two refsels} 1630 3390 0 0 0.2 0.2 {}
C {nfet.sym} 0 3600 0 0 {name=Nl2n3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 3570 0 1 {name=l289 lab=p2b}
C {lab_pin.sym} -20 3600 0 0 {name=l290 lab=p2}
C {lab_pin.sym} 20 3630 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l292 lab=vss}
T {drives two refsels} 130 3590 0 0 0.2 0.2 {}
C {pfet.sym} 500 3600 0 0 {name=Nl2p3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 3570 0 1 {name=l293 lab=p2b}
C {lab_pin.sym} 480 3600 0 0 {name=l294 lab=p2}
C {lab_pin.sym} 520 3630 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 520 3600 0 1 {name=l296 lab=vdd}
T {drives two refsels} 630 3590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3600 0 0 {name=Nl2n4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3570 0 1 {name=l297 lab=p2b}
C {lab_pin.sym} 980 3600 0 0 {name=l298 lab=ckdb}
C {lab_pin.sym} 1020 3630 0 1 {name=l299 lab=held2_b}
C {lab_pin.sym} 1020 3600 0 1 {name=l300 lab=vss}
T {keeper gate, closed while ckd is high} 1130 3590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3600 0 0 {name=Nl2p4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3570 0 1 {name=l301 lab=p2b}
C {lab_pin.sym} 1480 3600 0 0 {name=l302 lab=ckd}
C {lab_pin.sym} 1520 3630 0 1 {name=l303 lab=held2_b}
C {lab_pin.sym} 1520 3600 0 1 {name=l304 lab=vdd}
T {keeper gate, closed while ckd is high} 1630 3590 0 0 0.2 0.2 {}
C {nfet.sym} 0 3800 0 0 {name=Nmn1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 3770 0 1 {name=l305 lab=msb}
C {lab_pin.sym} -20 3800 0 0 {name=l306 lab=held1_b}
C {lab_pin.sym} 20 3830 0 1 {name=l307 lab=mstack}
C {lab_pin.sym} 20 3800 0 1 {name=l308 lab=vss}
T {two-high stack} 130 3790 0 0 0.2 0.2 {}
C {nfet.sym} 500 3800 0 0 {name=Nmn2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 3770 0 1 {name=l309 lab=msb}
C {lab_pin.sym} 480 3800 0 0 {name=l310 lab=qheld_b}
C {lab_pin.sym} 520 3830 0 1 {name=l311 lab=mstack}
C {lab_pin.sym} 520 3800 0 1 {name=l312 lab=vss}
T {two-high stack} 630 3790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3800 0 0 {name=Nmn3 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 3770 0 1 {name=l313 lab=mstack}
C {lab_pin.sym} 980 3800 0 0 {name=l314 lab=held2_b}
C {lab_pin.sym} 1020 3830 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1020 3800 0 1 {name=l316 lab=vss}
T {two-high stack} 1130 3790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3800 0 0 {name=Nmp1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 3770 0 1 {name=l317 lab=mpull}
C {lab_pin.sym} 1480 3800 0 0 {name=l318 lab=held1_b}
C {lab_pin.sym} 1520 3830 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 1520 3800 0 1 {name=l320 lab=vdd}
T {two-high pull-up} 1630 3790 0 0 0.2 0.2 {}
C {pfet.sym} 0 4000 0 0 {name=Nmp2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 3970 0 1 {name=l321 lab=msb}
C {lab_pin.sym} -20 4000 0 0 {name=l322 lab=qheld_b}
C {lab_pin.sym} 20 4030 0 1 {name=l323 lab=mpull}
C {lab_pin.sym} 20 4000 0 1 {name=l324 lab=vdd}
T {two-high pull-up} 130 3990 0 0 0.2 0.2 {}
C {pfet.sym} 500 4000 0 0 {name=Nmp3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 3970 0 1 {name=l325 lab=msb}
C {lab_pin.sym} 480 4000 0 0 {name=l326 lab=held2_b}
C {lab_pin.sym} 520 4030 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 520 4000 0 1 {name=l328 lab=vdd}
T {single device} 630 3990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 4000 0 0 {name=Nln1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 3970 0 1 {name=l329 lab=lsb}
C {lab_pin.sym} 980 4000 0 0 {name=l330 lab=held0_b}
C {lab_pin.sym} 1020 4030 0 1 {name=l331 lab=lstack0}
C {lab_pin.sym} 1020 4000 0 1 {name=l332 lab=vss}
T {three-high stack} 1130 3990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 4000 0 0 {name=Nln2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 3970 0 1 {name=l333 lab=lsb}
C {lab_pin.sym} 1480 4000 0 0 {name=l334 lab=qheld_b}
C {lab_pin.sym} 1520 4030 0 1 {name=l335 lab=lstack0}
C {lab_pin.sym} 1520 4000 0 1 {name=l336 lab=vss}
T {three-high stack} 1630 3990 0 0 0.2 0.2 {}
C {nfet.sym} 0 4200 0 0 {name=Nln3 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 4170 0 1 {name=l337 lab=lstack0}
C {lab_pin.sym} -20 4200 0 0 {name=l338 lab=held2_b}
C {lab_pin.sym} 20 4230 0 1 {name=l339 lab=lstack2}
C {lab_pin.sym} 20 4200 0 1 {name=l340 lab=vss}
T {three-high stack} 130 4190 0 0 0.2 0.2 {}
C {nfet.sym} 500 4200 0 0 {name=Nln4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 4170 0 1 {name=l341 lab=lstack0}
C {lab_pin.sym} 480 4200 0 0 {name=l342 lab=qheld}
C {lab_pin.sym} 520 4230 0 1 {name=l343 lab=lstack2}
C {lab_pin.sym} 520 4200 0 1 {name=l344 lab=vss}
T {three-high stack} 630 4190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 4200 0 0 {name=Nln5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 4170 0 1 {name=l345 lab=lstack2}
C {lab_pin.sym} 980 4200 0 0 {name=l346 lab=held1_b}
C {lab_pin.sym} 1020 4230 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 1020 4200 0 1 {name=l348 lab=vss}
T {three-high stack} 1130 4190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 4200 0 0 {name=Nlp1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 4170 0 1 {name=l349 lab=lpull0}
C {lab_pin.sym} 1480 4200 0 0 {name=l350 lab=held0_b}
C {lab_pin.sym} 1520 4230 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 1520 4200 0 1 {name=l352 lab=vdd}
T {two-high pull-up} 1630 4190 0 0 0.2 0.2 {}
C {pfet.sym} 0 4400 0 0 {name=Nlp2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 4370 0 1 {name=l353 lab=lsb}
C {lab_pin.sym} -20 4400 0 0 {name=l354 lab=qheld_b}
C {lab_pin.sym} 20 4430 0 1 {name=l355 lab=lpull0}
C {lab_pin.sym} 20 4400 0 1 {name=l356 lab=vdd}
T {two-high pull-up} 130 4390 0 0 0.2 0.2 {}
C {pfet.sym} 500 4400 0 0 {name=Nlp3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 4370 0 1 {name=l357 lab=lsb}
C {lab_pin.sym} 480 4400 0 0 {name=l358 lab=held1_b}
C {lab_pin.sym} 520 4430 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 520 4400 0 1 {name=l360 lab=vdd}
T {single device} 630 4390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 4400 0 0 {name=Nlp4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1020 4370 0 1 {name=l361 lab=lpull2}
C {lab_pin.sym} 980 4400 0 0 {name=l362 lab=held2_b}
C {lab_pin.sym} 1020 4430 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 1020 4400 0 1 {name=l364 lab=vdd}
T {two-high pull-up} 1130 4390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 4400 0 0 {name=Nlp5 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1520 4370 0 1 {name=l365 lab=lsb}
C {lab_pin.sym} 1480 4400 0 0 {name=l366 lab=qheld}
C {lab_pin.sym} 1520 4430 0 1 {name=l367 lab=lpull2}
C {lab_pin.sym} 1520 4400 0 1 {name=l368 lab=vdd}
T {two-high pull-up} 1630 4390 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in}
C {ipin.sym} -400 80 0 0 {name=p3 lab=qp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=qn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=pi0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pi1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pi2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=pi3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=pi4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=pi5}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ibias}
C {opin.sym} -400 440 0 0 {name=p12 lab=outp}
C {opin.sym} -400 480 0 0 {name=p13 lab=outn}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nbias model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {mirror diode, 5 uA a fin for tail headroom} 130 -10 0 0 0.2 0.2 {}
C {pfet.sym} 500 0 0 0 {name=Npi0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=pi0b}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=pi0}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {static code inverter} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Npi0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=pi0b}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=pi0}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {static code inverter} 1130 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=Npi1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=pi1b}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=pi1}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
T {static code inverter} 1630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Npi1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=pi1b}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=pi1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {static code inverter} 130 190 0 0 0.2 0.2 {}
C {pfet.sym} 500 200 0 0 {name=Npi2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=pi2b}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=pi2}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vdd}
T {static code inverter} 630 190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 200 0 0 {name=Npi2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=pi2b}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=pi2}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
T {static code inverter} 1130 190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 200 0 0 {name=Npi3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 0 1 {name=l29 lab=pi3b}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=pi3}
C {lab_pin.sym} 1520 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vdd}
T {static code inverter} 1630 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Npi3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=pi3b}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=pi3}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {static code inverter} 130 390 0 0 0.2 0.2 {}
C {pfet.sym} 500 400 0 0 {name=Npi4p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=pi4b}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=pi4}
C {lab_pin.sym} 520 430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vdd}
T {static code inverter} 630 390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 400 0 0 {name=Npi4n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=pi4b}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=pi4}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vss}
T {static code inverter} 1130 390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 400 0 0 {name=Npi5p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=pi5b}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=pi5}
C {lab_pin.sym} 1520 430 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=vdd}
T {static code inverter} 1630 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Npi5n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=pi5b}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=pi5}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {static code inverter} 130 590 0 0 0.2 0.2 {}
C {nfet.sym} 500 600 0 0 {name=Nsign1n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=ip}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=pi5b}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=isp}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vss}
T {sign mux, low R into the pair gates} 630 590 0 0 0.2 0.2 {}
C {pfet.sym} 1000 600 0 0 {name=Nsign1p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=ip}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=pi5}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=isp}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vdd}
T {sign mux, low R into the pair gates} 1130 590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 600 0 0 {name=Nsign2n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=in}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=pi5}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=isp}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vss}
T {sign mux, low R into the pair gates} 1630 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Nsign2p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=in}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=pi5b}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=isp}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
T {sign mux, low R into the pair gates} 130 790 0 0 0.2 0.2 {}
C {nfet.sym} 500 800 0 0 {name=Nsign3n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=in}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=pi5b}
C {lab_pin.sym} 520 830 0 1 {name=l71 lab=isn}
C {lab_pin.sym} 520 800 0 1 {name=l72 lab=vss}
T {sign mux, low R into the pair gates} 630 790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 800 0 0 {name=Nsign3p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1020 770 0 1 {name=l73 lab=in}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=pi5}
C {lab_pin.sym} 1020 830 0 1 {name=l75 lab=isn}
C {lab_pin.sym} 1020 800 0 1 {name=l76 lab=vdd}
T {sign mux, low R into the pair gates} 1130 790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 800 0 0 {name=Nsign4n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1520 770 0 1 {name=l77 lab=ip}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=pi5}
C {lab_pin.sym} 1520 830 0 1 {name=l79 lab=isn}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vss}
T {sign mux, low R into the pair gates} 1630 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=Nsign4p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=ip}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=pi5b}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=isn}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vdd}
T {sign mux, low R into the pair gates} 130 990 0 0 0.2 0.2 {}
C {nfet.sym} 500 1000 0 0 {name=Nsign5n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=qp}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=pi5b}
C {lab_pin.sym} 520 1030 0 1 {name=l87 lab=qsp}
C {lab_pin.sym} 520 1000 0 1 {name=l88 lab=vss}
T {sign mux, low R into the pair gates} 630 990 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1000 0 0 {name=Nsign5p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1020 970 0 1 {name=l89 lab=qp}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=pi5}
C {lab_pin.sym} 1020 1030 0 1 {name=l91 lab=qsp}
C {lab_pin.sym} 1020 1000 0 1 {name=l92 lab=vdd}
T {sign mux, low R into the pair gates} 1130 990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1000 0 0 {name=Nsign6n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1520 970 0 1 {name=l93 lab=qn}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=pi5}
C {lab_pin.sym} 1520 1030 0 1 {name=l95 lab=qsp}
C {lab_pin.sym} 1520 1000 0 1 {name=l96 lab=vss}
T {sign mux, low R into the pair gates} 1630 990 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=Nsign6p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=qn}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=pi5b}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=qsp}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vdd}
T {sign mux, low R into the pair gates} 130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=Nsign7n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 520 1170 0 1 {name=l101 lab=qn}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=pi5b}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=qsn}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=vss}
T {sign mux, low R into the pair gates} 630 1190 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=Nsign7p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1020 1170 0 1 {name=l105 lab=qn}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=pi5}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 lab=qsn}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vdd}
T {sign mux, low R into the pair gates} 1130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1200 0 0 {name=Nsign8n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1520 1170 0 1 {name=l109 lab=qp}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=pi5}
C {lab_pin.sym} 1520 1230 0 1 {name=l111 lab=qsn}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vss}
T {sign mux, low R into the pair gates} 1630 1190 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=Nsign8p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=qp}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=pi5b}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=qsn}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=vdd}
T {sign mux, low R into the pair gates} 130 1390 0 0 0.2 0.2 {}
C {nfet.sym} 500 1400 0 0 {name=Nquad1n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 520 1370 0 1 {name=l117 lab=isp}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=pi4b}
C {lab_pin.sym} 520 1430 0 1 {name=l119 lab=ap}
C {lab_pin.sym} 520 1400 0 1 {name=l120 lab=vss}
T {quadrant mux, low R into the pair gates} 630 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1400 0 0 {name=Nquad1p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1020 1370 0 1 {name=l121 lab=isp}
C {lab_pin.sym} 980 1400 0 0 {name=l122 lab=pi4}
C {lab_pin.sym} 1020 1430 0 1 {name=l123 lab=ap}
C {lab_pin.sym} 1020 1400 0 1 {name=l124 lab=vdd}
T {quadrant mux, low R into the pair gates} 1130 1390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1400 0 0 {name=Nquad2n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1520 1370 0 1 {name=l125 lab=qsp}
C {lab_pin.sym} 1480 1400 0 0 {name=l126 lab=pi4}
C {lab_pin.sym} 1520 1430 0 1 {name=l127 lab=ap}
C {lab_pin.sym} 1520 1400 0 1 {name=l128 lab=vss}
T {quadrant mux, low R into the pair gates} 1630 1390 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=Nquad2p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=qsp}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=pi4b}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=ap}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vdd}
T {quadrant mux, low R into the pair gates} 130 1590 0 0 0.2 0.2 {}
C {nfet.sym} 500 1600 0 0 {name=Nquad3n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 520 1570 0 1 {name=l133 lab=isn}
C {lab_pin.sym} 480 1600 0 0 {name=l134 lab=pi4b}
C {lab_pin.sym} 520 1630 0 1 {name=l135 lab=an}
C {lab_pin.sym} 520 1600 0 1 {name=l136 lab=vss}
T {quadrant mux, low R into the pair gates} 630 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1600 0 0 {name=Nquad3p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1020 1570 0 1 {name=l137 lab=isn}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=pi4}
C {lab_pin.sym} 1020 1630 0 1 {name=l139 lab=an}
C {lab_pin.sym} 1020 1600 0 1 {name=l140 lab=vdd}
T {quadrant mux, low R into the pair gates} 1130 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1600 0 0 {name=Nquad4n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1520 1570 0 1 {name=l141 lab=qsn}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=pi4}
C {lab_pin.sym} 1520 1630 0 1 {name=l143 lab=an}
C {lab_pin.sym} 1520 1600 0 1 {name=l144 lab=vss}
T {quadrant mux, low R into the pair gates} 1630 1590 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=Nquad4p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=qsn}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=pi4b}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=an}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vdd}
T {quadrant mux, low R into the pair gates} 130 1790 0 0 0.2 0.2 {}
C {nfet.sym} 500 1800 0 0 {name=Nquad5n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 520 1770 0 1 {name=l149 lab=qsp}
C {lab_pin.sym} 480 1800 0 0 {name=l150 lab=pi4b}
C {lab_pin.sym} 520 1830 0 1 {name=l151 lab=bp}
C {lab_pin.sym} 520 1800 0 1 {name=l152 lab=vss}
T {quadrant mux, low R into the pair gates} 630 1790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1800 0 0 {name=Nquad5p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1020 1770 0 1 {name=l153 lab=qsp}
C {lab_pin.sym} 980 1800 0 0 {name=l154 lab=pi4}
C {lab_pin.sym} 1020 1830 0 1 {name=l155 lab=bp}
C {lab_pin.sym} 1020 1800 0 1 {name=l156 lab=vdd}
T {quadrant mux, low R into the pair gates} 1130 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1800 0 0 {name=Nquad6n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1520 1770 0 1 {name=l157 lab=isn}
C {lab_pin.sym} 1480 1800 0 0 {name=l158 lab=pi4}
C {lab_pin.sym} 1520 1830 0 1 {name=l159 lab=bp}
C {lab_pin.sym} 1520 1800 0 1 {name=l160 lab=vss}
T {quadrant mux, low R into the pair gates} 1630 1790 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=Nquad6p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 1970 0 1 {name=l161 lab=isn}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=pi4b}
C {lab_pin.sym} 20 2030 0 1 {name=l163 lab=bp}
C {lab_pin.sym} 20 2000 0 1 {name=l164 lab=vdd}
T {quadrant mux, low R into the pair gates} 130 1990 0 0 0.2 0.2 {}
C {nfet.sym} 500 2000 0 0 {name=Nquad7n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 520 1970 0 1 {name=l165 lab=qsn}
C {lab_pin.sym} 480 2000 0 0 {name=l166 lab=pi4b}
C {lab_pin.sym} 520 2030 0 1 {name=l167 lab=bn}
C {lab_pin.sym} 520 2000 0 1 {name=l168 lab=vss}
T {quadrant mux, low R into the pair gates} 630 1990 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2000 0 0 {name=Nquad7p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1020 1970 0 1 {name=l169 lab=qsn}
C {lab_pin.sym} 980 2000 0 0 {name=l170 lab=pi4}
C {lab_pin.sym} 1020 2030 0 1 {name=l171 lab=bn}
C {lab_pin.sym} 1020 2000 0 1 {name=l172 lab=vdd}
T {quadrant mux, low R into the pair gates} 1130 1990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2000 0 0 {name=Nquad8n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1520 1970 0 1 {name=l173 lab=isp}
C {lab_pin.sym} 1480 2000 0 0 {name=l174 lab=pi4}
C {lab_pin.sym} 1520 2030 0 1 {name=l175 lab=bn}
C {lab_pin.sym} 1520 2000 0 1 {name=l176 lab=vss}
T {quadrant mux, low R into the pair gates} 1630 1990 0 0 0.2 0.2 {}
C {pfet.sym} 0 2200 0 0 {name=Nquad8p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 2170 0 1 {name=l177 lab=isp}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=pi4b}
C {lab_pin.sym} 20 2230 0 1 {name=l179 lab=bn}
C {lab_pin.sym} 20 2200 0 1 {name=l180 lab=vdd}
T {quadrant mux, low R into the pair gates} 130 2190 0 0 0.2 0.2 {}
C {res.sym} 500 2200 0 0 {name=Routp value="\{300*rscale\}" m=1}
C {lab_pin.sym} 500 2170 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 500 2230 0 0 {name=l182 lab=outp}
T {0.36 V drop, 0.51 V common mode} 630 2190 0 0 0.2 0.2 {}
C {res.sym} 1000 2200 0 0 {name=Routn value="\{300*rscale\}" m=1}
C {lab_pin.sym} 1000 2170 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1000 2230 0 0 {name=l184 lab=outn}
T {0.36 V drop, 0.51 V common mode} 1130 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2200 0 0 {name=Napair model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 2170 0 1 {name=l185 lab=outn}
C {lab_pin.sym} 1480 2200 0 0 {name=l186 lab=ap}
C {lab_pin.sym} 1520 2230 0 1 {name=l187 lab=tailc}
C {lab_pin.sym} 1520 2200 0 1 {name=l188 lab=vss}
T {8 fins a unit in every slice for even weights} 1630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=Nanpair model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 2370 0 1 {name=l189 lab=outp}
C {lab_pin.sym} -20 2400 0 0 {name=l190 lab=an}
C {lab_pin.sym} 20 2430 0 1 {name=l191 lab=tailc}
C {lab_pin.sym} 20 2400 0 1 {name=l192 lab=vss}
T {8 fins a unit in every slice for even weights} 130 2390 0 0 0.2 0.2 {}
C {nfet.sym} 500 2400 0 0 {name=Nunit model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 520 2370 0 1 {name=l193 lab=tailc}
C {lab_pin.sym} 480 2400 0 0 {name=l194 lab=ibias}
C {lab_pin.sym} 520 2430 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 520 2400 0 1 {name=l196 lab=vss}
T {constant A unit, 80 uA} 630 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2400 0 0 {name=Nappair0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 2370 0 1 {name=l197 lab=outn}
C {lab_pin.sym} 980 2400 0 0 {name=l198 lab=ap}
C {lab_pin.sym} 1020 2430 0 1 {name=l199 lab=taila0}
C {lab_pin.sym} 1020 2400 0 1 {name=l200 lab=vss}
T {8 fins a unit in every slice for even weights} 1130 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2400 0 0 {name=Nanpair0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 2370 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 1480 2400 0 0 {name=l202 lab=an}
C {lab_pin.sym} 1520 2430 0 1 {name=l203 lab=taila0}
C {lab_pin.sym} 1520 2400 0 1 {name=l204 lab=vss}
T {8 fins a unit in every slice for even weights} 1630 2390 0 0 0.2 0.2 {}
C {nfet.sym} 0 2600 0 0 {name=Nunita0 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 2570 0 1 {name=l205 lab=taila0}
C {lab_pin.sym} -20 2600 0 0 {name=l206 lab=gatea0}
C {lab_pin.sym} 20 2630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l208 lab=vss}
T {A weight 1, 80 uA} 130 2590 0 0 0.2 0.2 {}
C {pfet.sym} 500 2600 0 0 {name=Nswitcha0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 2570 0 1 {name=l209 lab=ibias}
C {lab_pin.sym} 480 2600 0 0 {name=l210 lab=pi0}
C {lab_pin.sym} 520 2630 0 1 {name=l211 lab=gatea0}
C {lab_pin.sym} 520 2600 0 1 {name=l212 lab=vdd}
T {passes the bias while pi0 is low} 630 2590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2600 0 0 {name=Nswitcha0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 2570 0 1 {name=l213 lab=gatea0}
C {lab_pin.sym} 980 2600 0 0 {name=l214 lab=pi0}
C {lab_pin.sym} 1020 2630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1020 2600 0 1 {name=l216 lab=vss}
T {grounds the unit gate} 1130 2590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2600 0 0 {name=Nbppair0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 2570 0 1 {name=l217 lab=outn}
C {lab_pin.sym} 1480 2600 0 0 {name=l218 lab=bp}
C {lab_pin.sym} 1520 2630 0 1 {name=l219 lab=tailb0}
C {lab_pin.sym} 1520 2600 0 1 {name=l220 lab=vss}
T {8 fins a unit in every slice for even weights} 1630 2590 0 0 0.2 0.2 {}
C {nfet.sym} 0 2800 0 0 {name=Nbnpair0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 2770 0 1 {name=l221 lab=outp}
C {lab_pin.sym} -20 2800 0 0 {name=l222 lab=bn}
C {lab_pin.sym} 20 2830 0 1 {name=l223 lab=tailb0}
C {lab_pin.sym} 20 2800 0 1 {name=l224 lab=vss}
T {8 fins a unit in every slice for even weights} 130 2790 0 0 0.2 0.2 {}
C {nfet.sym} 500 2800 0 0 {name=Nunitb0 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 520 2770 0 1 {name=l225 lab=tailb0}
C {lab_pin.sym} 480 2800 0 0 {name=l226 lab=gateb0}
C {lab_pin.sym} 520 2830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 520 2800 0 1 {name=l228 lab=vss}
T {B weight 1, 80 uA} 630 2790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2800 0 0 {name=Nswitchb0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 2770 0 1 {name=l229 lab=ibias}
C {lab_pin.sym} 980 2800 0 0 {name=l230 lab=pi0b}
C {lab_pin.sym} 1020 2830 0 1 {name=l231 lab=gateb0}
C {lab_pin.sym} 1020 2800 0 1 {name=l232 lab=vdd}
T {passes the bias while pi0 is high} 1130 2790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2800 0 0 {name=Nswitchb0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 2770 0 1 {name=l233 lab=gateb0}
C {lab_pin.sym} 1480 2800 0 0 {name=l234 lab=pi0b}
C {lab_pin.sym} 1520 2830 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1520 2800 0 1 {name=l236 lab=vss}
T {grounds the unit gate} 1630 2790 0 0 0.2 0.2 {}
C {nfet.sym} 0 3000 0 0 {name=Nappair1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 2970 0 1 {name=l237 lab=outn}
C {lab_pin.sym} -20 3000 0 0 {name=l238 lab=ap}
C {lab_pin.sym} 20 3030 0 1 {name=l239 lab=taila1}
C {lab_pin.sym} 20 3000 0 1 {name=l240 lab=vss}
T {8 fins a unit in every slice for even weights} 130 2990 0 0 0.2 0.2 {}
C {nfet.sym} 500 3000 0 0 {name=Nanpair1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 520 2970 0 1 {name=l241 lab=outp}
C {lab_pin.sym} 480 3000 0 0 {name=l242 lab=an}
C {lab_pin.sym} 520 3030 0 1 {name=l243 lab=taila1}
C {lab_pin.sym} 520 3000 0 1 {name=l244 lab=vss}
T {8 fins a unit in every slice for even weights} 630 2990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3000 0 0 {name=Nunita1 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1020 2970 0 1 {name=l245 lab=taila1}
C {lab_pin.sym} 980 3000 0 0 {name=l246 lab=gatea1}
C {lab_pin.sym} 1020 3030 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1020 3000 0 1 {name=l248 lab=vss}
T {A weight 2, 160 uA} 1130 2990 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3000 0 0 {name=Nswitcha1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 2970 0 1 {name=l249 lab=ibias}
C {lab_pin.sym} 1480 3000 0 0 {name=l250 lab=pi1}
C {lab_pin.sym} 1520 3030 0 1 {name=l251 lab=gatea1}
C {lab_pin.sym} 1520 3000 0 1 {name=l252 lab=vdd}
T {passes the bias while pi1 is low} 1630 2990 0 0 0.2 0.2 {}
C {nfet.sym} 0 3200 0 0 {name=Nswitcha1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 3170 0 1 {name=l253 lab=gatea1}
C {lab_pin.sym} -20 3200 0 0 {name=l254 lab=pi1}
C {lab_pin.sym} 20 3230 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l256 lab=vss}
T {grounds the unit gate} 130 3190 0 0 0.2 0.2 {}
C {nfet.sym} 500 3200 0 0 {name=Nbppair1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 520 3170 0 1 {name=l257 lab=outn}
C {lab_pin.sym} 480 3200 0 0 {name=l258 lab=bp}
C {lab_pin.sym} 520 3230 0 1 {name=l259 lab=tailb1}
C {lab_pin.sym} 520 3200 0 1 {name=l260 lab=vss}
T {8 fins a unit in every slice for even weights} 630 3190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3200 0 0 {name=Nbnpair1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1020 3170 0 1 {name=l261 lab=outp}
C {lab_pin.sym} 980 3200 0 0 {name=l262 lab=bn}
C {lab_pin.sym} 1020 3230 0 1 {name=l263 lab=tailb1}
C {lab_pin.sym} 1020 3200 0 1 {name=l264 lab=vss}
T {8 fins a unit in every slice for even weights} 1130 3190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3200 0 0 {name=Nunitb1 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1520 3170 0 1 {name=l265 lab=tailb1}
C {lab_pin.sym} 1480 3200 0 0 {name=l266 lab=gateb1}
C {lab_pin.sym} 1520 3230 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1520 3200 0 1 {name=l268 lab=vss}
T {B weight 2, 160 uA} 1630 3190 0 0 0.2 0.2 {}
C {pfet.sym} 0 3400 0 0 {name=Nswitchb1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 3370 0 1 {name=l269 lab=ibias}
C {lab_pin.sym} -20 3400 0 0 {name=l270 lab=pi1b}
C {lab_pin.sym} 20 3430 0 1 {name=l271 lab=gateb1}
C {lab_pin.sym} 20 3400 0 1 {name=l272 lab=vdd}
T {passes the bias while pi1 is high} 130 3390 0 0 0.2 0.2 {}
C {nfet.sym} 500 3400 0 0 {name=Nswitchb1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 3370 0 1 {name=l273 lab=gateb1}
C {lab_pin.sym} 480 3400 0 0 {name=l274 lab=pi1b}
C {lab_pin.sym} 520 3430 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 520 3400 0 1 {name=l276 lab=vss}
T {grounds the unit gate} 630 3390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3400 0 0 {name=Nappair2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1020 3370 0 1 {name=l277 lab=outn}
C {lab_pin.sym} 980 3400 0 0 {name=l278 lab=ap}
C {lab_pin.sym} 1020 3430 0 1 {name=l279 lab=taila2}
C {lab_pin.sym} 1020 3400 0 1 {name=l280 lab=vss}
T {8 fins a unit in every slice for even weights} 1130 3390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3400 0 0 {name=Nanpair2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1520 3370 0 1 {name=l281 lab=outp}
C {lab_pin.sym} 1480 3400 0 0 {name=l282 lab=an}
C {lab_pin.sym} 1520 3430 0 1 {name=l283 lab=taila2}
C {lab_pin.sym} 1520 3400 0 1 {name=l284 lab=vss}
T {8 fins a unit in every slice for even weights} 1630 3390 0 0 0.2 0.2 {}
C {nfet.sym} 0 3600 0 0 {name=Nunita2 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 20 3570 0 1 {name=l285 lab=taila2}
C {lab_pin.sym} -20 3600 0 0 {name=l286 lab=gatea2}
C {lab_pin.sym} 20 3630 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l288 lab=vss}
T {A weight 4, 320 uA} 130 3590 0 0 0.2 0.2 {}
C {pfet.sym} 500 3600 0 0 {name=Nswitcha2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 3570 0 1 {name=l289 lab=ibias}
C {lab_pin.sym} 480 3600 0 0 {name=l290 lab=pi2}
C {lab_pin.sym} 520 3630 0 1 {name=l291 lab=gatea2}
C {lab_pin.sym} 520 3600 0 1 {name=l292 lab=vdd}
T {passes the bias while pi2 is low} 630 3590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3600 0 0 {name=Nswitcha2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 3570 0 1 {name=l293 lab=gatea2}
C {lab_pin.sym} 980 3600 0 0 {name=l294 lab=pi2}
C {lab_pin.sym} 1020 3630 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1020 3600 0 1 {name=l296 lab=vss}
T {grounds the unit gate} 1130 3590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3600 0 0 {name=Nbppair2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1520 3570 0 1 {name=l297 lab=outn}
C {lab_pin.sym} 1480 3600 0 0 {name=l298 lab=bp}
C {lab_pin.sym} 1520 3630 0 1 {name=l299 lab=tailb2}
C {lab_pin.sym} 1520 3600 0 1 {name=l300 lab=vss}
T {8 fins a unit in every slice for even weights} 1630 3590 0 0 0.2 0.2 {}
C {nfet.sym} 0 3800 0 0 {name=Nbnpair2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 3770 0 1 {name=l301 lab=outp}
C {lab_pin.sym} -20 3800 0 0 {name=l302 lab=bn}
C {lab_pin.sym} 20 3830 0 1 {name=l303 lab=tailb2}
C {lab_pin.sym} 20 3800 0 1 {name=l304 lab=vss}
T {8 fins a unit in every slice for even weights} 130 3790 0 0 0.2 0.2 {}
C {nfet.sym} 500 3800 0 0 {name=Nunitb2 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 520 3770 0 1 {name=l305 lab=tailb2}
C {lab_pin.sym} 480 3800 0 0 {name=l306 lab=gateb2}
C {lab_pin.sym} 520 3830 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 520 3800 0 1 {name=l308 lab=vss}
T {B weight 4, 320 uA} 630 3790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3800 0 0 {name=Nswitchb2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 3770 0 1 {name=l309 lab=ibias}
C {lab_pin.sym} 980 3800 0 0 {name=l310 lab=pi2b}
C {lab_pin.sym} 1020 3830 0 1 {name=l311 lab=gateb2}
C {lab_pin.sym} 1020 3800 0 1 {name=l312 lab=vdd}
T {passes the bias while pi2 is high} 1130 3790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3800 0 0 {name=Nswitchb2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 3770 0 1 {name=l313 lab=gateb2}
C {lab_pin.sym} 1480 3800 0 0 {name=l314 lab=pi2b}
C {lab_pin.sym} 1520 3830 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1520 3800 0 1 {name=l316 lab=vss}
T {grounds the unit gate} 1630 3790 0 0 0.2 0.2 {}
C {nfet.sym} 0 4000 0 0 {name=Nappair3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 20 3970 0 1 {name=l317 lab=outn}
C {lab_pin.sym} -20 4000 0 0 {name=l318 lab=ap}
C {lab_pin.sym} 20 4030 0 1 {name=l319 lab=taila3}
C {lab_pin.sym} 20 4000 0 1 {name=l320 lab=vss}
T {8 fins a unit in every slice for even weights} 130 3990 0 0 0.2 0.2 {}
C {nfet.sym} 500 4000 0 0 {name=Nanpair3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 520 3970 0 1 {name=l321 lab=outp}
C {lab_pin.sym} 480 4000 0 0 {name=l322 lab=an}
C {lab_pin.sym} 520 4030 0 1 {name=l323 lab=taila3}
C {lab_pin.sym} 520 4000 0 1 {name=l324 lab=vss}
T {8 fins a unit in every slice for even weights} 630 3990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 4000 0 0 {name=Nunita3 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1020 3970 0 1 {name=l325 lab=taila3}
C {lab_pin.sym} 980 4000 0 0 {name=l326 lab=gatea3}
C {lab_pin.sym} 1020 4030 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1020 4000 0 1 {name=l328 lab=vss}
T {A weight 8, 640 uA} 1130 3990 0 0 0.2 0.2 {}
C {pfet.sym} 1500 4000 0 0 {name=Nswitcha3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 3970 0 1 {name=l329 lab=ibias}
C {lab_pin.sym} 1480 4000 0 0 {name=l330 lab=pi3}
C {lab_pin.sym} 1520 4030 0 1 {name=l331 lab=gatea3}
C {lab_pin.sym} 1520 4000 0 1 {name=l332 lab=vdd}
T {passes the bias while pi3 is low} 1630 3990 0 0 0.2 0.2 {}
C {nfet.sym} 0 4200 0 0 {name=Nswitcha3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 4170 0 1 {name=l333 lab=gatea3}
C {lab_pin.sym} -20 4200 0 0 {name=l334 lab=pi3}
C {lab_pin.sym} 20 4230 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 20 4200 0 1 {name=l336 lab=vss}
T {grounds the unit gate} 130 4190 0 0 0.2 0.2 {}
C {nfet.sym} 500 4200 0 0 {name=Nbppair3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 520 4170 0 1 {name=l337 lab=outn}
C {lab_pin.sym} 480 4200 0 0 {name=l338 lab=bp}
C {lab_pin.sym} 520 4230 0 1 {name=l339 lab=tailb3}
C {lab_pin.sym} 520 4200 0 1 {name=l340 lab=vss}
T {8 fins a unit in every slice for even weights} 630 4190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 4200 0 0 {name=Nbnpair3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1020 4170 0 1 {name=l341 lab=outp}
C {lab_pin.sym} 980 4200 0 0 {name=l342 lab=bn}
C {lab_pin.sym} 1020 4230 0 1 {name=l343 lab=tailb3}
C {lab_pin.sym} 1020 4200 0 1 {name=l344 lab=vss}
T {8 fins a unit in every slice for even weights} 1130 4190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 4200 0 0 {name=Nunitb3 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1520 4170 0 1 {name=l345 lab=tailb3}
C {lab_pin.sym} 1480 4200 0 0 {name=l346 lab=gateb3}
C {lab_pin.sym} 1520 4230 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 1520 4200 0 1 {name=l348 lab=vss}
T {B weight 8, 640 uA} 1630 4190 0 0 0.2 0.2 {}
C {pfet.sym} 0 4400 0 0 {name=Nswitchb3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 4370 0 1 {name=l349 lab=ibias}
C {lab_pin.sym} -20 4400 0 0 {name=l350 lab=pi3b}
C {lab_pin.sym} 20 4430 0 1 {name=l351 lab=gateb3}
C {lab_pin.sym} 20 4400 0 1 {name=l352 lab=vdd}
T {passes the bias while pi3 is high} 130 4390 0 0 0.2 0.2 {}
C {nfet.sym} 500 4400 0 0 {name=Nswitchb3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 4370 0 1 {name=l353 lab=gateb3}
C {lab_pin.sym} 480 4400 0 0 {name=l354 lab=pi3b}
C {lab_pin.sym} 520 4430 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 520 4400 0 1 {name=l356 lab=vss}
T {grounds the unit gate} 630 4390 0 0 0.2 0.2 {}

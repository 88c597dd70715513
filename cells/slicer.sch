v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ck}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim5}
C {opin.sym} -400 440 0 0 {name=p12 lab=q}
C {opin.sym} -400 480 0 0 {name=p13 lab=qb}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {carries both pairs from ck rise} 130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 500 0 0 0 {name=Ninp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=sump}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {slvt for 0.35 V input common mode} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Ninn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=sumn}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {matches Ninp} 1130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=Nrefn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=sump}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=refn}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {reference pair equal to signal pair} 1630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Nrefp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=sumn}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=refp}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {reference pair equal to signal pair} 130 190 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=Nlatchn model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=sump}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vss}
T {as wide as a pair so the summing nodes keep their difference} 630 190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 200 0 0 {name=Nlatchp model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=sumn}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
T {matches Nlatchn} 1130 190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 200 0 0 {name=Nloadn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 170 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1520 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vdd}
T {cross-coupled PMOS} 1630 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=Nloadp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {cross-coupled PMOS} 130 390 0 0 0.2 0.2 {}
C {pfet.sym} 500 400 0 0 {name=Nprechargeoutn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 520 430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vdd}
T {output precharge} 630 390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 400 0 0 {name=Nprechargeoutp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vdd}
T {output precharge} 1130 390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 400 0 0 {name=Nprechargesump model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=sump}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1520 430 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=vdd}
T {summing node precharge} 1630 390 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Nprechargesumn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=sumn}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {summing node precharge} 130 590 0 0 0.2 0.2 {}
C {res.sym} 500 600 0 0 {name=Rbias value="\{15k*rscale\}" m=1}
C {lab_pin.sym} 500 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 500 630 0 0 {name=l54 lab=bias}
T {sets the unit trim current} 630 590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 600 0 0 {name=Nbias model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 570 0 1 {name=l55 lab=bias}
C {lab_pin.sym} 980 600 0 0 {name=l56 lab=bias}
C {lab_pin.sym} 1020 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l58 lab=vss}
T {diode at about 0.45 V, 2.5 mV trim step} 1130 590 0 0 0.2 0.2 {}
C {capa.sym} 1500 600 0 0 {name=Cbias value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l59 lab=bias}
C {lab_pin.sym} 1500 630 0 0 {name=l60 lab=vss}
T {holds the trim bias against summing node kicks} 1630 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Nweight0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=sumn}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=bias}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=trimsource0}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=vss}
T {one unit} 130 790 0 0 0.2 0.2 {}
C {nfet.sym} 500 800 0 0 {name=Nweight1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 520 770 0 1 {name=l65 lab=sumn}
C {lab_pin.sym} 480 800 0 0 {name=l66 lab=bias}
C {lab_pin.sym} 520 830 0 1 {name=l67 lab=trimsource1}
C {lab_pin.sym} 520 800 0 1 {name=l68 lab=vss}
T {2 units} 630 790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 800 0 0 {name=Nweight2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 770 0 1 {name=l69 lab=sumn}
C {lab_pin.sym} 980 800 0 0 {name=l70 lab=bias}
C {lab_pin.sym} 1020 830 0 1 {name=l71 lab=trimsource2}
C {lab_pin.sym} 1020 800 0 1 {name=l72 lab=vss}
T {4 units} 1130 790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 800 0 0 {name=Nweight3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1520 770 0 1 {name=l73 lab=sumn}
C {lab_pin.sym} 1480 800 0 0 {name=l74 lab=bias}
C {lab_pin.sym} 1520 830 0 1 {name=l75 lab=trimsource3}
C {lab_pin.sym} 1520 800 0 1 {name=l76 lab=vss}
T {8 units} 1630 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=Nweight4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 20 970 0 1 {name=l77 lab=sumn}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=bias}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=trimsource4}
C {lab_pin.sym} 20 1000 0 1 {name=l80 lab=vss}
T {16 units} 130 990 0 0 0.2 0.2 {}
C {nfet.sym} 500 1000 0 0 {name=Nweight5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 520 970 0 1 {name=l81 lab=sump}
C {lab_pin.sym} 480 1000 0 0 {name=l82 lab=bias}
C {lab_pin.sym} 520 1030 0 1 {name=l83 lab=trimsource5}
C {lab_pin.sym} 520 1000 0 1 {name=l84 lab=vss}
T {sign, 32 units on the other side} 630 990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1000 0 0 {name=Nswitch0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 970 0 1 {name=l85 lab=trimsource0}
C {lab_pin.sym} 980 1000 0 0 {name=l86 lab=trim0}
C {lab_pin.sym} 1020 1030 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 1020 1000 0 1 {name=l88 lab=vss}
T {bit switch} 1130 990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1000 0 0 {name=Nswitch1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 970 0 1 {name=l89 lab=trimsource1}
C {lab_pin.sym} 1480 1000 0 0 {name=l90 lab=trim1}
C {lab_pin.sym} 1520 1030 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 1520 1000 0 1 {name=l92 lab=vss}
T {bit switch} 1630 990 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nswitch2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=trimsource2}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=trim2}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=vss}
T {bit switch} 130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=Nswitch3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 1170 0 1 {name=l97 lab=trimsource3}
C {lab_pin.sym} 480 1200 0 0 {name=l98 lab=trim3}
C {lab_pin.sym} 520 1230 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 520 1200 0 1 {name=l100 lab=vss}
T {bit switch} 630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=Nswitch4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 1170 0 1 {name=l101 lab=trimsource4}
C {lab_pin.sym} 980 1200 0 0 {name=l102 lab=trim4}
C {lab_pin.sym} 1020 1230 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 1020 1200 0 1 {name=l104 lab=vss}
T {bit switch} 1130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1200 0 0 {name=Nswitch5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 1170 0 1 {name=l105 lab=trimsource5}
C {lab_pin.sym} 1480 1200 0 0 {name=l106 lab=trim5}
C {lab_pin.sym} 1520 1230 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 1520 1200 0 1 {name=l108 lab=vss}
T {bit switch} 1630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=Nbalance model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l109 lab=sumn}
C {lab_pin.sym} -20 1400 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 20 1430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l112 lab=vss}
T {evens the weight drains on both sides} 130 1390 0 0 0.2 0.2 {}
C {pfet.sym} 500 1400 0 0 {name=Nsetup model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 1370 0 1 {name=l113 lab=set}
C {lab_pin.sym} 480 1400 0 0 {name=l114 lab=outn}
C {lab_pin.sym} 520 1430 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 520 1400 0 1 {name=l116 lab=vdd}
T {inverts outn for the qb pull-down} 630 1390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1400 0 0 {name=Nsetdown model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 1370 0 1 {name=l117 lab=set}
C {lab_pin.sym} 980 1400 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 1020 1430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1020 1400 0 1 {name=l120 lab=vss}
T {inverts outn for the qb pull-down} 1130 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1400 0 0 {name=Nresetup model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 1370 0 1 {name=l121 lab=reset}
C {lab_pin.sym} 1480 1400 0 0 {name=l122 lab=outp}
C {lab_pin.sym} 1520 1430 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1520 1400 0 1 {name=l124 lab=vdd}
T {inverts outp for the q pull-down} 1630 1390 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=Nresetdown model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1570 0 1 {name=l125 lab=reset}
C {lab_pin.sym} -20 1600 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 20 1630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l128 lab=vss}
T {inverts outp for the q pull-down} 130 1590 0 0 0.2 0.2 {}
C {pfet.sym} 500 1600 0 0 {name=Nqup model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 520 1570 0 1 {name=l129 lab=q}
C {lab_pin.sym} 480 1600 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 520 1630 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 520 1600 0 1 {name=l132 lab=vdd}
T {drives q high from outn directly} 630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1600 0 0 {name=Nqdown model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 1570 0 1 {name=l133 lab=q}
C {lab_pin.sym} 980 1600 0 0 {name=l134 lab=reset}
C {lab_pin.sym} 1020 1630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1020 1600 0 1 {name=l136 lab=vss}
T {drives q low} 1130 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1600 0 0 {name=Nqbup model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1520 1570 0 1 {name=l137 lab=qb}
C {lab_pin.sym} 1480 1600 0 0 {name=l138 lab=outp}
C {lab_pin.sym} 1520 1630 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1520 1600 0 1 {name=l140 lab=vdd}
T {drives qb high from outp directly} 1630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=Nqbdown model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1770 0 1 {name=l141 lab=qb}
C {lab_pin.sym} -20 1800 0 0 {name=l142 lab=set}
C {lab_pin.sym} 20 1830 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l144 lab=vss}
T {drives qb low} 130 1790 0 0 0.2 0.2 {}
C {pfet.sym} 500 1800 0 0 {name=Nkeepqup model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 520 1770 0 1 {name=l145 lab=q}
C {lab_pin.sym} 480 1800 0 0 {name=l146 lab=qb}
C {lab_pin.sym} 520 1830 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 520 1800 0 1 {name=l148 lab=vdd}
T {rvt keeper, weak against the drivers} 630 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1800 0 0 {name=Nkeepqdown model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 1770 0 1 {name=l149 lab=q}
C {lab_pin.sym} 980 1800 0 0 {name=l150 lab=qb}
C {lab_pin.sym} 1020 1830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l152 lab=vss}
T {rvt keeper, weak against the drivers} 1130 1790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1800 0 0 {name=Nkeepqbup model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 1770 0 1 {name=l153 lab=qb}
C {lab_pin.sym} 1480 1800 0 0 {name=l154 lab=q}
C {lab_pin.sym} 1520 1830 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1520 1800 0 1 {name=l156 lab=vdd}
T {rvt keeper, weak against the drivers} 1630 1790 0 0 0.2 0.2 {}
C {nfet.sym} 0 2000 0 0 {name=Nkeepqbdown model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 1 {name=l157 lab=qb}
C {lab_pin.sym} -20 2000 0 0 {name=l158 lab=q}
C {lab_pin.sym} 20 2030 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l160 lab=vss}
T {rvt keeper, weak against the drivers} 130 1990 0 0 0.2 0.2 {}

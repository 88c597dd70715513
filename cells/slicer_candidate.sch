v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=refp1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=refn1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=refp2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=refn2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=en0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=en1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=en2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=ck}
C {ipin.sym} -400 480 0 0 {name=p13 lab=trim0}
C {ipin.sym} -400 520 0 0 {name=p14 lab=trim1}
C {ipin.sym} -400 560 0 0 {name=p15 lab=trim2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=trim3}
C {ipin.sym} -400 640 0 0 {name=p17 lab=trim4}
C {ipin.sym} -400 680 0 0 {name=p18 lab=trim5}
C {opin.sym} -400 720 0 0 {name=p19 lab=q}
C {opin.sym} -400 760 0 0 {name=p20 lab=qb}
C {iopin.sym} -400 800 0 0 {name=p21 lab=vdd}
C {iopin.sym} -400 840 0 0 {name=p22 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {signal pair and trim weights only} 130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 500 0 0 0 {name=Ntailreference model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=tailreference}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {own tail, so the held and reference common modes share no current} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Nsignalswitch model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=signaltail}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {always on, as wide as the enable switches} 1130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=Nenable0 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=referencetail0}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=en0}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=tailreference}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {enables pair 0, wide so a weak enable passes full current} 1630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Nenable1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=referencetail1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=en1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=tailreference}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {enables pair 1, wide so a weak enable passes full current} 130 190 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=Nenable2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=referencetail2}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=en2}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=tailreference}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vss}
T {enables pair 2, wide so a weak enable passes full current} 630 190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 200 0 0 {name=Ninp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=sump}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=signaltail}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
T {slvt for 0.35 V input common mode} 1130 190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 200 0 0 {name=Ninn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 170 0 1 {name=l29 lab=sumn}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 1520 230 0 1 {name=l31 lab=signaltail}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vss}
T {matches Ninp} 1630 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Nrefn0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=sump}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=refn0}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=referencetail0}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {reference pair 0 equal to signal pair} 130 390 0 0 0.2 0.2 {}
C {nfet.sym} 500 400 0 0 {name=Nrefp0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=sumn}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=refp0}
C {lab_pin.sym} 520 430 0 1 {name=l39 lab=referencetail0}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vss}
T {reference pair 0 equal to signal pair} 630 390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 400 0 0 {name=Nrefn1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=sump}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=refn1}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=referencetail1}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vss}
T {reference pair 1 equal to signal pair} 1130 390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 400 0 0 {name=Nrefp1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=sumn}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=refp1}
C {lab_pin.sym} 1520 430 0 1 {name=l47 lab=referencetail1}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=vss}
T {reference pair 1 equal to signal pair} 1630 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nrefn2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=sump}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=refn2}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=referencetail2}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {reference pair 2 equal to signal pair} 130 590 0 0 0.2 0.2 {}
C {nfet.sym} 500 600 0 0 {name=Nrefp2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=sumn}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=refp2}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=referencetail2}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vss}
T {reference pair 2 equal to signal pair} 630 590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 600 0 0 {name=Nlatchn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=sump}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vss}
T {as wide as a pair, slvt to regenerate at the slow corner} 1130 590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 600 0 0 {name=Nlatchp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=sumn}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vss}
T {matches Nlatchn} 1630 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Nloadn model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
T {slvt cross-coupled PMOS, joins regeneration early} 130 790 0 0 0.2 0.2 {}
C {pfet.sym} 500 800 0 0 {name=Nloadp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 520 830 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 520 800 0 1 {name=l72 lab=vdd}
T {slvt cross-coupled PMOS, joins regeneration early} 630 790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 800 0 0 {name=Nprechargeoutn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 770 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 1020 830 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 800 0 1 {name=l76 lab=vdd}
T {output precharge} 1130 790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 800 0 0 {name=Nprechargeoutp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 770 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1520 830 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vdd}
T {output precharge} 1630 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=Nprechargesump model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=sump}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vdd}
T {summing node precharge} 130 990 0 0 0.2 0.2 {}
C {pfet.sym} 500 1000 0 0 {name=Nprechargesumn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=sumn}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 520 1030 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 520 1000 0 1 {name=l88 lab=vdd}
T {summing node precharge} 630 990 0 0 0.2 0.2 {}
C {res.sym} 1000 1000 0 0 {name=Rbias value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1000 1030 0 0 {name=l90 lab=bias}
T {sets the unit trim current to the region slicer step} 1130 990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1000 0 0 {name=Nbias model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 970 0 1 {name=l91 lab=bias}
C {lab_pin.sym} 1480 1000 0 0 {name=l92 lab=bias}
C {lab_pin.sym} 1520 1030 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l94 lab=vss}
T {diode bias, 3.2 mV trim step at tt} 1630 990 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cbias value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l95 lab=bias}
C {lab_pin.sym} 0 1230 0 0 {name=l96 lab=vss}
T {holds the trim bias against summing node kicks} 130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=Nraise0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 520 1170 0 1 {name=l97 lab=sumn}
C {lab_pin.sym} 480 1200 0 0 {name=l98 lab=bias}
C {lab_pin.sym} 520 1230 0 1 {name=l99 lab=raisesource0}
C {lab_pin.sym} 520 1200 0 1 {name=l100 lab=vss}
T {one unit} 630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=Nraiseswitch0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1170 0 1 {name=l101 lab=raisesource0}
C {lab_pin.sym} 980 1200 0 0 {name=l102 lab=raise0}
C {lab_pin.sym} 1020 1230 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 1020 1200 0 1 {name=l104 lab=vss}
T {bit switch} 1130 1190 0 0 0.2 0.2 {}
C {res.sym} 1500 1200 0 0 {name=Rpathraise0 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l105 lab=raisesource0}
C {lab_pin.sym} 1500 1230 0 0 {name=l106 lab=tail}
T {DC path for an off weight, so the operating point converges} 1630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=Nlower0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l107 lab=sump}
C {lab_pin.sym} -20 1400 0 0 {name=l108 lab=bias}
C {lab_pin.sym} 20 1430 0 1 {name=l109 lab=lowersource0}
C {lab_pin.sym} 20 1400 0 1 {name=l110 lab=vss}
T {one unit} 130 1390 0 0 0.2 0.2 {}
C {nfet.sym} 500 1400 0 0 {name=Nlowerswitch0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1370 0 1 {name=l111 lab=lowersource0}
C {lab_pin.sym} 480 1400 0 0 {name=l112 lab=lower0}
C {lab_pin.sym} 520 1430 0 1 {name=l113 lab=tail}
C {lab_pin.sym} 520 1400 0 1 {name=l114 lab=vss}
T {bit switch} 630 1390 0 0 0.2 0.2 {}
C {res.sym} 1000 1400 0 0 {name=Rpathlower0 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l115 lab=lowersource0}
C {lab_pin.sym} 1000 1430 0 0 {name=l116 lab=tail}
T {DC path for an off weight, so the operating point converges} 1130 1390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1400 0 0 {name=Nraise1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 1370 0 1 {name=l117 lab=sumn}
C {lab_pin.sym} 1480 1400 0 0 {name=l118 lab=bias}
C {lab_pin.sym} 1520 1430 0 1 {name=l119 lab=raisesource1}
C {lab_pin.sym} 1520 1400 0 1 {name=l120 lab=vss}
T {2 units} 1630 1390 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=Nraiseswitch1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l121 lab=raisesource1}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=raise1}
C {lab_pin.sym} 20 1630 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 20 1600 0 1 {name=l124 lab=vss}
T {bit switch} 130 1590 0 0 0.2 0.2 {}
C {res.sym} 500 1600 0 0 {name=Rpathraise1 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 500 1570 0 0 {name=l125 lab=raisesource1}
C {lab_pin.sym} 500 1630 0 0 {name=l126 lab=tail}
T {DC path for an off weight, so the operating point converges} 630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1600 0 0 {name=Nlower1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1570 0 1 {name=l127 lab=sump}
C {lab_pin.sym} 980 1600 0 0 {name=l128 lab=bias}
C {lab_pin.sym} 1020 1630 0 1 {name=l129 lab=lowersource1}
C {lab_pin.sym} 1020 1600 0 1 {name=l130 lab=vss}
T {2 units} 1130 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1600 0 0 {name=Nlowerswitch1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1570 0 1 {name=l131 lab=lowersource1}
C {lab_pin.sym} 1480 1600 0 0 {name=l132 lab=lower1}
C {lab_pin.sym} 1520 1630 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 1520 1600 0 1 {name=l134 lab=vss}
T {bit switch} 1630 1590 0 0 0.2 0.2 {}
C {res.sym} 0 1800 0 0 {name=Rpathlower1 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l135 lab=lowersource1}
C {lab_pin.sym} 0 1830 0 0 {name=l136 lab=tail}
T {DC path for an off weight, so the operating point converges} 130 1790 0 0 0.2 0.2 {}
C {nfet.sym} 500 1800 0 0 {name=Nraise2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 520 1770 0 1 {name=l137 lab=sumn}
C {lab_pin.sym} 480 1800 0 0 {name=l138 lab=bias}
C {lab_pin.sym} 520 1830 0 1 {name=l139 lab=raisesource2}
C {lab_pin.sym} 520 1800 0 1 {name=l140 lab=vss}
T {4 units} 630 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1800 0 0 {name=Nraiseswitch2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1770 0 1 {name=l141 lab=raisesource2}
C {lab_pin.sym} 980 1800 0 0 {name=l142 lab=raise2}
C {lab_pin.sym} 1020 1830 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 1020 1800 0 1 {name=l144 lab=vss}
T {bit switch} 1130 1790 0 0 0.2 0.2 {}
C {res.sym} 1500 1800 0 0 {name=Rpathraise2 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l145 lab=raisesource2}
C {lab_pin.sym} 1500 1830 0 0 {name=l146 lab=tail}
T {DC path for an off weight, so the operating point converges} 1630 1790 0 0 0.2 0.2 {}
C {nfet.sym} 0 2000 0 0 {name=Nlower2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 1970 0 1 {name=l147 lab=sump}
C {lab_pin.sym} -20 2000 0 0 {name=l148 lab=bias}
C {lab_pin.sym} 20 2030 0 1 {name=l149 lab=lowersource2}
C {lab_pin.sym} 20 2000 0 1 {name=l150 lab=vss}
T {4 units} 130 1990 0 0 0.2 0.2 {}
C {nfet.sym} 500 2000 0 0 {name=Nlowerswitch2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1970 0 1 {name=l151 lab=lowersource2}
C {lab_pin.sym} 480 2000 0 0 {name=l152 lab=lower2}
C {lab_pin.sym} 520 2030 0 1 {name=l153 lab=tail}
C {lab_pin.sym} 520 2000 0 1 {name=l154 lab=vss}
T {bit switch} 630 1990 0 0 0.2 0.2 {}
C {res.sym} 1000 2000 0 0 {name=Rpathlower2 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 1000 1970 0 0 {name=l155 lab=lowersource2}
C {lab_pin.sym} 1000 2030 0 0 {name=l156 lab=tail}
T {DC path for an off weight, so the operating point converges} 1130 1990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2000 0 0 {name=Nraise3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1520 1970 0 1 {name=l157 lab=sumn}
C {lab_pin.sym} 1480 2000 0 0 {name=l158 lab=bias}
C {lab_pin.sym} 1520 2030 0 1 {name=l159 lab=raisesource3}
C {lab_pin.sym} 1520 2000 0 1 {name=l160 lab=vss}
T {8 units} 1630 1990 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=Nraiseswitch3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2170 0 1 {name=l161 lab=raisesource3}
C {lab_pin.sym} -20 2200 0 0 {name=l162 lab=raise3}
C {lab_pin.sym} 20 2230 0 1 {name=l163 lab=tail}
C {lab_pin.sym} 20 2200 0 1 {name=l164 lab=vss}
T {bit switch} 130 2190 0 0 0.2 0.2 {}
C {res.sym} 500 2200 0 0 {name=Rpathraise3 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 500 2170 0 0 {name=l165 lab=raisesource3}
C {lab_pin.sym} 500 2230 0 0 {name=l166 lab=tail}
T {DC path for an off weight, so the operating point converges} 630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2200 0 0 {name=Nlower3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1020 2170 0 1 {name=l167 lab=sump}
C {lab_pin.sym} 980 2200 0 0 {name=l168 lab=bias}
C {lab_pin.sym} 1020 2230 0 1 {name=l169 lab=lowersource3}
C {lab_pin.sym} 1020 2200 0 1 {name=l170 lab=vss}
T {8 units} 1130 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2200 0 0 {name=Nlowerswitch3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 2170 0 1 {name=l171 lab=lowersource3}
C {lab_pin.sym} 1480 2200 0 0 {name=l172 lab=lower3}
C {lab_pin.sym} 1520 2230 0 1 {name=l173 lab=tail}
C {lab_pin.sym} 1520 2200 0 1 {name=l174 lab=vss}
T {bit switch} 1630 2190 0 0 0.2 0.2 {}
C {res.sym} 0 2400 0 0 {name=Rpathlower3 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l175 lab=lowersource3}
C {lab_pin.sym} 0 2430 0 0 {name=l176 lab=tail}
T {DC path for an off weight, so the operating point converges} 130 2390 0 0 0.2 0.2 {}
C {nfet.sym} 500 2400 0 0 {name=Nraise4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 520 2370 0 1 {name=l177 lab=sumn}
C {lab_pin.sym} 480 2400 0 0 {name=l178 lab=bias}
C {lab_pin.sym} 520 2430 0 1 {name=l179 lab=raisesource4}
C {lab_pin.sym} 520 2400 0 1 {name=l180 lab=vss}
T {16 units} 630 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2400 0 0 {name=Nraiseswitch4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 2370 0 1 {name=l181 lab=raisesource4}
C {lab_pin.sym} 980 2400 0 0 {name=l182 lab=raise4}
C {lab_pin.sym} 1020 2430 0 1 {name=l183 lab=tail}
C {lab_pin.sym} 1020 2400 0 1 {name=l184 lab=vss}
T {bit switch} 1130 2390 0 0 0.2 0.2 {}
C {res.sym} 1500 2400 0 0 {name=Rpathraise4 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 1500 2370 0 0 {name=l185 lab=raisesource4}
C {lab_pin.sym} 1500 2430 0 0 {name=l186 lab=tail}
T {DC path for an off weight, so the operating point converges} 1630 2390 0 0 0.2 0.2 {}
C {nfet.sym} 0 2600 0 0 {name=Nlower4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 20 2570 0 1 {name=l187 lab=sump}
C {lab_pin.sym} -20 2600 0 0 {name=l188 lab=bias}
C {lab_pin.sym} 20 2630 0 1 {name=l189 lab=lowersource4}
C {lab_pin.sym} 20 2600 0 1 {name=l190 lab=vss}
T {16 units} 130 2590 0 0 0.2 0.2 {}
C {nfet.sym} 500 2600 0 0 {name=Nlowerswitch4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 2570 0 1 {name=l191 lab=lowersource4}
C {lab_pin.sym} 480 2600 0 0 {name=l192 lab=lower4}
C {lab_pin.sym} 520 2630 0 1 {name=l193 lab=tail}
C {lab_pin.sym} 520 2600 0 1 {name=l194 lab=vss}
T {bit switch} 630 2590 0 0 0.2 0.2 {}
C {res.sym} 1000 2600 0 0 {name=Rpathlower4 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 1000 2570 0 0 {name=l195 lab=lowersource4}
C {lab_pin.sym} 1000 2630 0 0 {name=l196 lab=tail}
T {DC path for an off weight, so the operating point converges} 1130 2590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2600 0 0 {name=Nlowerunit model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 2570 0 1 {name=l197 lab=sump}
C {lab_pin.sym} 1480 2600 0 0 {name=l198 lab=bias}
C {lab_pin.sym} 1520 2630 0 1 {name=l199 lab=lowerunitsource}
C {lab_pin.sym} 1520 2600 0 1 {name=l200 lab=vss}
T {one unit, so code -1 lowers by one step} 1630 2590 0 0 0.2 0.2 {}
C {nfet.sym} 0 2800 0 0 {name=Nlowerunitswitch model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2770 0 1 {name=l201 lab=lowerunitsource}
C {lab_pin.sym} -20 2800 0 0 {name=l202 lab=trim5}
C {lab_pin.sym} 20 2830 0 1 {name=l203 lab=tail}
C {lab_pin.sym} 20 2800 0 1 {name=l204 lab=vss}
T {on for negative codes} 130 2790 0 0 0.2 0.2 {}
C {res.sym} 500 2800 0 0 {name=Rpathlowerunit value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 500 2770 0 0 {name=l205 lab=lowerunitsource}
C {lab_pin.sym} 500 2830 0 0 {name=l206 lab=tail}
T {DC path for an off weight, so the operating point converges} 630 2790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2800 0 0 {name=Nbalance model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 2770 0 1 {name=l207 lab=sumn}
C {lab_pin.sym} 980 2800 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 1020 2830 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1020 2800 0 1 {name=l210 lab=vss}
T {evens the weight drains on both sides} 1130 2790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2800 0 0 {name=Nraisebit0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2770 0 1 {name=l211 lab=raise0}
C {lab_pin.sym} 1480 2800 0 0 {name=l212 lab=trimb0}
C {lab_pin.sym} 1520 2830 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1520 2800 0 1 {name=l214 lab=vss}
T {sign-magnitude decode, minimum size} 1630 2790 0 0 0.2 0.2 {}
C {nfet.sym} 0 3000 0 0 {name=Nraisesign0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 1 {name=l215 lab=raise0}
C {lab_pin.sym} -20 3000 0 0 {name=l216 lab=trim5}
C {lab_pin.sym} 20 3030 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l218 lab=vss}
T {sign-magnitude decode, minimum size} 130 2990 0 0 0.2 0.2 {}
C {pfet.sym} 500 3000 0 0 {name=Nraisebitup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2970 0 1 {name=l219 lab=raisestack0}
C {lab_pin.sym} 480 3000 0 0 {name=l220 lab=trimb0}
C {lab_pin.sym} 520 3030 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 520 3000 0 1 {name=l222 lab=vdd}
T {sign-magnitude decode, minimum size} 630 2990 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3000 0 0 {name=Nraisesignup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 2970 0 1 {name=l223 lab=raise0}
C {lab_pin.sym} 980 3000 0 0 {name=l224 lab=trim5}
C {lab_pin.sym} 1020 3030 0 1 {name=l225 lab=raisestack0}
C {lab_pin.sym} 1020 3000 0 1 {name=l226 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 2990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3000 0 0 {name=Nlowerbit0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2970 0 1 {name=l227 lab=lower0}
C {lab_pin.sym} 1480 3000 0 0 {name=l228 lab=trim0}
C {lab_pin.sym} 1520 3030 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1520 3000 0 1 {name=l230 lab=vss}
T {sign-magnitude decode, minimum size} 1630 2990 0 0 0.2 0.2 {}
C {nfet.sym} 0 3200 0 0 {name=Nlowersign0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3170 0 1 {name=l231 lab=lower0}
C {lab_pin.sym} -20 3200 0 0 {name=l232 lab=trimb5}
C {lab_pin.sym} 20 3230 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l234 lab=vss}
T {sign-magnitude decode, minimum size} 130 3190 0 0 0.2 0.2 {}
C {pfet.sym} 500 3200 0 0 {name=Nlowerbitup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 3170 0 1 {name=l235 lab=lowerstack0}
C {lab_pin.sym} 480 3200 0 0 {name=l236 lab=trim0}
C {lab_pin.sym} 520 3230 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 520 3200 0 1 {name=l238 lab=vdd}
T {sign-magnitude decode, minimum size} 630 3190 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3200 0 0 {name=Nlowersignup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3170 0 1 {name=l239 lab=lower0}
C {lab_pin.sym} 980 3200 0 0 {name=l240 lab=trimb5}
C {lab_pin.sym} 1020 3230 0 1 {name=l241 lab=lowerstack0}
C {lab_pin.sym} 1020 3200 0 1 {name=l242 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 3190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3200 0 0 {name=Nraisebit1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3170 0 1 {name=l243 lab=raise1}
C {lab_pin.sym} 1480 3200 0 0 {name=l244 lab=trimb1}
C {lab_pin.sym} 1520 3230 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 1520 3200 0 1 {name=l246 lab=vss}
T {sign-magnitude decode, minimum size} 1630 3190 0 0 0.2 0.2 {}
C {nfet.sym} 0 3400 0 0 {name=Nraisesign1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3370 0 1 {name=l247 lab=raise1}
C {lab_pin.sym} -20 3400 0 0 {name=l248 lab=trim5}
C {lab_pin.sym} 20 3430 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l250 lab=vss}
T {sign-magnitude decode, minimum size} 130 3390 0 0 0.2 0.2 {}
C {pfet.sym} 500 3400 0 0 {name=Nraisebitup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 3370 0 1 {name=l251 lab=raisestack1}
C {lab_pin.sym} 480 3400 0 0 {name=l252 lab=trimb1}
C {lab_pin.sym} 520 3430 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 520 3400 0 1 {name=l254 lab=vdd}
T {sign-magnitude decode, minimum size} 630 3390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3400 0 0 {name=Nraisesignup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3370 0 1 {name=l255 lab=raise1}
C {lab_pin.sym} 980 3400 0 0 {name=l256 lab=trim5}
C {lab_pin.sym} 1020 3430 0 1 {name=l257 lab=raisestack1}
C {lab_pin.sym} 1020 3400 0 1 {name=l258 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 3390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3400 0 0 {name=Nlowerbit1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3370 0 1 {name=l259 lab=lower1}
C {lab_pin.sym} 1480 3400 0 0 {name=l260 lab=trim1}
C {lab_pin.sym} 1520 3430 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 1520 3400 0 1 {name=l262 lab=vss}
T {sign-magnitude decode, minimum size} 1630 3390 0 0 0.2 0.2 {}
C {nfet.sym} 0 3600 0 0 {name=Nlowersign1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3570 0 1 {name=l263 lab=lower1}
C {lab_pin.sym} -20 3600 0 0 {name=l264 lab=trimb5}
C {lab_pin.sym} 20 3630 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l266 lab=vss}
T {sign-magnitude decode, minimum size} 130 3590 0 0 0.2 0.2 {}
C {pfet.sym} 500 3600 0 0 {name=Nlowerbitup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 3570 0 1 {name=l267 lab=lowerstack1}
C {lab_pin.sym} 480 3600 0 0 {name=l268 lab=trim1}
C {lab_pin.sym} 520 3630 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 520 3600 0 1 {name=l270 lab=vdd}
T {sign-magnitude decode, minimum size} 630 3590 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3600 0 0 {name=Nlowersignup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3570 0 1 {name=l271 lab=lower1}
C {lab_pin.sym} 980 3600 0 0 {name=l272 lab=trimb5}
C {lab_pin.sym} 1020 3630 0 1 {name=l273 lab=lowerstack1}
C {lab_pin.sym} 1020 3600 0 1 {name=l274 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 3590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3600 0 0 {name=Nraisebit2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3570 0 1 {name=l275 lab=raise2}
C {lab_pin.sym} 1480 3600 0 0 {name=l276 lab=trimb2}
C {lab_pin.sym} 1520 3630 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 1520 3600 0 1 {name=l278 lab=vss}
T {sign-magnitude decode, minimum size} 1630 3590 0 0 0.2 0.2 {}
C {nfet.sym} 0 3800 0 0 {name=Nraisesign2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3770 0 1 {name=l279 lab=raise2}
C {lab_pin.sym} -20 3800 0 0 {name=l280 lab=trim5}
C {lab_pin.sym} 20 3830 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 20 3800 0 1 {name=l282 lab=vss}
T {sign-magnitude decode, minimum size} 130 3790 0 0 0.2 0.2 {}
C {pfet.sym} 500 3800 0 0 {name=Nraisebitup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 3770 0 1 {name=l283 lab=raisestack2}
C {lab_pin.sym} 480 3800 0 0 {name=l284 lab=trimb2}
C {lab_pin.sym} 520 3830 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 520 3800 0 1 {name=l286 lab=vdd}
T {sign-magnitude decode, minimum size} 630 3790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3800 0 0 {name=Nraisesignup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3770 0 1 {name=l287 lab=raise2}
C {lab_pin.sym} 980 3800 0 0 {name=l288 lab=trim5}
C {lab_pin.sym} 1020 3830 0 1 {name=l289 lab=raisestack2}
C {lab_pin.sym} 1020 3800 0 1 {name=l290 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 3790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3800 0 0 {name=Nlowerbit2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3770 0 1 {name=l291 lab=lower2}
C {lab_pin.sym} 1480 3800 0 0 {name=l292 lab=trim2}
C {lab_pin.sym} 1520 3830 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 1520 3800 0 1 {name=l294 lab=vss}
T {sign-magnitude decode, minimum size} 1630 3790 0 0 0.2 0.2 {}
C {nfet.sym} 0 4000 0 0 {name=Nlowersign2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3970 0 1 {name=l295 lab=lower2}
C {lab_pin.sym} -20 4000 0 0 {name=l296 lab=trimb5}
C {lab_pin.sym} 20 4030 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 20 4000 0 1 {name=l298 lab=vss}
T {sign-magnitude decode, minimum size} 130 3990 0 0 0.2 0.2 {}
C {pfet.sym} 500 4000 0 0 {name=Nlowerbitup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 3970 0 1 {name=l299 lab=lowerstack2}
C {lab_pin.sym} 480 4000 0 0 {name=l300 lab=trim2}
C {lab_pin.sym} 520 4030 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 520 4000 0 1 {name=l302 lab=vdd}
T {sign-magnitude decode, minimum size} 630 3990 0 0 0.2 0.2 {}
C {pfet.sym} 1000 4000 0 0 {name=Nlowersignup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3970 0 1 {name=l303 lab=lower2}
C {lab_pin.sym} 980 4000 0 0 {name=l304 lab=trimb5}
C {lab_pin.sym} 1020 4030 0 1 {name=l305 lab=lowerstack2}
C {lab_pin.sym} 1020 4000 0 1 {name=l306 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 3990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 4000 0 0 {name=Nraisebit3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3970 0 1 {name=l307 lab=raise3}
C {lab_pin.sym} 1480 4000 0 0 {name=l308 lab=trimb3}
C {lab_pin.sym} 1520 4030 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 1520 4000 0 1 {name=l310 lab=vss}
T {sign-magnitude decode, minimum size} 1630 3990 0 0 0.2 0.2 {}
C {nfet.sym} 0 4200 0 0 {name=Nraisesign3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4170 0 1 {name=l311 lab=raise3}
C {lab_pin.sym} -20 4200 0 0 {name=l312 lab=trim5}
C {lab_pin.sym} 20 4230 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 20 4200 0 1 {name=l314 lab=vss}
T {sign-magnitude decode, minimum size} 130 4190 0 0 0.2 0.2 {}
C {pfet.sym} 500 4200 0 0 {name=Nraisebitup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 4170 0 1 {name=l315 lab=raisestack3}
C {lab_pin.sym} 480 4200 0 0 {name=l316 lab=trimb3}
C {lab_pin.sym} 520 4230 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 520 4200 0 1 {name=l318 lab=vdd}
T {sign-magnitude decode, minimum size} 630 4190 0 0 0.2 0.2 {}
C {pfet.sym} 1000 4200 0 0 {name=Nraisesignup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 4170 0 1 {name=l319 lab=raise3}
C {lab_pin.sym} 980 4200 0 0 {name=l320 lab=trim5}
C {lab_pin.sym} 1020 4230 0 1 {name=l321 lab=raisestack3}
C {lab_pin.sym} 1020 4200 0 1 {name=l322 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 4190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 4200 0 0 {name=Nlowerbit3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 4170 0 1 {name=l323 lab=lower3}
C {lab_pin.sym} 1480 4200 0 0 {name=l324 lab=trim3}
C {lab_pin.sym} 1520 4230 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 1520 4200 0 1 {name=l326 lab=vss}
T {sign-magnitude decode, minimum size} 1630 4190 0 0 0.2 0.2 {}
C {nfet.sym} 0 4400 0 0 {name=Nlowersign3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4370 0 1 {name=l327 lab=lower3}
C {lab_pin.sym} -20 4400 0 0 {name=l328 lab=trimb5}
C {lab_pin.sym} 20 4430 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 20 4400 0 1 {name=l330 lab=vss}
T {sign-magnitude decode, minimum size} 130 4390 0 0 0.2 0.2 {}
C {pfet.sym} 500 4400 0 0 {name=Nlowerbitup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 4370 0 1 {name=l331 lab=lowerstack3}
C {lab_pin.sym} 480 4400 0 0 {name=l332 lab=trim3}
C {lab_pin.sym} 520 4430 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 520 4400 0 1 {name=l334 lab=vdd}
T {sign-magnitude decode, minimum size} 630 4390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 4400 0 0 {name=Nlowersignup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 4370 0 1 {name=l335 lab=lower3}
C {lab_pin.sym} 980 4400 0 0 {name=l336 lab=trimb5}
C {lab_pin.sym} 1020 4430 0 1 {name=l337 lab=lowerstack3}
C {lab_pin.sym} 1020 4400 0 1 {name=l338 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 4390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 4400 0 0 {name=Nraisebit4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 4370 0 1 {name=l339 lab=raise4}
C {lab_pin.sym} 1480 4400 0 0 {name=l340 lab=trimb4}
C {lab_pin.sym} 1520 4430 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 1520 4400 0 1 {name=l342 lab=vss}
T {sign-magnitude decode, minimum size} 1630 4390 0 0 0.2 0.2 {}
C {nfet.sym} 0 4600 0 0 {name=Nraisesign4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4570 0 1 {name=l343 lab=raise4}
C {lab_pin.sym} -20 4600 0 0 {name=l344 lab=trim5}
C {lab_pin.sym} 20 4630 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 20 4600 0 1 {name=l346 lab=vss}
T {sign-magnitude decode, minimum size} 130 4590 0 0 0.2 0.2 {}
C {pfet.sym} 500 4600 0 0 {name=Nraisebitup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 4570 0 1 {name=l347 lab=raisestack4}
C {lab_pin.sym} 480 4600 0 0 {name=l348 lab=trimb4}
C {lab_pin.sym} 520 4630 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 520 4600 0 1 {name=l350 lab=vdd}
T {sign-magnitude decode, minimum size} 630 4590 0 0 0.2 0.2 {}
C {pfet.sym} 1000 4600 0 0 {name=Nraisesignup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 4570 0 1 {name=l351 lab=raise4}
C {lab_pin.sym} 980 4600 0 0 {name=l352 lab=trim5}
C {lab_pin.sym} 1020 4630 0 1 {name=l353 lab=raisestack4}
C {lab_pin.sym} 1020 4600 0 1 {name=l354 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 4590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 4600 0 0 {name=Nlowerbit4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 4570 0 1 {name=l355 lab=lower4}
C {lab_pin.sym} 1480 4600 0 0 {name=l356 lab=trim4}
C {lab_pin.sym} 1520 4630 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 1520 4600 0 1 {name=l358 lab=vss}
T {sign-magnitude decode, minimum size} 1630 4590 0 0 0.2 0.2 {}
C {nfet.sym} 0 4800 0 0 {name=Nlowersign4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4770 0 1 {name=l359 lab=lower4}
C {lab_pin.sym} -20 4800 0 0 {name=l360 lab=trimb5}
C {lab_pin.sym} 20 4830 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 20 4800 0 1 {name=l362 lab=vss}
T {sign-magnitude decode, minimum size} 130 4790 0 0 0.2 0.2 {}
C {pfet.sym} 500 4800 0 0 {name=Nlowerbitup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 4770 0 1 {name=l363 lab=lowerstack4}
C {lab_pin.sym} 480 4800 0 0 {name=l364 lab=trim4}
C {lab_pin.sym} 520 4830 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 520 4800 0 1 {name=l366 lab=vdd}
T {sign-magnitude decode, minimum size} 630 4790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 4800 0 0 {name=Nlowersignup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 4770 0 1 {name=l367 lab=lower4}
C {lab_pin.sym} 980 4800 0 0 {name=l368 lab=trimb5}
C {lab_pin.sym} 1020 4830 0 1 {name=l369 lab=lowerstack4}
C {lab_pin.sym} 1020 4800 0 1 {name=l370 lab=vdd}
T {sign-magnitude decode, minimum size} 1130 4790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 4800 0 0 {name=Ninvertdown0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 4770 0 1 {name=l371 lab=trimb0}
C {lab_pin.sym} 1480 4800 0 0 {name=l372 lab=trim0}
C {lab_pin.sym} 1520 4830 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 1520 4800 0 1 {name=l374 lab=vss}
T {static, minimum size} 1630 4790 0 0 0.2 0.2 {}
C {pfet.sym} 0 5000 0 0 {name=Ninvertup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4970 0 1 {name=l375 lab=trimb0}
C {lab_pin.sym} -20 5000 0 0 {name=l376 lab=trim0}
C {lab_pin.sym} 20 5030 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 20 5000 0 1 {name=l378 lab=vdd}
T {static, minimum size} 130 4990 0 0 0.2 0.2 {}
C {nfet.sym} 500 5000 0 0 {name=Ninvertdown1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 4970 0 1 {name=l379 lab=trimb1}
C {lab_pin.sym} 480 5000 0 0 {name=l380 lab=trim1}
C {lab_pin.sym} 520 5030 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 520 5000 0 1 {name=l382 lab=vss}
T {static, minimum size} 630 4990 0 0 0.2 0.2 {}
C {pfet.sym} 1000 5000 0 0 {name=Ninvertup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 4970 0 1 {name=l383 lab=trimb1}
C {lab_pin.sym} 980 5000 0 0 {name=l384 lab=trim1}
C {lab_pin.sym} 1020 5030 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 1020 5000 0 1 {name=l386 lab=vdd}
T {static, minimum size} 1130 4990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 5000 0 0 {name=Ninvertdown2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 4970 0 1 {name=l387 lab=trimb2}
C {lab_pin.sym} 1480 5000 0 0 {name=l388 lab=trim2}
C {lab_pin.sym} 1520 5030 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 1520 5000 0 1 {name=l390 lab=vss}
T {static, minimum size} 1630 4990 0 0 0.2 0.2 {}
C {pfet.sym} 0 5200 0 0 {name=Ninvertup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 5170 0 1 {name=l391 lab=trimb2}
C {lab_pin.sym} -20 5200 0 0 {name=l392 lab=trim2}
C {lab_pin.sym} 20 5230 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 20 5200 0 1 {name=l394 lab=vdd}
T {static, minimum size} 130 5190 0 0 0.2 0.2 {}
C {nfet.sym} 500 5200 0 0 {name=Ninvertdown3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 5170 0 1 {name=l395 lab=trimb3}
C {lab_pin.sym} 480 5200 0 0 {name=l396 lab=trim3}
C {lab_pin.sym} 520 5230 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 520 5200 0 1 {name=l398 lab=vss}
T {static, minimum size} 630 5190 0 0 0.2 0.2 {}
C {pfet.sym} 1000 5200 0 0 {name=Ninvertup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 5170 0 1 {name=l399 lab=trimb3}
C {lab_pin.sym} 980 5200 0 0 {name=l400 lab=trim3}
C {lab_pin.sym} 1020 5230 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 1020 5200 0 1 {name=l402 lab=vdd}
T {static, minimum size} 1130 5190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 5200 0 0 {name=Ninvertdown4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 5170 0 1 {name=l403 lab=trimb4}
C {lab_pin.sym} 1480 5200 0 0 {name=l404 lab=trim4}
C {lab_pin.sym} 1520 5230 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 1520 5200 0 1 {name=l406 lab=vss}
T {static, minimum size} 1630 5190 0 0 0.2 0.2 {}
C {pfet.sym} 0 5400 0 0 {name=Ninvertup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 5370 0 1 {name=l407 lab=trimb4}
C {lab_pin.sym} -20 5400 0 0 {name=l408 lab=trim4}
C {lab_pin.sym} 20 5430 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 20 5400 0 1 {name=l410 lab=vdd}
T {static, minimum size} 130 5390 0 0 0.2 0.2 {}
C {nfet.sym} 500 5400 0 0 {name=Ninvertdown5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 5370 0 1 {name=l411 lab=trimb5}
C {lab_pin.sym} 480 5400 0 0 {name=l412 lab=trim5}
C {lab_pin.sym} 520 5430 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 520 5400 0 1 {name=l414 lab=vss}
T {static, minimum size} 630 5390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 5400 0 0 {name=Ninvertup5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 5370 0 1 {name=l415 lab=trimb5}
C {lab_pin.sym} 980 5400 0 0 {name=l416 lab=trim5}
C {lab_pin.sym} 1020 5430 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 1020 5400 0 1 {name=l418 lab=vdd}
T {static, minimum size} 1130 5390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 5400 0 0 {name=Nsetup model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 5370 0 1 {name=l419 lab=set}
C {lab_pin.sym} 1480 5400 0 0 {name=l420 lab=outn}
C {lab_pin.sym} 1520 5430 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 1520 5400 0 1 {name=l422 lab=vdd}
T {inverts outn for the qb pull-down} 1630 5390 0 0 0.2 0.2 {}
C {nfet.sym} 0 5600 0 0 {name=Nsetdown model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 5570 0 1 {name=l423 lab=set}
C {lab_pin.sym} -20 5600 0 0 {name=l424 lab=outn}
C {lab_pin.sym} 20 5630 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 20 5600 0 1 {name=l426 lab=vss}
T {inverts outn for the qb pull-down} 130 5590 0 0 0.2 0.2 {}
C {pfet.sym} 500 5600 0 0 {name=Nresetup model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 5570 0 1 {name=l427 lab=reset}
C {lab_pin.sym} 480 5600 0 0 {name=l428 lab=outp}
C {lab_pin.sym} 520 5630 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 520 5600 0 1 {name=l430 lab=vdd}
T {inverts outp for the q pull-down} 630 5590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 5600 0 0 {name=Nresetdown model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 5570 0 1 {name=l431 lab=reset}
C {lab_pin.sym} 980 5600 0 0 {name=l432 lab=outp}
C {lab_pin.sym} 1020 5630 0 1 {name=l433 lab=vss}
C {lab_pin.sym} 1020 5600 0 1 {name=l434 lab=vss}
T {inverts outp for the q pull-down} 1130 5590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 5600 0 0 {name=Nqup model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1520 5570 0 1 {name=l435 lab=q}
C {lab_pin.sym} 1480 5600 0 0 {name=l436 lab=outn}
C {lab_pin.sym} 1520 5630 0 1 {name=l437 lab=vdd}
C {lab_pin.sym} 1520 5600 0 1 {name=l438 lab=vdd}
T {drives q high from outn directly} 1630 5590 0 0 0.2 0.2 {}
C {nfet.sym} 0 5800 0 0 {name=Nqdown model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 5770 0 1 {name=l439 lab=q}
C {lab_pin.sym} -20 5800 0 0 {name=l440 lab=reset}
C {lab_pin.sym} 20 5830 0 1 {name=l441 lab=vss}
C {lab_pin.sym} 20 5800 0 1 {name=l442 lab=vss}
T {drives q low} 130 5790 0 0 0.2 0.2 {}
C {pfet.sym} 500 5800 0 0 {name=Nqbup model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 520 5770 0 1 {name=l443 lab=qb}
C {lab_pin.sym} 480 5800 0 0 {name=l444 lab=outp}
C {lab_pin.sym} 520 5830 0 1 {name=l445 lab=vdd}
C {lab_pin.sym} 520 5800 0 1 {name=l446 lab=vdd}
T {drives qb high from outp directly} 630 5790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 5800 0 0 {name=Nqbdown model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 5770 0 1 {name=l447 lab=qb}
C {lab_pin.sym} 980 5800 0 0 {name=l448 lab=set}
C {lab_pin.sym} 1020 5830 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 1020 5800 0 1 {name=l450 lab=vss}
T {drives qb low} 1130 5790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 5800 0 0 {name=Nkeepqup model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 5770 0 1 {name=l451 lab=q}
C {lab_pin.sym} 1480 5800 0 0 {name=l452 lab=qb}
C {lab_pin.sym} 1520 5830 0 1 {name=l453 lab=vdd}
C {lab_pin.sym} 1520 5800 0 1 {name=l454 lab=vdd}
T {rvt keeper, weak against the drivers} 1630 5790 0 0 0.2 0.2 {}
C {nfet.sym} 0 6000 0 0 {name=Nkeepqdown model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 5970 0 1 {name=l455 lab=q}
C {lab_pin.sym} -20 6000 0 0 {name=l456 lab=qb}
C {lab_pin.sym} 20 6030 0 1 {name=l457 lab=vss}
C {lab_pin.sym} 20 6000 0 1 {name=l458 lab=vss}
T {rvt keeper, weak against the drivers} 130 5990 0 0 0.2 0.2 {}
C {pfet.sym} 500 6000 0 0 {name=Nkeepqbup model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 520 5970 0 1 {name=l459 lab=qb}
C {lab_pin.sym} 480 6000 0 0 {name=l460 lab=q}
C {lab_pin.sym} 520 6030 0 1 {name=l461 lab=vdd}
C {lab_pin.sym} 520 6000 0 1 {name=l462 lab=vdd}
T {rvt keeper, weak against the drivers} 630 5990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 6000 0 0 {name=Nkeepqbdown model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 5970 0 1 {name=l463 lab=qb}
C {lab_pin.sym} 980 6000 0 0 {name=l464 lab=q}
C {lab_pin.sym} 1020 6030 0 1 {name=l465 lab=vss}
C {lab_pin.sym} 1020 6000 0 1 {name=l466 lab=vss}
T {rvt keeper, weak against the drivers} 1130 5990 0 0 0.2 0.2 {}

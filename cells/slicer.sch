v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -1080 0 0 {name=p1 lab=inp}
C {ipin.sym} -1270 -1080 0 0 {name=p2 lab=inn}
C {ipin.sym} -1140 -1080 0 0 {name=p3 lab=refp}
C {ipin.sym} -1010 -1080 0 0 {name=p4 lab=refn}
C {ipin.sym} -880 -1080 0 0 {name=p5 lab=ck}
C {ipin.sym} -1400 -1040 0 0 {name=p6 lab=trim0}
C {ipin.sym} -1270 -1040 0 0 {name=p7 lab=trim1}
C {ipin.sym} -1140 -1040 0 0 {name=p8 lab=trim2}
C {ipin.sym} -1010 -1040 0 0 {name=p9 lab=trim3}
C {ipin.sym} -880 -1040 0 0 {name=p10 lab=trim4}
C {ipin.sym} -750 -1040 0 0 {name=p11 lab=trim5}
C {opin.sym} -1400 -1000 0 0 {name=p12 lab=q}
C {opin.sym} -1270 -1000 0 0 {name=p13 lab=qb}
C {iopin.sym} -1140 -1000 0 0 {name=p14 lab=vdd}
C {iopin.sym} -1010 -1000 0 0 {name=p15 lab=vss}
C {nfet.sym} -20 -420 0 0 {name=Ntail model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -40 -420 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 0 -420 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 0 -370 0 1 {name=l3 lab=vss}
T {carries both pairs from ck rise} 5 -398 0 0 0.2 0.2 {}
N 0 -390 0 -370 {lab=vss}
N 0 -480 0 -450 {lab=tail}
C {lab_wire.sym} -100 -480 0 0 {name=l4 lab=tail}
C {nfet.sym} -220 -660 0 0 {name=Ninp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -240 -660 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -200 -660 0 1 {name=l6 lab=vss}
T {slvt for 0.35 V input common mode} -195 -638 0 0 0.2 0.2 {}
N -200 -690 -200 -720 {lab=sump}
N -200 -630 -200 -480 {lab=tail}
C {nfet.sym} 220 -660 0 1 {name=Ninn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 240 -660 0 1 {name=l7 lab=inn}
C {lab_pin.sym} 200 -660 0 0 {name=l8 lab=vss}
T {matches Ninp} 195 -638 0 1 0.2 0.2 {}
N 200 -690 200 -720 {lab=sumn}
N 200 -630 200 -480 {lab=tail}
C {nfet.sym} -620 -660 0 0 {name=Nrefn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -640 -660 0 0 {name=l9 lab=refn}
C {lab_pin.sym} -600 -660 0 1 {name=l10 lab=vss}
T {reference pair equal to signal pair} -595 -638 0 0 0.2 0.2 {}
N -600 -690 -600 -720 {lab=sump}
N -600 -630 -600 -480 {lab=tail}
C {nfet.sym} 620 -660 0 1 {name=Nrefp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 640 -660 0 1 {name=l11 lab=refp}
C {lab_pin.sym} 600 -660 0 0 {name=l12 lab=vss}
T {reference pair equal to signal pair} 595 -638 0 1 0.2 0.2 {}
N 600 -690 600 -720 {lab=sumn}
N 600 -630 600 -480 {lab=tail}
C {nfet.sym} -180 -800 0 1 {name=Nlatchn model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -200 -800 0 0 {name=l13 lab=vss}
T {as wide as a pair so the summing nodes keep their difference} -205 -778 0 1 0.2 0.2 {}
N -200 -770 -200 -720 {lab=sump}
C {nfet.sym} 180 -800 0 0 {name=Nlatchp model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 200 -800 0 1 {name=l14 lab=vss}
T {matches Nlatchn} 205 -778 0 0 0.2 0.2 {}
N 200 -770 200 -720 {lab=sumn}
C {pfet.sym} -180 -940 2 0 {name=Nloadn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -200 -940 0 0 {name=l15 lab=vdd}
T {cross-coupled PMOS} -205 -918 0 1 0.2 0.2 {}
N -200 -970 -200 -1000 {lab=vdd}
N -200 -910 -200 -860 {lab=outn}
N -200 -860 -200 -830 {lab=outn}
C {pfet.sym} 180 -940 2 1 {name=Nloadp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 200 -940 0 1 {name=l16 lab=vdd}
T {cross-coupled PMOS} 205 -918 0 0 0.2 0.2 {}
N 200 -970 200 -1000 {lab=vdd}
N 200 -910 200 -880 {lab=outp}
N 200 -880 200 -830 {lab=outp}
N -160 -940 -160 -880 {lab=outp}
N -160 -880 -160 -800 {lab=outp}
N 160 -940 160 -860 {lab=outn}
N 160 -860 160 -800 {lab=outn}
N -200 -860 160 -860 {lab=outn}
N 200 -880 -160 -880 {lab=outp}
C {pfet.sym} -620 -940 2 1 {name=Nprechargeoutn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -640 -940 0 0 {name=l17 lab=ck}
C {lab_pin.sym} -600 -940 0 1 {name=l18 lab=vdd}
T {output precharge} -595 -918 0 0 0.2 0.2 {}
N -600 -970 -600 -1000 {lab=vdd}
N -600 -910 -600 -860 {lab=outn}
N -600 -860 -200 -860 {lab=outn}
C {lab_wire.sym} -260 -860 0 0 {name=l19 lab=outn}
C {pfet.sym} 620 -940 2 0 {name=Nprechargeoutp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 -940 0 1 {name=l20 lab=ck}
C {lab_pin.sym} 600 -940 0 0 {name=l21 lab=vdd}
T {output precharge} 595 -918 0 1 0.2 0.2 {}
N 600 -970 600 -1000 {lab=vdd}
N 600 -910 600 -880 {lab=outp}
N 600 -880 200 -880 {lab=outp}
C {lab_wire.sym} 260 -880 0 1 {name=l22 lab=outp}
N -680 -1000 -600 -1000 {lab=vdd}
N -600 -1000 -200 -1000 {lab=vdd}
N -200 -1000 200 -1000 {lab=vdd}
N 200 -1000 600 -1000 {lab=vdd}
C {lab_pin.sym} -680 -1000 0 0 {name=l23 lab=vdd}
C {pfet.sym} -1060 -800 2 1 {name=Nprechargesump model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -1080 -800 0 0 {name=l24 lab=ck}
C {lab_pin.sym} -1040 -830 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -1040 -800 0 1 {name=l26 lab=vdd}
T {4 fins so the summing nodes recover fully by ck rise} -1035 -778 0 0 0.2 0.2 {}
N -1040 -770 -1040 -720 {lab=sump}
C {pfet.sym} 1060 -800 2 0 {name=Nprechargesumn model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1080 -800 0 1 {name=l27 lab=ck}
C {lab_pin.sym} 1040 -830 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1040 -800 0 0 {name=l29 lab=vdd}
T {matches Nprechargesump} 1035 -778 0 1 0.2 0.2 {}
N 1040 -770 1040 -720 {lab=sumn}
N -1040 -720 -600 -720 {lab=sump}
N -600 -720 -200 -720 {lab=sump}
C {lab_wire.sym} -260 -720 0 0 {name=l30 lab=sump}
N 200 -720 600 -720 {lab=sumn}
N 600 -720 1040 -720 {lab=sumn}
N 1040 -720 1400 -720 {lab=sumn}
N 1400 -720 1640 -720 {lab=sumn}
N 1640 -720 1880 -720 {lab=sumn}
N 1880 -720 2120 -720 {lab=sumn}
N 2120 -720 2360 -720 {lab=sumn}
C {lab_wire.sym} 260 -720 0 1 {name=l31 lab=sumn}
C {res.sym} 2640 -660 0 0 {name=Rbias value="\{15k*rscale\}" m=1}
C {lab_pin.sym} 2640 -690 0 0 {name=l32 lab=vdd}
T {sets the unit trim current} 2655 -640 0 0 0.2 0.2 {}
N 2640 -630 2640 -610 {lab=bias}
C {nfet.sym} 2620 -540 0 0 {name=Nbias model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2640 -540 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2640 -490 0 1 {name=l34 lab=vss}
T {diode at about 0.45 V, 2.5 mV trim step} 2645 -518 0 0 0.2 0.2 {}
N 2640 -570 2640 -610 {lab=bias}
N 2600 -540 2600 -610 {lab=bias}
N 2640 -510 2640 -490 {lab=vss}
C {capa.sym} 2980 -580 0 0 {name=Cbias value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 2980 -550 0 1 {name=l35 lab=vss}
T {holds the trim bias against summing node kicks} 2995 -640 0 0 0.2 0.2 {}
N 2320 -610 2500 -610 {lab=bias}
N 2500 -610 2600 -610 {lab=bias}
N 2600 -610 2640 -610 {lab=bias}
N 2640 -610 2980 -610 {lab=bias}
C {nfet.sym} 1380 -660 0 0 {name=Nweight0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1400 -660 0 1 {name=l36 lab=vss}
T {one unit} 1405 -638 0 0 0.2 0.2 {}
N 1400 -690 1400 -720 {lab=sumn}
N 1400 -630 1400 -570 {lab=trimsource0}
N 1360 -660 1360 -610 {lab=bias}
C {lab_wire.sym} 1400 -578 0 1 {name=l37 lab=trimsource0}
C {nfet.sym} 1620 -660 0 0 {name=Nweight1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1640 -660 0 1 {name=l38 lab=vss}
T {2 units} 1645 -638 0 0 0.2 0.2 {}
N 1640 -690 1640 -720 {lab=sumn}
N 1640 -630 1640 -570 {lab=trimsource1}
N 1600 -660 1600 -610 {lab=bias}
C {lab_wire.sym} 1640 -578 0 1 {name=l39 lab=trimsource1}
C {nfet.sym} 1860 -660 0 0 {name=Nweight2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1880 -660 0 1 {name=l40 lab=vss}
T {4 units} 1885 -638 0 0 0.2 0.2 {}
N 1880 -690 1880 -720 {lab=sumn}
N 1880 -630 1880 -570 {lab=trimsource2}
N 1840 -660 1840 -610 {lab=bias}
C {lab_wire.sym} 1880 -578 0 1 {name=l41 lab=trimsource2}
C {nfet.sym} 2100 -660 0 0 {name=Nweight3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2120 -660 0 1 {name=l42 lab=vss}
T {8 units} 2125 -638 0 0 0.2 0.2 {}
N 2120 -690 2120 -720 {lab=sumn}
N 2120 -630 2120 -570 {lab=trimsource3}
N 2080 -660 2080 -610 {lab=bias}
C {lab_wire.sym} 2120 -578 0 1 {name=l43 lab=trimsource3}
C {nfet.sym} 2340 -660 0 0 {name=Nweight4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 2360 -660 0 1 {name=l44 lab=vss}
T {16 units} 2365 -638 0 0 0.2 0.2 {}
N 2360 -690 2360 -720 {lab=sumn}
N 2360 -630 2360 -570 {lab=trimsource4}
N 2320 -660 2320 -610 {lab=bias}
C {lab_wire.sym} 2360 -578 0 1 {name=l45 lab=trimsource4}
N 1360 -610 1600 -610 {lab=bias}
N 1600 -610 1840 -610 {lab=bias}
N 1840 -610 2080 -610 {lab=bias}
N 2080 -610 2320 -610 {lab=bias}
C {lab_wire.sym} 1480 -610 0 1 {name=l46 lab=bias}
C {nfet.sym} -1060 -660 0 0 {name=Nweight5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} -1040 -660 0 1 {name=l47 lab=vss}
T {sign, 32 units on the other side} -1035 -638 0 0 0.2 0.2 {}
N -1040 -690 -1040 -720 {lab=sump}
N -1040 -630 -1040 -570 {lab=trimsource5}
C {lab_wire.sym} -1040 -578 0 1 {name=l48 lab=trimsource5}
N -1080 -660 -1180 -660 {lab=bias}
N -1180 -660 -1180 -340 {lab=bias}
N -1180 -340 2500 -340 {lab=bias}
N 2500 -340 2500 -610 {lab=bias}
C {nfet.sym} 1380 -540 0 0 {name=Nswitch0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1360 -540 0 0 {name=l49 lab=trim0}
C {lab_pin.sym} 1400 -540 0 1 {name=l50 lab=vss}
T {bit switch} 1405 -518 0 0 0.2 0.2 {}
N 1400 -510 1400 -480 {lab=tail}
C {nfet.sym} 1620 -540 0 0 {name=Nswitch1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 -540 0 0 {name=l51 lab=trim1}
C {lab_pin.sym} 1640 -540 0 1 {name=l52 lab=vss}
T {bit switch} 1645 -518 0 0 0.2 0.2 {}
N 1640 -510 1640 -480 {lab=tail}
C {nfet.sym} 1860 -540 0 0 {name=Nswitch2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1840 -540 0 0 {name=l53 lab=trim2}
C {lab_pin.sym} 1880 -540 0 1 {name=l54 lab=vss}
T {bit switch} 1885 -518 0 0 0.2 0.2 {}
N 1880 -510 1880 -480 {lab=tail}
C {nfet.sym} 2100 -540 0 0 {name=Nswitch3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 -540 0 0 {name=l55 lab=trim3}
C {lab_pin.sym} 2120 -540 0 1 {name=l56 lab=vss}
T {bit switch} 2125 -518 0 0 0.2 0.2 {}
N 2120 -510 2120 -480 {lab=tail}
C {nfet.sym} 2340 -540 0 0 {name=Nswitch4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2320 -540 0 0 {name=l57 lab=trim4}
C {lab_pin.sym} 2360 -540 0 1 {name=l58 lab=vss}
T {bit switch} 2365 -518 0 0 0.2 0.2 {}
N 2360 -510 2360 -480 {lab=tail}
C {nfet.sym} -1060 -540 0 0 {name=Nswitch5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -1080 -540 0 0 {name=l59 lab=trim5}
C {lab_pin.sym} -1040 -540 0 1 {name=l60 lab=vss}
T {bit switch} -1035 -518 0 0 0.2 0.2 {}
N -1040 -510 -1040 -480 {lab=tail}
N -1040 -480 -600 -480 {lab=tail}
N -600 -480 -200 -480 {lab=tail}
N -200 -480 0 -480 {lab=tail}
N 0 -480 200 -480 {lab=tail}
N 200 -480 600 -480 {lab=tail}
N 600 -480 1400 -480 {lab=tail}
N 1400 -480 1640 -480 {lab=tail}
N 1640 -480 1880 -480 {lab=tail}
N 1880 -480 2120 -480 {lab=tail}
N 2120 -480 2360 -480 {lab=tail}
C {nfet.sym} 1020 -660 0 0 {name=Nbalance model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 -660 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1040 -660 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1040 -600 0 1 {name=l63 lab=vss}
T {evens the weight drains on both sides} 1045 -638 0 0 0.2 0.2 {}
N 1040 -690 1040 -720 {lab=sumn}
N 1040 -630 1040 -600 {lab=vss}
C {pfet.sym} -320 -200 2 1 {name=Nsetup model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -300 -230 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} -300 -200 0 1 {name=l65 lab=vdd}
T {inverts outn for the qb pull-down} -295 -178 0 0 0.2 0.2 {}
C {nfet.sym} -320 -100 0 0 {name=Nsetdown model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} -300 -100 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -300 -50 0 1 {name=l67 lab=vss}
T {inverts outn for the qb pull-down} -295 -78 0 0 0.2 0.2 {}
N -300 -70 -300 -50 {lab=vss}
N -340 -200 -340 -100 {lab=outn}
N -300 -170 -300 -150 {lab=set}
N -300 -150 -300 -130 {lab=set}
C {pfet.sym} 1920 -200 2 0 {name=Nresetup model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1900 -230 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1900 -200 0 0 {name=l69 lab=vdd}
T {inverts outp for the q pull-down} 1895 -178 0 1 0.2 0.2 {}
C {nfet.sym} 1920 -100 0 1 {name=Nresetdown model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1900 -100 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1900 -50 0 0 {name=l71 lab=vss}
T {inverts outp for the q pull-down} 1895 -78 0 1 0.2 0.2 {}
N 1900 -70 1900 -50 {lab=vss}
N 1940 -200 1940 -100 {lab=outp}
N 1900 -170 1900 -150 {lab=reset}
N 1900 -150 1900 -130 {lab=reset}
C {pfet.sym} 60 -200 2 1 {name=Nqup model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 80 -230 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 80 -200 0 1 {name=l73 lab=vdd}
T {drives q high from outn directly} 85 -178 0 0 0.2 0.2 {}
C {nfet.sym} 60 -100 0 0 {name=Nqdown model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 80 -100 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 80 -50 0 1 {name=l75 lab=vss}
T {drives q low} 85 -78 0 0 0.2 0.2 {}
N 80 -70 80 -50 {lab=vss}
N 80 -170 80 -160 {lab=q}
N 80 -160 80 -130 {lab=q}
C {lab_pin.sym} 80 -160 0 0 {name=l76 lab=q}
C {pfet.sym} 1540 -200 2 0 {name=Nqbup model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1520 -230 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1520 -200 0 0 {name=l78 lab=vdd}
T {drives qb high from outp directly} 1515 -178 0 1 0.2 0.2 {}
C {nfet.sym} 1540 -100 0 1 {name=Nqbdown model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 -100 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 -50 0 0 {name=l80 lab=vss}
T {drives qb low} 1515 -78 0 1 0.2 0.2 {}
N 1520 -70 1520 -50 {lab=vss}
N 1520 -170 1520 -140 {lab=qb}
N 1520 -140 1520 -130 {lab=qb}
C {lab_pin.sym} 1520 -140 0 1 {name=l81 lab=qb}
C {pfet.sym} 700 -200 2 0 {name=Nkeepqup model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 680 -230 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l83 lab=vdd}
T {rvt keeper, weak against the drivers} 675 -178 0 1 0.2 0.2 {}
C {nfet.sym} 700 -100 0 1 {name=Nkeepqdown model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 680 -100 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 680 -50 0 0 {name=l85 lab=vss}
T {rvt keeper, weak against the drivers} 675 -78 0 1 0.2 0.2 {}
N 680 -70 680 -50 {lab=vss}
N 680 -170 680 -160 {lab=q}
N 680 -160 680 -130 {lab=q}
N 720 -200 720 -140 {lab=qb}
N 720 -140 720 -100 {lab=qb}
C {pfet.sym} 900 -200 2 1 {name=Nkeepqbup model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -230 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l87 lab=vdd}
T {rvt keeper, weak against the drivers} 925 -178 0 0 0.2 0.2 {}
C {nfet.sym} 900 -100 0 0 {name=Nkeepqbdown model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -100 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 920 -50 0 1 {name=l89 lab=vss}
T {rvt keeper, weak against the drivers} 925 -78 0 0 0.2 0.2 {}
N 920 -70 920 -50 {lab=vss}
N 920 -170 920 -140 {lab=qb}
N 920 -140 920 -130 {lab=qb}
N 880 -200 880 -160 {lab=q}
N 880 -160 880 -100 {lab=q}
N 80 -160 680 -160 {lab=q}
N 680 -160 880 -160 {lab=q}
N 1520 -140 920 -140 {lab=qb}
N 920 -140 720 -140 {lab=qb}
N -600 -860 -1260 -860 {lab=outn}
N -1260 -860 -1260 -260 {lab=outn}
N -1260 -260 -340 -260 {lab=outn}
N -340 -260 -340 -200 {lab=outn}
N -340 -260 40 -260 {lab=outn}
N 40 -260 40 -200 {lab=outn}
N 600 -880 3400 -880 {lab=outp}
N 3400 -880 3400 -260 {lab=outp}
N 3400 -260 1940 -260 {lab=outp}
N 1940 -260 1940 -200 {lab=outp}
N 1940 -260 1560 -260 {lab=outp}
N 1560 -260 1560 -200 {lab=outp}
N -300 -150 0 -150 {lab=set}
N 0 -150 0 10 {lab=set}
N 0 10 1560 10 {lab=set}
N 1560 10 1560 -100 {lab=set}
C {lab_wire.sym} -260 -150 0 1 {name=l90 lab=set}
N 1900 -150 1600 -150 {lab=reset}
N 1600 -150 1600 -10 {lab=reset}
N 1600 -10 40 -10 {lab=reset}
N 40 -10 40 -100 {lab=reset}
C {lab_wire.sym} 1860 -150 0 0 {name=l91 lab=reset}
C {pfet.sym} 20 -800 2 0 {name=Nequalise model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 40 -800 0 1 {name=l92 lab=ck}
C {lab_pin.sym} 0 -800 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 0 -830 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 0 -770 0 0 {name=l95 lab=outn}
T {shorts the outputs in precharge, so the last decision leaves no split} 45 -778 0 0 0.2 0.2 {}
C {pfet.sym} 400 -200 2 1 {name=Nmirrorn model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -230 0 1 {name=l96 lab=qb}
C {lab_pin.sym} 420 -200 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 420 -170 0 1 {name=l98 lab=qb}
T {gate capacitor to qb, so outn sees the same load whatever q holds} 425 -178 0 0 0.2 0.2 {}
N 40 -260 380 -260 {lab=outn}
N 380 -260 380 -200 {lab=outn}
C {pfet.sym} 1200 -200 2 0 {name=Nmirrorp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 -230 0 0 {name=l99 lab=q}
C {lab_pin.sym} 1180 -200 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1180 -170 0 0 {name=l101 lab=q}
T {matches Nmirrorn on outp} 1175 -178 0 1 0.2 0.2 {}
N 1560 -260 1220 -260 {lab=outp}
N 1220 -260 1220 -200 {lab=outp}

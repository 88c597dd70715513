v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1440 -1490 0 0 {name=p1 lab=inp}
C {ipin.sym} -1290 -1490 0 0 {name=p2 lab=inn}
C {ipin.sym} -1140 -1490 0 0 {name=p3 lab=refp0}
C {ipin.sym} -990 -1490 0 0 {name=p4 lab=refn0}
C {ipin.sym} -840 -1490 0 0 {name=p5 lab=refp1}
C {ipin.sym} -690 -1490 0 0 {name=p6 lab=refn1}
C {ipin.sym} -1440 -1450 0 0 {name=p7 lab=refp2}
C {ipin.sym} -1290 -1450 0 0 {name=p8 lab=refn2}
C {ipin.sym} -1140 -1450 0 0 {name=p9 lab=en0}
C {ipin.sym} -990 -1450 0 0 {name=p10 lab=en1}
C {ipin.sym} -840 -1450 0 0 {name=p11 lab=en2}
C {ipin.sym} -690 -1450 0 0 {name=p12 lab=ck}
C {ipin.sym} -1440 -1410 0 0 {name=p13 lab=trim0}
C {ipin.sym} -1290 -1410 0 0 {name=p14 lab=trim1}
C {ipin.sym} -1140 -1410 0 0 {name=p15 lab=trim2}
C {ipin.sym} -990 -1410 0 0 {name=p16 lab=trim3}
C {ipin.sym} -840 -1410 0 0 {name=p17 lab=trim4}
C {ipin.sym} -690 -1410 0 0 {name=p18 lab=trim5}
C {opin.sym} -1440 -1370 0 0 {name=p19 lab=q}
C {opin.sym} -1290 -1370 0 0 {name=p20 lab=qb}
C {iopin.sym} -1140 -1370 0 0 {name=p21 lab=vdd}
C {iopin.sym} -990 -1370 0 0 {name=p22 lab=vss}
C {nfet.sym} -20 -910 0 0 {name=Ntail model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} -40 -910 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 0 -880 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 0 -910 0 1 {name=l3 lab=vss}
T {signal pair and trim weights only} 130 -915 0 0 0.2 0.2 {}
N 0 -980 0 -940 {lab=tail}
C {lab_wire.sym} 0 -960 0 0 {name=l4 lab=tail}
C {nfet.sym} -520 -900 0 0 {name=Ntailreference model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} -540 -900 0 0 {name=l5 lab=ck}
C {lab_pin.sym} -500 -870 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -500 -900 0 1 {name=l7 lab=vss}
T {own tail, so the held and reference common modes share no current} -455 -858 0 0 0.2 0.2 {}
N -500 -950 -500 -930 {lab=tailreference}
C {nfet.sym} -20 -1010 0 0 {name=Nsignalswitch model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} -40 -1010 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 -1010 0 1 {name=l9 lab=vss}
T {always on, narrow to match the reference pair's loss to the idle tails} 130 -1015 0 0 0.2 0.2 {}
N -320 -1080 -320 -1040 {lab=signaltail}
N -320 -1040 0 -1040 {lab=signaltail}
N 0 -1040 320 -1040 {lab=signaltail}
N 320 -1080 320 -1040 {lab=signaltail}
C {lab_wire.sym} -160 -1040 0 0 {name=l10 lab=signaltail}
C {nfet.sym} -700 -1010 0 0 {name=Nenable0 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -720 -1010 0 0 {name=l11 lab=en0}
C {lab_pin.sym} -680 -1010 0 1 {name=l12 lab=vss}
T {enables pair 0, wide so a weak enable passes full current} -665 -977 0 0 0.2 0.2 {}
N -680 -1080 -680 -1040 {lab=referencetail0}
C {lab_wire.sym} -680 -1060 0 1 {name=l13 lab=referencetail0}
N -680 -980 -680 -950 {lab=tailreference}
C {nfet.sym} -1060 -1010 0 0 {name=Nenable1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -1080 -1010 0 0 {name=l14 lab=en1}
C {lab_pin.sym} -1040 -1010 0 1 {name=l15 lab=vss}
T {enables pair 1, wide so a weak enable passes full current} -1025 -977 0 0 0.2 0.2 {}
N -1040 -1080 -1040 -1040 {lab=referencetail1}
C {lab_wire.sym} -1040 -1060 0 1 {name=l16 lab=referencetail1}
N -1040 -980 -1040 -950 {lab=tailreference}
C {nfet.sym} -1420 -1010 0 0 {name=Nenable2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -1440 -1010 0 0 {name=l17 lab=en2}
C {lab_pin.sym} -1400 -1010 0 1 {name=l18 lab=vss}
T {enables pair 2, wide so a weak enable passes full current} -1385 -977 0 0 0.2 0.2 {}
N -1400 -1080 -1400 -1040 {lab=referencetail2}
C {lab_wire.sym} -1400 -1060 0 1 {name=l19 lab=referencetail2}
N -1400 -980 -1400 -950 {lab=tailreference}
N -1400 -950 -1040 -950 {lab=tailreference}
N -1040 -950 -680 -950 {lab=tailreference}
N -680 -950 -500 -950 {lab=tailreference}
C {lab_wire.sym} -860 -950 0 1 {name=l20 lab=tailreference}
C {nfet.sym} -340 -1110 0 0 {name=Ninp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -360 -1110 0 0 {name=l21 lab=inp}
C {lab_pin.sym} -320 -1110 0 1 {name=l22 lab=vss}
T {slvt for 0.35 V input common mode} -310 -1176 0 0 0.2 0.2 {}
N -320 -1190 -320 -1140 {lab=sump}
C {nfet.sym} 340 -1110 0 1 {name=Ninn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 360 -1110 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 320 -1110 0 0 {name=l24 lab=vss}
T {matches Ninp} 310 -1176 0 1 0.2 0.2 {}
N 320 -1190 320 -1140 {lab=sumn}
C {nfet.sym} -700 -1110 0 0 {name=Nrefn0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -720 -1110 0 0 {name=l25 lab=refn0}
C {lab_pin.sym} -680 -1110 0 1 {name=l26 lab=vss}
T {reference pair 0 equal to signal pair} -670 -1176 0 0 0.2 0.2 {}
N -680 -1190 -680 -1140 {lab=sump}
C {nfet.sym} 700 -1110 0 1 {name=Nrefp0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 -1110 0 1 {name=l27 lab=refp0}
C {lab_pin.sym} 680 -1110 0 0 {name=l28 lab=vss}
T {reference pair 0 equal to signal pair} 670 -1176 0 1 0.2 0.2 {}
N 680 -1190 680 -1140 {lab=sumn}
N 680 -1080 680 -1040 {lab=referencetail0}
C {lab_wire.sym} 680 -1040 0 0 {name=l29 lab=referencetail0}
C {nfet.sym} -1060 -1110 0 0 {name=Nrefn1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -1080 -1110 0 0 {name=l30 lab=refn1}
C {lab_pin.sym} -1040 -1110 0 1 {name=l31 lab=vss}
T {reference pair 1 equal to signal pair} -1030 -1176 0 0 0.2 0.2 {}
N -1040 -1190 -1040 -1140 {lab=sump}
C {nfet.sym} 1060 -1110 0 1 {name=Nrefp1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1080 -1110 0 1 {name=l32 lab=refp1}
C {lab_pin.sym} 1040 -1110 0 0 {name=l33 lab=vss}
T {reference pair 1 equal to signal pair} 1030 -1176 0 1 0.2 0.2 {}
N 1040 -1190 1040 -1140 {lab=sumn}
N 1040 -1080 1040 -1040 {lab=referencetail1}
C {lab_wire.sym} 1040 -1040 0 0 {name=l34 lab=referencetail1}
C {nfet.sym} -1420 -1110 0 0 {name=Nrefn2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -1440 -1110 0 0 {name=l35 lab=refn2}
C {lab_pin.sym} -1400 -1110 0 1 {name=l36 lab=vss}
T {reference pair 2 equal to signal pair} -1390 -1176 0 0 0.2 0.2 {}
N -1400 -1190 -1400 -1140 {lab=sump}
C {nfet.sym} 1420 -1110 0 1 {name=Nrefp2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1440 -1110 0 1 {name=l37 lab=refp2}
C {lab_pin.sym} 1400 -1110 0 0 {name=l38 lab=vss}
T {reference pair 2 equal to signal pair} 1390 -1176 0 1 0.2 0.2 {}
N 1400 -1190 1400 -1140 {lab=sumn}
N 1400 -1080 1400 -1040 {lab=referencetail2}
C {lab_wire.sym} 1400 -1040 0 0 {name=l39 lab=referencetail2}
N -1400 -1190 -1040 -1190 {lab=sump}
N -1040 -1190 -920 -1190 {lab=sump}
N -920 -1190 -680 -1190 {lab=sump}
N -680 -1190 -320 -1190 {lab=sump}
N -320 -1190 -200 -1190 {lab=sump}
C {lab_wire.sym} -500 -1190 0 1 {name=l40 lab=sump}
N 200 -1190 320 -1190 {lab=sumn}
N 320 -1190 680 -1190 {lab=sumn}
N 680 -1190 920 -1190 {lab=sumn}
N 920 -1190 1040 -1190 {lab=sumn}
N 1040 -1190 1400 -1190 {lab=sumn}
C {lab_wire.sym} 500 -1190 0 0 {name=l41 lab=sumn}
C {nfet.sym} -180 -1260 0 1 {name=Nlatchn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -200 -1260 0 0 {name=l42 lab=vss}
T {as wide as a pair, slvt to regenerate at the slow corner} -335 -1270 0 1 0.2 0.2 {}
N -200 -1230 -200 -1190 {lab=sump}
C {nfet.sym} 180 -1260 0 0 {name=Nlatchp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 200 -1260 0 1 {name=l43 lab=vss}
T {matches Nlatchn} 335 -1270 0 0 0.2 0.2 {}
N 200 -1230 200 -1190 {lab=sumn}
N -160 -1400 -160 -1260 {lab=outp}
C {lab_wire.sym} -160 -1330 0 1 {name=l44 lab=outp}
N 160 -1400 160 -1260 {lab=outn}
C {lab_wire.sym} 160 -1330 0 0 {name=l45 lab=outn}
C {pfet.sym} -180 -1400 2 0 {name=Nloadn model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} -200 -1400 0 0 {name=l46 lab=vdd}
T {slvt cross-coupled PMOS, joins regeneration early} -10 -1500 0 1 0.2 0.2 {}
N -200 -1430 -200 -1470 {lab=vdd}
N -200 -1370 -200 -1330 {lab=outn}
N -200 -1330 -200 -1290 {lab=outn}
N -440 -1330 -200 -1330 {lab=outn}
C {lab_wire.sym} -320 -1330 0 0 {name=l47 lab=outn}
C {pfet.sym} 180 -1400 2 1 {name=Nloadp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 200 -1400 0 1 {name=l48 lab=vdd}
T {slvt cross-coupled PMOS, joins regeneration early} 10 -1500 0 0 0.2 0.2 {}
N 200 -1430 200 -1470 {lab=vdd}
N 200 -1370 200 -1330 {lab=outp}
N 200 -1330 200 -1290 {lab=outp}
N 200 -1330 440 -1330 {lab=outp}
C {lab_wire.sym} 320 -1330 0 1 {name=l49 lab=outp}
C {pfet.sym} -460 -1400 2 1 {name=Nprechargeoutn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -480 -1400 0 0 {name=l50 lab=ck}
C {lab_pin.sym} -440 -1400 0 1 {name=l51 lab=vdd}
T {output precharge} -525 -1410 0 1 0.2 0.2 {}
N -440 -1430 -440 -1470 {lab=vdd}
N -440 -1370 -440 -1330 {lab=outn}
C {pfet.sym} 460 -1400 2 0 {name=Nprechargeoutp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 -1400 0 1 {name=l52 lab=ck}
C {lab_pin.sym} 440 -1400 0 0 {name=l53 lab=vdd}
T {output precharge} 525 -1410 0 0 0.2 0.2 {}
N 440 -1430 440 -1470 {lab=vdd}
N 440 -1370 440 -1330 {lab=outp}
N -520 -1470 -440 -1470 {lab=vdd}
N -440 -1470 -200 -1470 {lab=vdd}
N -200 -1470 200 -1470 {lab=vdd}
N 200 -1470 440 -1470 {lab=vdd}
C {lab_pin.sym} -520 -1470 0 0 {name=l54 lab=vdd}
C {pfet.sym} -940 -1260 2 1 {name=Nprechargesump model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -960 -1260 0 0 {name=l55 lab=ck}
C {lab_pin.sym} -920 -1290 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -920 -1260 0 1 {name=l57 lab=vdd}
T {summing node precharge} -1005 -1270 0 1 0.2 0.2 {}
N -920 -1230 -920 -1190 {lab=sump}
C {pfet.sym} 940 -1260 2 0 {name=Nprechargesumn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 960 -1260 0 1 {name=l58 lab=ck}
C {lab_pin.sym} 920 -1290 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 920 -1260 0 0 {name=l60 lab=vdd}
T {summing node precharge} 1005 -1270 0 0 0.2 0.2 {}
N 920 -1230 920 -1190 {lab=sumn}
C {res.sym} 760 -990 0 0 {name=Rbias value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 760 -1020 0 0 {name=l122 lab=vdd}
T {sets the unit trim current to the region slicer step} 745 -1000 0 1 0.2 0.2 {}
N 760 -960 760 -940 {lab=bias}
C {nfet.sym} 1000 -900 0 0 {name=Nbias model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 -870 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1020 -900 0 1 {name=l124 lab=vss}
T {diode bias, 3.2 mV trim step at tt} 980 -858 0 0 0.2 0.2 {}
N 980 -900 980 -940 {lab=bias}
N 1020 -930 1020 -940 {lab=bias}
C {capa.sym} 1200 -910 0 0 {name=Cbias value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1200 -880 0 0 {name=l125 lab=vss}
T {holds the trim bias against summing node kicks} 1215 -965 0 0 0.2 0.2 {}
N 760 -940 980 -940 {lab=bias}
N 980 -940 1020 -940 {lab=bias}
N 1020 -940 1200 -940 {lab=bias}
C {lab_wire.sym} 880 -940 0 1 {name=l126 lab=bias}
C {nfet.sym} 260 -740 0 1 {name=Nraise0 model=nmos_rvt l=20n nfin=1}
N 280 -740 300 -740 {lab=bias}
C {lab_wire.sym} 300 -740 0 1 {name=l61 lab=bias}
C {lab_pin.sym} 240 -740 0 0 {name=l62 lab=vss}
T {one unit} 215 -718 0 1 0.2 0.2 {}
N 240 -800 240 -770 {lab=sumn}
N 240 -710 240 -690 {lab=raisesource0}
N 240 -690 240 -670 {lab=raisesource0}
N 120 -690 240 -690 {lab=raisesource0}
N 120 -690 120 -630 {lab=raisesource0}
C {lab_wire.sym} 220 -690 0 0 {name=l63 lab=raisesource0}
C {nfet.sym} 260 -640 0 1 {name=Nraiseswitch0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 -640 0 1 {name=l64 lab=raise0}
C {lab_pin.sym} 240 -640 0 0 {name=l65 lab=vss}
T {bit switch} 215 -618 0 1 0.2 0.2 {}
N 240 -610 240 -550 {lab=tail}
C {res.sym} 120 -600 0 1 {name=Rpathraise0 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} 80 -540 0 0 0.2 0.2 {}
N 120 -570 120 -550 {lab=tail}
C {nfet.sym} -260 -740 0 0 {name=Nlower0 model=nmos_rvt l=20n nfin=1}
N -280 -740 -300 -740 {lab=bias}
C {lab_wire.sym} -300 -740 0 0 {name=l66 lab=bias}
C {lab_pin.sym} -240 -740 0 1 {name=l67 lab=vss}
T {one unit} -215 -718 0 0 0.2 0.2 {}
N -240 -800 -240 -770 {lab=sump}
N -240 -710 -240 -690 {lab=lowersource0}
N -240 -690 -240 -670 {lab=lowersource0}
N -240 -690 -120 -690 {lab=lowersource0}
N -120 -690 -120 -630 {lab=lowersource0}
C {lab_wire.sym} -220 -690 0 1 {name=l68 lab=lowersource0}
C {nfet.sym} -260 -640 0 0 {name=Nlowerswitch0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -280 -640 0 0 {name=l69 lab=lower0}
C {lab_pin.sym} -240 -640 0 1 {name=l70 lab=vss}
T {bit switch} -215 -618 0 0 0.2 0.2 {}
N -240 -610 -240 -550 {lab=tail}
C {res.sym} -120 -600 0 0 {name=Rpathlower0 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} -80 -540 0 1 0.2 0.2 {}
N -120 -570 -120 -550 {lab=tail}
C {nfet.sym} 490 -740 0 1 {name=Nraise1 model=nmos_rvt l=20n nfin=2}
N 510 -740 530 -740 {lab=bias}
C {lab_wire.sym} 530 -740 0 1 {name=l71 lab=bias}
C {lab_pin.sym} 470 -740 0 0 {name=l72 lab=vss}
T {2 units} 445 -718 0 1 0.2 0.2 {}
N 470 -800 470 -770 {lab=sumn}
N 470 -710 470 -690 {lab=raisesource1}
N 470 -690 470 -670 {lab=raisesource1}
N 350 -690 470 -690 {lab=raisesource1}
N 350 -690 350 -630 {lab=raisesource1}
C {lab_wire.sym} 450 -690 0 0 {name=l73 lab=raisesource1}
C {nfet.sym} 490 -640 0 1 {name=Nraiseswitch1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 510 -640 0 1 {name=l74 lab=raise1}
C {lab_pin.sym} 470 -640 0 0 {name=l75 lab=vss}
T {bit switch} 445 -618 0 1 0.2 0.2 {}
N 470 -610 470 -550 {lab=tail}
C {res.sym} 350 -600 0 1 {name=Rpathraise1 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} 310 -522 0 0 0.2 0.2 {}
N 350 -570 350 -550 {lab=tail}
C {nfet.sym} -490 -740 0 0 {name=Nlower1 model=nmos_rvt l=20n nfin=2}
N -510 -740 -530 -740 {lab=bias}
C {lab_wire.sym} -530 -740 0 0 {name=l76 lab=bias}
C {lab_pin.sym} -470 -740 0 1 {name=l77 lab=vss}
T {2 units} -445 -718 0 0 0.2 0.2 {}
N -470 -800 -470 -770 {lab=sump}
N -470 -710 -470 -690 {lab=lowersource1}
N -470 -690 -470 -670 {lab=lowersource1}
N -470 -690 -350 -690 {lab=lowersource1}
N -350 -690 -350 -630 {lab=lowersource1}
C {lab_wire.sym} -450 -690 0 1 {name=l78 lab=lowersource1}
C {nfet.sym} -490 -640 0 0 {name=Nlowerswitch1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -510 -640 0 0 {name=l79 lab=lower1}
C {lab_pin.sym} -470 -640 0 1 {name=l80 lab=vss}
T {bit switch} -445 -618 0 0 0.2 0.2 {}
N -470 -610 -470 -550 {lab=tail}
C {res.sym} -350 -600 0 0 {name=Rpathlower1 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} -310 -522 0 1 0.2 0.2 {}
N -350 -570 -350 -550 {lab=tail}
C {nfet.sym} 720 -740 0 1 {name=Nraise2 model=nmos_rvt l=20n nfin=4}
N 740 -740 760 -740 {lab=bias}
C {lab_wire.sym} 760 -740 0 1 {name=l81 lab=bias}
C {lab_pin.sym} 700 -740 0 0 {name=l82 lab=vss}
T {4 units} 675 -718 0 1 0.2 0.2 {}
N 700 -800 700 -770 {lab=sumn}
N 700 -710 700 -690 {lab=raisesource2}
N 700 -690 700 -670 {lab=raisesource2}
N 580 -690 700 -690 {lab=raisesource2}
N 580 -690 580 -630 {lab=raisesource2}
C {lab_wire.sym} 680 -690 0 0 {name=l83 lab=raisesource2}
C {nfet.sym} 720 -640 0 1 {name=Nraiseswitch2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 -640 0 1 {name=l84 lab=raise2}
C {lab_pin.sym} 700 -640 0 0 {name=l85 lab=vss}
T {bit switch} 675 -618 0 1 0.2 0.2 {}
N 700 -610 700 -550 {lab=tail}
C {res.sym} 580 -600 0 1 {name=Rpathraise2 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} 540 -540 0 0 0.2 0.2 {}
N 580 -570 580 -550 {lab=tail}
C {nfet.sym} -720 -740 0 0 {name=Nlower2 model=nmos_rvt l=20n nfin=4}
N -740 -740 -760 -740 {lab=bias}
C {lab_wire.sym} -760 -740 0 0 {name=l86 lab=bias}
C {lab_pin.sym} -700 -740 0 1 {name=l87 lab=vss}
T {4 units} -675 -718 0 0 0.2 0.2 {}
N -700 -800 -700 -770 {lab=sump}
N -700 -710 -700 -690 {lab=lowersource2}
N -700 -690 -700 -670 {lab=lowersource2}
N -700 -690 -580 -690 {lab=lowersource2}
N -580 -690 -580 -630 {lab=lowersource2}
C {lab_wire.sym} -680 -690 0 1 {name=l88 lab=lowersource2}
C {nfet.sym} -720 -640 0 0 {name=Nlowerswitch2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -740 -640 0 0 {name=l89 lab=lower2}
C {lab_pin.sym} -700 -640 0 1 {name=l90 lab=vss}
T {bit switch} -675 -618 0 0 0.2 0.2 {}
N -700 -610 -700 -550 {lab=tail}
C {res.sym} -580 -600 0 0 {name=Rpathlower2 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} -540 -540 0 1 0.2 0.2 {}
N -580 -570 -580 -550 {lab=tail}
C {nfet.sym} 950 -740 0 1 {name=Nraise3 model=nmos_rvt l=20n nfin=8}
N 970 -740 990 -740 {lab=bias}
C {lab_wire.sym} 990 -740 0 1 {name=l91 lab=bias}
C {lab_pin.sym} 930 -740 0 0 {name=l92 lab=vss}
T {8 units} 905 -718 0 1 0.2 0.2 {}
N 930 -800 930 -770 {lab=sumn}
N 930 -710 930 -690 {lab=raisesource3}
N 930 -690 930 -670 {lab=raisesource3}
N 810 -690 930 -690 {lab=raisesource3}
N 810 -690 810 -630 {lab=raisesource3}
C {lab_wire.sym} 910 -690 0 0 {name=l93 lab=raisesource3}
C {nfet.sym} 950 -640 0 1 {name=Nraiseswitch3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 970 -640 0 1 {name=l94 lab=raise3}
C {lab_pin.sym} 930 -640 0 0 {name=l95 lab=vss}
T {bit switch} 905 -618 0 1 0.2 0.2 {}
N 930 -610 930 -550 {lab=tail}
C {res.sym} 810 -600 0 1 {name=Rpathraise3 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} 770 -522 0 0 0.2 0.2 {}
N 810 -570 810 -550 {lab=tail}
C {nfet.sym} -950 -740 0 0 {name=Nlower3 model=nmos_rvt l=20n nfin=8}
N -970 -740 -990 -740 {lab=bias}
C {lab_wire.sym} -990 -740 0 0 {name=l96 lab=bias}
C {lab_pin.sym} -930 -740 0 1 {name=l97 lab=vss}
T {8 units} -905 -718 0 0 0.2 0.2 {}
N -930 -800 -930 -770 {lab=sump}
N -930 -710 -930 -690 {lab=lowersource3}
N -930 -690 -930 -670 {lab=lowersource3}
N -930 -690 -810 -690 {lab=lowersource3}
N -810 -690 -810 -630 {lab=lowersource3}
C {lab_wire.sym} -910 -690 0 1 {name=l98 lab=lowersource3}
C {nfet.sym} -950 -640 0 0 {name=Nlowerswitch3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -970 -640 0 0 {name=l99 lab=lower3}
C {lab_pin.sym} -930 -640 0 1 {name=l100 lab=vss}
T {bit switch} -905 -618 0 0 0.2 0.2 {}
N -930 -610 -930 -550 {lab=tail}
C {res.sym} -810 -600 0 0 {name=Rpathlower3 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} -770 -522 0 1 0.2 0.2 {}
N -810 -570 -810 -550 {lab=tail}
C {nfet.sym} 1180 -740 0 1 {name=Nraise4 model=nmos_rvt l=20n nfin=16}
N 1200 -740 1220 -740 {lab=bias}
C {lab_wire.sym} 1220 -740 0 1 {name=l101 lab=bias}
C {lab_pin.sym} 1160 -740 0 0 {name=l102 lab=vss}
T {16 units} 1135 -718 0 1 0.2 0.2 {}
N 1160 -800 1160 -770 {lab=sumn}
N 1160 -710 1160 -690 {lab=raisesource4}
N 1160 -690 1160 -670 {lab=raisesource4}
N 1040 -690 1160 -690 {lab=raisesource4}
N 1040 -690 1040 -630 {lab=raisesource4}
C {lab_wire.sym} 1140 -690 0 0 {name=l103 lab=raisesource4}
C {nfet.sym} 1180 -640 0 1 {name=Nraiseswitch4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1200 -640 0 1 {name=l104 lab=raise4}
C {lab_pin.sym} 1160 -640 0 0 {name=l105 lab=vss}
T {bit switch} 1135 -618 0 1 0.2 0.2 {}
N 1160 -610 1160 -550 {lab=tail}
C {res.sym} 1040 -600 0 1 {name=Rpathraise4 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} 1000 -540 0 0 0.2 0.2 {}
N 1040 -570 1040 -550 {lab=tail}
C {nfet.sym} -1180 -740 0 0 {name=Nlower4 model=nmos_rvt l=20n nfin=16}
N -1200 -740 -1220 -740 {lab=bias}
C {lab_wire.sym} -1220 -740 0 0 {name=l106 lab=bias}
C {lab_pin.sym} -1160 -740 0 1 {name=l107 lab=vss}
T {16 units} -1135 -718 0 0 0.2 0.2 {}
N -1160 -800 -1160 -770 {lab=sump}
N -1160 -710 -1160 -690 {lab=lowersource4}
N -1160 -690 -1160 -670 {lab=lowersource4}
N -1160 -690 -1040 -690 {lab=lowersource4}
N -1040 -690 -1040 -630 {lab=lowersource4}
C {lab_wire.sym} -1140 -690 0 1 {name=l108 lab=lowersource4}
C {nfet.sym} -1180 -640 0 0 {name=Nlowerswitch4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -1200 -640 0 0 {name=l109 lab=lower4}
C {lab_pin.sym} -1160 -640 0 1 {name=l110 lab=vss}
T {bit switch} -1135 -618 0 0 0.2 0.2 {}
N -1160 -610 -1160 -550 {lab=tail}
C {res.sym} -1040 -600 0 0 {name=Rpathlower4 value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} -1000 -540 0 1 0.2 0.2 {}
N -1040 -570 -1040 -550 {lab=tail}
C {nfet.sym} -1410 -740 0 0 {name=Nlowerunit model=nmos_rvt l=20n nfin=1}
N -1430 -740 -1450 -740 {lab=bias}
C {lab_wire.sym} -1450 -740 0 0 {name=l111 lab=bias}
C {lab_pin.sym} -1390 -740 0 1 {name=l112 lab=vss}
T {one unit, so code -1 lowers by one step} -1365 -715 0 0 0.2 0.2 {}
N -1390 -800 -1390 -770 {lab=sump}
N -1390 -710 -1390 -690 {lab=lowerunitsource}
N -1390 -690 -1390 -670 {lab=lowerunitsource}
N -1390 -690 -1270 -690 {lab=lowerunitsource}
N -1270 -690 -1270 -630 {lab=lowerunitsource}
C {lab_wire.sym} -1390 -700 0 0 {name=l113 lab=lowerunitsource}
C {nfet.sym} -1370 -640 0 1 {name=Nlowerunitswitch model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1350 -640 0 1 {name=l114 lab=trim5}
C {lab_pin.sym} -1390 -640 0 0 {name=l115 lab=vss}
T {on for negative codes} -1415 -618 0 1 0.2 0.2 {}
N -1390 -610 -1390 -550 {lab=tail}
C {res.sym} -1270 -600 0 0 {name=Rpathlowerunit value="\{10meg*rscale\}" m=1}
T {DC path for an off weight, so the operating point converges} -1230 -522 0 1 0.2 0.2 {}
N -1270 -570 -1270 -550 {lab=tail}
C {nfet.sym} 1410 -740 0 1 {name=Nbalance model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1430 -740 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1390 -710 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1390 -740 0 0 {name=l118 lab=vss}
T {evens the weight drains on both sides} 1365 -783 0 1 0.2 0.2 {}
N 1390 -800 1390 -770 {lab=sumn}
N -1390 -800 -1160 -800 {lab=sump}
N -1160 -800 -930 -800 {lab=sump}
N -930 -800 -700 -800 {lab=sump}
N -700 -800 -470 -800 {lab=sump}
N -470 -800 -240 -800 {lab=sump}
C {lab_wire.sym} -360 -800 0 1 {name=l119 lab=sump}
N 240 -800 470 -800 {lab=sumn}
N 470 -800 700 -800 {lab=sumn}
N 700 -800 930 -800 {lab=sumn}
N 930 -800 1160 -800 {lab=sumn}
N 1160 -800 1390 -800 {lab=sumn}
C {lab_wire.sym} 360 -800 0 0 {name=l120 lab=sumn}
N -1390 -550 -1270 -550 {lab=tail}
N -1270 -550 -1160 -550 {lab=tail}
N -1160 -550 -1040 -550 {lab=tail}
N -1040 -550 -930 -550 {lab=tail}
N -930 -550 -810 -550 {lab=tail}
N -810 -550 -700 -550 {lab=tail}
N -700 -550 -580 -550 {lab=tail}
N -580 -550 -470 -550 {lab=tail}
N -470 -550 -350 -550 {lab=tail}
N -350 -550 -240 -550 {lab=tail}
N -240 -550 -120 -550 {lab=tail}
N -120 -550 120 -550 {lab=tail}
N 120 -550 240 -550 {lab=tail}
N 240 -550 350 -550 {lab=tail}
N 350 -550 470 -550 {lab=tail}
N 470 -550 580 -550 {lab=tail}
N 580 -550 700 -550 {lab=tail}
N 700 -550 810 -550 {lab=tail}
N 810 -550 930 -550 {lab=tail}
N 930 -550 1040 -550 {lab=tail}
N 1040 -550 1160 -550 {lab=tail}
C {lab_wire.sym} 0 -550 0 0 {name=l121 lab=tail}
C {nfet.sym} -210 -220 0 0 {name=Nraisebit0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -230 -220 0 0 {name=l127 lab=trimb0}
C {lab_pin.sym} -190 -190 0 1 {name=l128 lab=vss}
C {lab_pin.sym} -190 -220 0 1 {name=l129 lab=vss}
T {sign-magnitude decode, minimum size} -280 -78 0 0 0.2 0.2 {}
C {nfet.sym} -210 -120 0 0 {name=Nraisesign0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -230 -120 0 0 {name=l130 lab=trim5}
C {lab_pin.sym} -190 -90 0 1 {name=l131 lab=vss}
C {lab_pin.sym} -190 -120 0 1 {name=l132 lab=vss}
T {sign-magnitude decode, minimum size} -280 -60 0 0 0.2 0.2 {}
C {pfet.sym} -210 -410 2 1 {name=Nraisebitup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -230 -410 0 0 {name=l133 lab=trimb0}
C {lab_pin.sym} -190 -440 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} -190 -410 0 1 {name=l135 lab=vdd}
T {sign-magnitude decode, minimum size} -280 -42 0 0 0.2 0.2 {}
C {pfet.sym} -210 -320 2 1 {name=Nraisesignup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -230 -320 0 0 {name=l136 lab=trim5}
C {lab_pin.sym} -190 -320 0 1 {name=l137 lab=vdd}
T {sign-magnitude decode, minimum size} -280 -24 0 0 0.2 0.2 {}
N -190 -380 -190 -350 {lab=raisestack0}
C {lab_wire.sym} -190 -360 0 1 {name=l138 lab=raisestack0}
N -190 -290 -190 -270 {lab=raise0}
N -190 -270 -190 -250 {lab=raise0}
N -190 -270 -70 -270 {lab=raise0}
N -70 -270 -70 -150 {lab=raise0}
N -190 -150 -70 -150 {lab=raise0}
C {lab_wire.sym} -130 -270 0 1 {name=l139 lab=raise0}
C {nfet.sym} -450 -220 0 0 {name=Nlowerbit0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -470 -220 0 0 {name=l140 lab=trim0}
C {lab_pin.sym} -430 -190 0 1 {name=l141 lab=vss}
C {lab_pin.sym} -430 -220 0 1 {name=l142 lab=vss}
T {sign-magnitude decode, minimum size} -520 -78 0 0 0.2 0.2 {}
C {nfet.sym} -450 -120 0 0 {name=Nlowersign0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -470 -120 0 0 {name=l143 lab=trimb5}
C {lab_pin.sym} -430 -90 0 1 {name=l144 lab=vss}
C {lab_pin.sym} -430 -120 0 1 {name=l145 lab=vss}
T {sign-magnitude decode, minimum size} -520 -60 0 0 0.2 0.2 {}
C {pfet.sym} -450 -410 2 1 {name=Nlowerbitup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -470 -410 0 0 {name=l146 lab=trim0}
C {lab_pin.sym} -430 -440 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} -430 -410 0 1 {name=l148 lab=vdd}
T {sign-magnitude decode, minimum size} -520 -42 0 0 0.2 0.2 {}
C {pfet.sym} -450 -320 2 1 {name=Nlowersignup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -470 -320 0 0 {name=l149 lab=trimb5}
C {lab_pin.sym} -430 -320 0 1 {name=l150 lab=vdd}
T {sign-magnitude decode, minimum size} -520 -24 0 0 0.2 0.2 {}
N -430 -380 -430 -350 {lab=lowerstack0}
C {lab_wire.sym} -430 -360 0 1 {name=l151 lab=lowerstack0}
N -430 -290 -430 -270 {lab=lower0}
N -430 -270 -430 -250 {lab=lower0}
N -430 -270 -310 -270 {lab=lower0}
N -310 -270 -310 -150 {lab=lower0}
N -430 -150 -310 -150 {lab=lower0}
C {lab_wire.sym} -370 -270 0 1 {name=l152 lab=lower0}
C {nfet.sym} 30 -220 0 0 {name=Nraisebit1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 10 -220 0 0 {name=l153 lab=trimb1}
C {lab_pin.sym} 50 -190 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 50 -220 0 1 {name=l155 lab=vss}
T {sign-magnitude decode, minimum size} -40 -78 0 0 0.2 0.2 {}
C {nfet.sym} 30 -120 0 0 {name=Nraisesign1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 10 -120 0 0 {name=l156 lab=trim5}
C {lab_pin.sym} 50 -90 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 50 -120 0 1 {name=l158 lab=vss}
T {sign-magnitude decode, minimum size} -40 -60 0 0 0.2 0.2 {}
C {pfet.sym} 30 -410 2 1 {name=Nraisebitup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 10 -410 0 0 {name=l159 lab=trimb1}
C {lab_pin.sym} 50 -440 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 50 -410 0 1 {name=l161 lab=vdd}
T {sign-magnitude decode, minimum size} -40 -42 0 0 0.2 0.2 {}
C {pfet.sym} 30 -320 2 1 {name=Nraisesignup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 10 -320 0 0 {name=l162 lab=trim5}
C {lab_pin.sym} 50 -320 0 1 {name=l163 lab=vdd}
T {sign-magnitude decode, minimum size} -40 -24 0 0 0.2 0.2 {}
N 50 -380 50 -350 {lab=raisestack1}
C {lab_wire.sym} 50 -360 0 1 {name=l164 lab=raisestack1}
N 50 -290 50 -270 {lab=raise1}
N 50 -270 50 -250 {lab=raise1}
N 50 -270 170 -270 {lab=raise1}
N 170 -270 170 -150 {lab=raise1}
N 50 -150 170 -150 {lab=raise1}
C {lab_wire.sym} 110 -270 0 1 {name=l165 lab=raise1}
C {nfet.sym} -690 -220 0 0 {name=Nlowerbit1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -710 -220 0 0 {name=l166 lab=trim1}
C {lab_pin.sym} -670 -190 0 1 {name=l167 lab=vss}
C {lab_pin.sym} -670 -220 0 1 {name=l168 lab=vss}
T {sign-magnitude decode, minimum size} -760 -78 0 0 0.2 0.2 {}
C {nfet.sym} -690 -120 0 0 {name=Nlowersign1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -710 -120 0 0 {name=l169 lab=trimb5}
C {lab_pin.sym} -670 -90 0 1 {name=l170 lab=vss}
C {lab_pin.sym} -670 -120 0 1 {name=l171 lab=vss}
T {sign-magnitude decode, minimum size} -760 -60 0 0 0.2 0.2 {}
C {pfet.sym} -690 -410 2 1 {name=Nlowerbitup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -710 -410 0 0 {name=l172 lab=trim1}
C {lab_pin.sym} -670 -440 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} -670 -410 0 1 {name=l174 lab=vdd}
T {sign-magnitude decode, minimum size} -760 -42 0 0 0.2 0.2 {}
C {pfet.sym} -690 -320 2 1 {name=Nlowersignup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -710 -320 0 0 {name=l175 lab=trimb5}
C {lab_pin.sym} -670 -320 0 1 {name=l176 lab=vdd}
T {sign-magnitude decode, minimum size} -760 -24 0 0 0.2 0.2 {}
N -670 -380 -670 -350 {lab=lowerstack1}
C {lab_wire.sym} -670 -360 0 1 {name=l177 lab=lowerstack1}
N -670 -290 -670 -270 {lab=lower1}
N -670 -270 -670 -250 {lab=lower1}
N -670 -270 -550 -270 {lab=lower1}
N -550 -270 -550 -150 {lab=lower1}
N -670 -150 -550 -150 {lab=lower1}
C {lab_wire.sym} -610 -270 0 1 {name=l178 lab=lower1}
C {nfet.sym} 270 -220 0 0 {name=Nraisebit2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 250 -220 0 0 {name=l179 lab=trimb2}
C {lab_pin.sym} 290 -190 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 290 -220 0 1 {name=l181 lab=vss}
T {sign-magnitude decode, minimum size} 200 -78 0 0 0.2 0.2 {}
C {nfet.sym} 270 -120 0 0 {name=Nraisesign2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 250 -120 0 0 {name=l182 lab=trim5}
C {lab_pin.sym} 290 -90 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 290 -120 0 1 {name=l184 lab=vss}
T {sign-magnitude decode, minimum size} 200 -60 0 0 0.2 0.2 {}
C {pfet.sym} 270 -410 2 1 {name=Nraisebitup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 250 -410 0 0 {name=l185 lab=trimb2}
C {lab_pin.sym} 290 -440 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 290 -410 0 1 {name=l187 lab=vdd}
T {sign-magnitude decode, minimum size} 200 -42 0 0 0.2 0.2 {}
C {pfet.sym} 270 -320 2 1 {name=Nraisesignup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 250 -320 0 0 {name=l188 lab=trim5}
C {lab_pin.sym} 290 -320 0 1 {name=l189 lab=vdd}
T {sign-magnitude decode, minimum size} 200 -24 0 0 0.2 0.2 {}
N 290 -380 290 -350 {lab=raisestack2}
C {lab_wire.sym} 290 -360 0 1 {name=l190 lab=raisestack2}
N 290 -290 290 -270 {lab=raise2}
N 290 -270 290 -250 {lab=raise2}
N 290 -270 410 -270 {lab=raise2}
N 410 -270 410 -150 {lab=raise2}
N 290 -150 410 -150 {lab=raise2}
C {lab_wire.sym} 350 -270 0 1 {name=l191 lab=raise2}
C {nfet.sym} -930 -220 0 0 {name=Nlowerbit2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -950 -220 0 0 {name=l192 lab=trim2}
C {lab_pin.sym} -910 -190 0 1 {name=l193 lab=vss}
C {lab_pin.sym} -910 -220 0 1 {name=l194 lab=vss}
T {sign-magnitude decode, minimum size} -1000 -78 0 0 0.2 0.2 {}
C {nfet.sym} -930 -120 0 0 {name=Nlowersign2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -950 -120 0 0 {name=l195 lab=trimb5}
C {lab_pin.sym} -910 -90 0 1 {name=l196 lab=vss}
C {lab_pin.sym} -910 -120 0 1 {name=l197 lab=vss}
T {sign-magnitude decode, minimum size} -1000 -60 0 0 0.2 0.2 {}
C {pfet.sym} -930 -410 2 1 {name=Nlowerbitup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -950 -410 0 0 {name=l198 lab=trim2}
C {lab_pin.sym} -910 -440 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} -910 -410 0 1 {name=l200 lab=vdd}
T {sign-magnitude decode, minimum size} -1000 -42 0 0 0.2 0.2 {}
C {pfet.sym} -930 -320 2 1 {name=Nlowersignup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -950 -320 0 0 {name=l201 lab=trimb5}
C {lab_pin.sym} -910 -320 0 1 {name=l202 lab=vdd}
T {sign-magnitude decode, minimum size} -1000 -24 0 0 0.2 0.2 {}
N -910 -380 -910 -350 {lab=lowerstack2}
C {lab_wire.sym} -910 -360 0 1 {name=l203 lab=lowerstack2}
N -910 -290 -910 -270 {lab=lower2}
N -910 -270 -910 -250 {lab=lower2}
N -910 -270 -790 -270 {lab=lower2}
N -790 -270 -790 -150 {lab=lower2}
N -910 -150 -790 -150 {lab=lower2}
C {lab_wire.sym} -850 -270 0 1 {name=l204 lab=lower2}
C {nfet.sym} 510 -220 0 0 {name=Nraisebit3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 490 -220 0 0 {name=l205 lab=trimb3}
C {lab_pin.sym} 530 -190 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 530 -220 0 1 {name=l207 lab=vss}
T {sign-magnitude decode, minimum size} 440 -78 0 0 0.2 0.2 {}
C {nfet.sym} 510 -120 0 0 {name=Nraisesign3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 490 -120 0 0 {name=l208 lab=trim5}
C {lab_pin.sym} 530 -90 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 530 -120 0 1 {name=l210 lab=vss}
T {sign-magnitude decode, minimum size} 440 -60 0 0 0.2 0.2 {}
C {pfet.sym} 510 -410 2 1 {name=Nraisebitup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 490 -410 0 0 {name=l211 lab=trimb3}
C {lab_pin.sym} 530 -440 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 530 -410 0 1 {name=l213 lab=vdd}
T {sign-magnitude decode, minimum size} 440 -42 0 0 0.2 0.2 {}
C {pfet.sym} 510 -320 2 1 {name=Nraisesignup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 490 -320 0 0 {name=l214 lab=trim5}
C {lab_pin.sym} 530 -320 0 1 {name=l215 lab=vdd}
T {sign-magnitude decode, minimum size} 440 -24 0 0 0.2 0.2 {}
N 530 -380 530 -350 {lab=raisestack3}
C {lab_wire.sym} 530 -360 0 1 {name=l216 lab=raisestack3}
N 530 -290 530 -270 {lab=raise3}
N 530 -270 530 -250 {lab=raise3}
N 530 -270 650 -270 {lab=raise3}
N 650 -270 650 -150 {lab=raise3}
N 530 -150 650 -150 {lab=raise3}
C {lab_wire.sym} 590 -270 0 1 {name=l217 lab=raise3}
C {nfet.sym} -1170 -220 0 0 {name=Nlowerbit3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1190 -220 0 0 {name=l218 lab=trim3}
C {lab_pin.sym} -1150 -190 0 1 {name=l219 lab=vss}
C {lab_pin.sym} -1150 -220 0 1 {name=l220 lab=vss}
T {sign-magnitude decode, minimum size} -1240 -78 0 0 0.2 0.2 {}
C {nfet.sym} -1170 -120 0 0 {name=Nlowersign3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1190 -120 0 0 {name=l221 lab=trimb5}
C {lab_pin.sym} -1150 -90 0 1 {name=l222 lab=vss}
C {lab_pin.sym} -1150 -120 0 1 {name=l223 lab=vss}
T {sign-magnitude decode, minimum size} -1240 -60 0 0 0.2 0.2 {}
C {pfet.sym} -1170 -410 2 1 {name=Nlowerbitup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1190 -410 0 0 {name=l224 lab=trim3}
C {lab_pin.sym} -1150 -440 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} -1150 -410 0 1 {name=l226 lab=vdd}
T {sign-magnitude decode, minimum size} -1240 -42 0 0 0.2 0.2 {}
C {pfet.sym} -1170 -320 2 1 {name=Nlowersignup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1190 -320 0 0 {name=l227 lab=trimb5}
C {lab_pin.sym} -1150 -320 0 1 {name=l228 lab=vdd}
T {sign-magnitude decode, minimum size} -1240 -24 0 0 0.2 0.2 {}
N -1150 -380 -1150 -350 {lab=lowerstack3}
C {lab_wire.sym} -1150 -360 0 1 {name=l229 lab=lowerstack3}
N -1150 -290 -1150 -270 {lab=lower3}
N -1150 -270 -1150 -250 {lab=lower3}
N -1150 -270 -1030 -270 {lab=lower3}
N -1030 -270 -1030 -150 {lab=lower3}
N -1150 -150 -1030 -150 {lab=lower3}
C {lab_wire.sym} -1090 -270 0 1 {name=l230 lab=lower3}
C {nfet.sym} 750 -220 0 0 {name=Nraisebit4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 730 -220 0 0 {name=l231 lab=trimb4}
C {lab_pin.sym} 770 -190 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 770 -220 0 1 {name=l233 lab=vss}
T {sign-magnitude decode, minimum size} 680 -78 0 0 0.2 0.2 {}
C {nfet.sym} 750 -120 0 0 {name=Nraisesign4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 730 -120 0 0 {name=l234 lab=trim5}
C {lab_pin.sym} 770 -90 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 770 -120 0 1 {name=l236 lab=vss}
T {sign-magnitude decode, minimum size} 680 -60 0 0 0.2 0.2 {}
C {pfet.sym} 750 -410 2 1 {name=Nraisebitup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 730 -410 0 0 {name=l237 lab=trimb4}
C {lab_pin.sym} 770 -440 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 770 -410 0 1 {name=l239 lab=vdd}
T {sign-magnitude decode, minimum size} 680 -42 0 0 0.2 0.2 {}
C {pfet.sym} 750 -320 2 1 {name=Nraisesignup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 730 -320 0 0 {name=l240 lab=trim5}
C {lab_pin.sym} 770 -320 0 1 {name=l241 lab=vdd}
T {sign-magnitude decode, minimum size} 680 -24 0 0 0.2 0.2 {}
N 770 -380 770 -350 {lab=raisestack4}
C {lab_wire.sym} 770 -360 0 1 {name=l242 lab=raisestack4}
N 770 -290 770 -270 {lab=raise4}
N 770 -270 770 -250 {lab=raise4}
N 770 -270 890 -270 {lab=raise4}
N 890 -270 890 -150 {lab=raise4}
N 770 -150 890 -150 {lab=raise4}
C {lab_wire.sym} 830 -270 0 1 {name=l243 lab=raise4}
C {nfet.sym} -1410 -220 0 0 {name=Nlowerbit4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1430 -220 0 0 {name=l244 lab=trim4}
C {lab_pin.sym} -1390 -190 0 1 {name=l245 lab=vss}
C {lab_pin.sym} -1390 -220 0 1 {name=l246 lab=vss}
T {sign-magnitude decode, minimum size} -1480 -78 0 0 0.2 0.2 {}
C {nfet.sym} -1410 -120 0 0 {name=Nlowersign4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1430 -120 0 0 {name=l247 lab=trimb5}
C {lab_pin.sym} -1390 -90 0 1 {name=l248 lab=vss}
C {lab_pin.sym} -1390 -120 0 1 {name=l249 lab=vss}
T {sign-magnitude decode, minimum size} -1480 -60 0 0 0.2 0.2 {}
C {pfet.sym} -1410 -410 2 1 {name=Nlowerbitup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1430 -410 0 0 {name=l250 lab=trim4}
C {lab_pin.sym} -1390 -440 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} -1390 -410 0 1 {name=l252 lab=vdd}
T {sign-magnitude decode, minimum size} -1480 -42 0 0 0.2 0.2 {}
C {pfet.sym} -1410 -320 2 1 {name=Nlowersignup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -1430 -320 0 0 {name=l253 lab=trimb5}
C {lab_pin.sym} -1390 -320 0 1 {name=l254 lab=vdd}
T {sign-magnitude decode, minimum size} -1480 -24 0 0 0.2 0.2 {}
N -1390 -380 -1390 -350 {lab=lowerstack4}
C {lab_wire.sym} -1390 -360 0 1 {name=l255 lab=lowerstack4}
N -1390 -290 -1390 -270 {lab=lower4}
N -1390 -270 -1390 -250 {lab=lower4}
N -1390 -270 -1270 -270 {lab=lower4}
N -1270 -270 -1270 -150 {lab=lower4}
N -1390 -150 -1270 -150 {lab=lower4}
C {lab_wire.sym} -1330 -270 0 1 {name=l256 lab=lower4}
C {nfet.sym} 990 -310 0 0 {name=Ninvertdown0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1010 -280 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 1010 -310 0 1 {name=l258 lab=vss}
T {static, minimum size} 950 -268 0 0 0.2 0.2 {}
C {pfet.sym} 990 -410 2 1 {name=Ninvertup0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1010 -440 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1010 -410 0 1 {name=l260 lab=vdd}
T {static, minimum size} 950 -250 0 0 0.2 0.2 {}
N 970 -410 970 -370 {lab=trim0}
N 970 -370 970 -310 {lab=trim0}
N 950 -370 970 -370 {lab=trim0}
C {lab_pin.sym} 950 -370 0 0 {name=l261 lab=trim0}
N 1010 -380 1010 -350 {lab=trimb0}
N 1010 -350 1010 -340 {lab=trimb0}
N 1010 -350 1060 -350 {lab=trimb0}
C {lab_pin.sym} 1060 -350 0 1 {name=l262 lab=trimb0}
C {nfet.sym} 1190 -310 0 0 {name=Ninvertdown1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1210 -280 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1210 -310 0 1 {name=l264 lab=vss}
T {static, minimum size} 1150 -268 0 0 0.2 0.2 {}
C {pfet.sym} 1190 -410 2 1 {name=Ninvertup1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1210 -440 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 1210 -410 0 1 {name=l266 lab=vdd}
T {static, minimum size} 1150 -250 0 0 0.2 0.2 {}
N 1170 -410 1170 -370 {lab=trim1}
N 1170 -370 1170 -310 {lab=trim1}
N 1150 -370 1170 -370 {lab=trim1}
C {lab_pin.sym} 1150 -370 0 0 {name=l267 lab=trim1}
N 1210 -380 1210 -350 {lab=trimb1}
N 1210 -350 1210 -340 {lab=trimb1}
N 1210 -350 1260 -350 {lab=trimb1}
C {lab_pin.sym} 1260 -350 0 1 {name=l268 lab=trimb1}
C {nfet.sym} 1390 -310 0 0 {name=Ninvertdown2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1410 -280 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 1410 -310 0 1 {name=l270 lab=vss}
T {static, minimum size} 1350 -268 0 0 0.2 0.2 {}
C {pfet.sym} 1390 -410 2 1 {name=Ninvertup2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1410 -440 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1410 -410 0 1 {name=l272 lab=vdd}
T {static, minimum size} 1350 -250 0 0 0.2 0.2 {}
N 1370 -410 1370 -370 {lab=trim2}
N 1370 -370 1370 -310 {lab=trim2}
N 1350 -370 1370 -370 {lab=trim2}
C {lab_pin.sym} 1350 -370 0 0 {name=l273 lab=trim2}
N 1410 -380 1410 -350 {lab=trimb2}
N 1410 -350 1410 -340 {lab=trimb2}
N 1410 -350 1460 -350 {lab=trimb2}
C {lab_pin.sym} 1460 -350 0 1 {name=l274 lab=trimb2}
C {nfet.sym} 990 -80 0 0 {name=Ninvertdown3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1010 -50 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1010 -80 0 1 {name=l276 lab=vss}
T {static, minimum size} 950 -38 0 0 0.2 0.2 {}
C {pfet.sym} 990 -180 2 1 {name=Ninvertup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1010 -210 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1010 -180 0 1 {name=l278 lab=vdd}
T {static, minimum size} 950 -20 0 0 0.2 0.2 {}
N 970 -180 970 -140 {lab=trim3}
N 970 -140 970 -80 {lab=trim3}
N 950 -140 970 -140 {lab=trim3}
C {lab_pin.sym} 950 -140 0 0 {name=l279 lab=trim3}
N 1010 -150 1010 -120 {lab=trimb3}
N 1010 -120 1010 -110 {lab=trimb3}
N 1010 -120 1060 -120 {lab=trimb3}
C {lab_pin.sym} 1060 -120 0 1 {name=l280 lab=trimb3}
C {nfet.sym} 1190 -80 0 0 {name=Ninvertdown4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1210 -50 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1210 -80 0 1 {name=l282 lab=vss}
T {static, minimum size} 1150 -38 0 0 0.2 0.2 {}
C {pfet.sym} 1190 -180 2 1 {name=Ninvertup4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1210 -210 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1210 -180 0 1 {name=l284 lab=vdd}
T {static, minimum size} 1150 -20 0 0 0.2 0.2 {}
N 1170 -180 1170 -140 {lab=trim4}
N 1170 -140 1170 -80 {lab=trim4}
N 1150 -140 1170 -140 {lab=trim4}
C {lab_pin.sym} 1150 -140 0 0 {name=l285 lab=trim4}
N 1210 -150 1210 -120 {lab=trimb4}
N 1210 -120 1210 -110 {lab=trimb4}
N 1210 -120 1260 -120 {lab=trimb4}
C {lab_pin.sym} 1260 -120 0 1 {name=l286 lab=trimb4}
C {nfet.sym} 1390 -80 0 0 {name=Ninvertdown5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1410 -50 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1410 -80 0 1 {name=l288 lab=vss}
T {static, minimum size} 1350 -38 0 0 0.2 0.2 {}
C {pfet.sym} 1390 -180 2 1 {name=Ninvertup5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1410 -210 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 1410 -180 0 1 {name=l290 lab=vdd}
T {static, minimum size} 1350 -20 0 0 0.2 0.2 {}
N 1370 -180 1370 -140 {lab=trim5}
N 1370 -140 1370 -80 {lab=trim5}
N 1350 -140 1370 -140 {lab=trim5}
C {lab_pin.sym} 1350 -140 0 0 {name=l291 lab=trim5}
N 1410 -150 1410 -120 {lab=trimb5}
N 1410 -120 1410 -110 {lab=trimb5}
N 1410 -120 1460 -120 {lab=trimb5}
C {lab_pin.sym} 1460 -120 0 1 {name=l292 lab=trimb5}
C {pfet.sym} -520 90 2 1 {name=Nsetup model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -500 60 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} -500 90 0 1 {name=l294 lab=vdd}
T {inverts outn for the qb pull-down} -560 232 0 0 0.2 0.2 {}
C {nfet.sym} -520 190 0 0 {name=Nsetdown model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} -500 220 0 1 {name=l295 lab=vss}
C {lab_pin.sym} -500 190 0 1 {name=l296 lab=vss}
T {inverts outn for the qb pull-down} -560 250 0 0 0.2 0.2 {}
N -540 90 -540 130 {lab=outn}
N -540 130 -540 190 {lab=outn}
N -560 130 -540 130 {lab=outn}
C {lab_pin.sym} -560 130 0 0 {name=l297 lab=outn}
N -500 120 -500 150 {lab=set}
N -500 150 -500 160 {lab=set}
N -500 150 -450 150 {lab=set}
C {lab_pin.sym} -450 150 0 1 {name=l298 lab=set}
C {pfet.sym} 480 90 2 1 {name=Nresetup model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 500 60 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 500 90 0 1 {name=l300 lab=vdd}
T {inverts outp for the q pull-down} 440 232 0 0 0.2 0.2 {}
C {nfet.sym} 480 190 0 0 {name=Nresetdown model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 500 220 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 500 190 0 1 {name=l302 lab=vss}
T {inverts outp for the q pull-down} 440 250 0 0 0.2 0.2 {}
N 460 90 460 130 {lab=outp}
N 460 130 460 190 {lab=outp}
N 440 130 460 130 {lab=outp}
C {lab_pin.sym} 440 130 0 0 {name=l303 lab=outp}
N 500 120 500 150 {lab=reset}
N 500 150 500 160 {lab=reset}
N 500 150 550 150 {lab=reset}
C {lab_pin.sym} 550 150 0 1 {name=l304 lab=reset}
C {pfet.sym} -320 90 2 1 {name=Nqup model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} -340 90 0 0 {name=l305 lab=outn}
C {lab_pin.sym} -300 60 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} -300 90 0 1 {name=l307 lab=vdd}
T {drives q high from outn directly} -360 232 0 0 0.2 0.2 {}
C {nfet.sym} -320 190 0 0 {name=Nqdown model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -340 190 0 0 {name=l308 lab=reset}
C {lab_pin.sym} -300 220 0 1 {name=l309 lab=vss}
C {lab_pin.sym} -300 190 0 1 {name=l310 lab=vss}
T {drives q low} -360 250 0 0 0.2 0.2 {}
N -300 120 -300 150 {lab=q}
N -300 150 -300 160 {lab=q}
N -300 150 -250 150 {lab=q}
C {lab_pin.sym} -250 150 0 1 {name=l311 lab=q}
C {pfet.sym} 280 90 2 1 {name=Nqbup model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 260 90 0 0 {name=l312 lab=outp}
C {lab_pin.sym} 300 60 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 300 90 0 1 {name=l314 lab=vdd}
T {drives qb high from outp directly} 240 232 0 0 0.2 0.2 {}
C {nfet.sym} 280 190 0 0 {name=Nqbdown model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 260 190 0 0 {name=l315 lab=set}
C {lab_pin.sym} 300 220 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 300 190 0 1 {name=l317 lab=vss}
T {drives qb low} 240 250 0 0 0.2 0.2 {}
N 300 120 300 150 {lab=qb}
N 300 150 300 160 {lab=qb}
N 300 150 350 150 {lab=qb}
C {lab_pin.sym} 350 150 0 1 {name=l318 lab=qb}
C {pfet.sym} -120 90 2 1 {name=Nkeepqup model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -100 60 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} -100 90 0 1 {name=l320 lab=vdd}
T {rvt keeper, weak against the drivers} -160 232 0 0 0.2 0.2 {}
C {nfet.sym} -120 190 0 0 {name=Nkeepqdown model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -100 220 0 1 {name=l321 lab=vss}
C {lab_pin.sym} -100 190 0 1 {name=l322 lab=vss}
T {rvt keeper, weak against the drivers} -160 250 0 0 0.2 0.2 {}
N -140 90 -140 130 {lab=qb}
N -140 130 -140 190 {lab=qb}
N -160 130 -140 130 {lab=qb}
C {lab_pin.sym} -160 130 0 0 {name=l323 lab=qb}
N -100 120 -100 150 {lab=q}
N -100 150 -100 160 {lab=q}
N -100 150 -50 150 {lab=q}
C {lab_pin.sym} -50 150 0 1 {name=l324 lab=q}
C {pfet.sym} 80 90 2 1 {name=Nkeepqbup model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 100 60 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 100 90 0 1 {name=l326 lab=vdd}
T {rvt keeper, weak against the drivers} 40 232 0 0 0.2 0.2 {}
C {nfet.sym} 80 190 0 0 {name=Nkeepqbdown model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 100 220 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 100 190 0 1 {name=l328 lab=vss}
T {rvt keeper, weak against the drivers} 40 250 0 0 0.2 0.2 {}
N 60 90 60 130 {lab=q}
N 60 130 60 190 {lab=q}
N 40 130 60 130 {lab=q}
C {lab_pin.sym} 40 130 0 0 {name=l329 lab=q}
N 100 120 100 150 {lab=qb}
N 100 150 100 160 {lab=qb}
N 100 150 150 150 {lab=qb}
C {lab_pin.sym} 150 150 0 1 {name=l330 lab=qb}

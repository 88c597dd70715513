v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=d2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=d3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=d4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=d5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=h0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=h1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=h2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=h3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=h4}
C {ipin.sym} -400 440 0 0 {name=p12 lab=h5}
C {ipin.sym} -400 480 0 0 {name=p13 lab=e0}
C {ipin.sym} -400 520 0 0 {name=p14 lab=e1}
C {ipin.sym} -400 560 0 0 {name=p15 lab=e2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=e3}
C {ipin.sym} -400 640 0 0 {name=p17 lab=e4}
C {ipin.sym} -400 680 0 0 {name=p18 lab=e5}
C {ipin.sym} -400 720 0 0 {name=p19 lab=e6}
C {iopin.sym} -400 760 0 0 {name=p20 lab=ibias}
C {opin.sym} -400 800 0 0 {name=p21 lab=region0p}
C {opin.sym} -400 840 0 0 {name=p22 lab=region0n}
C {opin.sym} -400 880 0 0 {name=p23 lab=region1p}
C {opin.sym} -400 920 0 0 {name=p24 lab=region1n}
C {opin.sym} -400 960 0 0 {name=p25 lab=region2p}
C {opin.sym} -400 1000 0 0 {name=p26 lab=region2n}
C {opin.sym} -400 1040 0 0 {name=p27 lab=level00p}
C {opin.sym} -400 1080 0 0 {name=p28 lab=level00n}
C {opin.sym} -400 1120 0 0 {name=p29 lab=level01p}
C {opin.sym} -400 1160 0 0 {name=p30 lab=level01n}
C {opin.sym} -400 1200 0 0 {name=p31 lab=level02p}
C {opin.sym} -400 1240 0 0 {name=p32 lab=level02n}
C {opin.sym} -400 1280 0 0 {name=p33 lab=level03p}
C {opin.sym} -400 1320 0 0 {name=p34 lab=level03n}
C {opin.sym} -400 1360 0 0 {name=p35 lab=level10p}
C {opin.sym} -400 1400 0 0 {name=p36 lab=level10n}
C {opin.sym} -400 1440 0 0 {name=p37 lab=level11p}
C {opin.sym} -400 1480 0 0 {name=p38 lab=level11n}
C {opin.sym} -400 1520 0 0 {name=p39 lab=level12p}
C {opin.sym} -400 1560 0 0 {name=p40 lab=level12n}
C {opin.sym} -400 1600 0 0 {name=p41 lab=level13p}
C {opin.sym} -400 1640 0 0 {name=p42 lab=level13n}
C {opin.sym} -400 1680 0 0 {name=p43 lab=level20p}
C {opin.sym} -400 1720 0 0 {name=p44 lab=level20n}
C {opin.sym} -400 1760 0 0 {name=p45 lab=level21p}
C {opin.sym} -400 1800 0 0 {name=p46 lab=level21n}
C {opin.sym} -400 1840 0 0 {name=p47 lab=level22p}
C {opin.sym} -400 1880 0 0 {name=p48 lab=level22n}
C {opin.sym} -400 1920 0 0 {name=p49 lab=level23p}
C {opin.sym} -400 1960 0 0 {name=p50 lab=level23n}
C {opin.sym} -400 2000 0 0 {name=p51 lab=errorp}
C {opin.sym} -400 2040 0 0 {name=p52 lab=errorn}
C {iopin.sym} -400 2080 0 0 {name=p53 lab=vdd}
C {iopin.sym} -400 2120 0 0 {name=p54 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nbias model=nmos_rvt l=80n nfin=160}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {0.5 uA per 4 fins} 130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 500 0 0 0 {name=Ndsource0 model=nmos_rvt l=80n nfin=8}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=dtail0}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {1 uA for d0} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Ndswitch0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=dmirror}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=d0}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=dtail0}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {keeps the drop equal} 1130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=Ndsource1 model=nmos_rvt l=80n nfin=16}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=dtail1}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {2 uA for d1} 1630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Ndswitch1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=dmirror}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=dtail1}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {keeps the drop equal} 130 190 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=Ndsource2 model=nmos_rvt l=80n nfin=32}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=dtail2}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vss}
T {4 uA for d2} 630 190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 200 0 0 {name=Ndswitch2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=dmirror}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=dtail2}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
T {keeps the drop equal} 1130 190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 200 0 0 {name=Ndsource3 model=nmos_rvt l=80n nfin=64}
C {lab_pin.sym} 1520 170 0 1 {name=l29 lab=dtail3}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1520 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vss}
T {8 uA for d3} 1630 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Ndswitch3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=dmirror}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=d3}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=dtail3}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {keeps the drop equal} 130 390 0 0 0.2 0.2 {}
C {nfet.sym} 500 400 0 0 {name=Ndsource4 model=nmos_rvt l=80n nfin=128}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=dtail4}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 520 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vss}
T {16 uA for d4} 630 390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 400 0 0 {name=Ndswitch4 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=dmirror}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=d4}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=dtail4}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vss}
T {keeps the drop equal} 1130 390 0 0 0.2 0.2 {}
C {nfet.sym} 1500 400 0 0 {name=Ndsource5 model=nmos_rvt l=80n nfin=256}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=dtail5}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1520 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=vss}
T {32 uA for d5} 1630 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Ndswitch5 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=dmirror}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=d5}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=dtail5}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {keeps the drop equal} 130 590 0 0 0.2 0.2 {}
C {pfet.sym} 500 600 0 0 {name=Nddiode model=pmos_lvt l=80n nfin=24}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=dmirror}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=dmirror}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vdd}
T {mirrors the d DAC, up to 63 uA} 630 590 0 0 0.2 0.2 {}
C {pfet.sym} 1000 600 0 0 {name=Ndsource model=pmos_lvt l=80n nfin=48}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=high}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=dmirror}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vdd}
T {twice the DAC into the string} 1130 590 0 0 0.2 0.2 {}
C {pfet.sym} 1500 600 0 0 {name=Ndcopy model=pmos_lvt l=80n nfin=12}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=dsink}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=dmirror}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vdd}
T {half copy saves power} 1630 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Ndsinkdiode model=nmos_lvt l=80n nfin=12}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=dsink}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=dsink}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
T {takes the half copy} 130 790 0 0 0.2 0.2 {}
C {nfet.sym} 500 800 0 0 {name=Ndsink model=nmos_lvt l=80n nfin=48}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=low}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=dsink}
C {lab_pin.sym} 520 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l72 lab=vss}
T {twice the DAC out of the string} 630 790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 800 0 0 {name=Nhsource0 model=nmos_rvt l=80n nfin=4}
C {lab_pin.sym} 1020 770 0 1 {name=l73 lab=htail0}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 1020 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l76 lab=vss}
T {0.5 uA for h0} 1130 790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 800 0 0 {name=Nhswitch0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 770 0 1 {name=l77 lab=hmirror}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=h0}
C {lab_pin.sym} 1520 830 0 1 {name=l79 lab=htail0}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vss}
T {keeps the drop equal} 1630 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=Nhsource1 model=nmos_rvt l=80n nfin=8}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=htail1}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vss}
T {1 uA for h1} 130 990 0 0 0.2 0.2 {}
C {nfet.sym} 500 1000 0 0 {name=Nhswitch1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=hmirror}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=h1}
C {lab_pin.sym} 520 1030 0 1 {name=l87 lab=htail1}
C {lab_pin.sym} 520 1000 0 1 {name=l88 lab=vss}
T {keeps the drop equal} 630 990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1000 0 0 {name=Nhsource2 model=nmos_rvt l=80n nfin=16}
C {lab_pin.sym} 1020 970 0 1 {name=l89 lab=htail2}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 1020 1030 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l92 lab=vss}
T {2 uA for h2} 1130 990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1000 0 0 {name=Nhswitch2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 970 0 1 {name=l93 lab=hmirror}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=h2}
C {lab_pin.sym} 1520 1030 0 1 {name=l95 lab=htail2}
C {lab_pin.sym} 1520 1000 0 1 {name=l96 lab=vss}
T {keeps the drop equal} 1630 990 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nhsource3 model=nmos_rvt l=80n nfin=32}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=htail3}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {4 uA for h3} 130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=Nhswitch3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 1170 0 1 {name=l101 lab=hmirror}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=h3}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=htail3}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=vss}
T {keeps the drop equal} 630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=Nhsource4 model=nmos_rvt l=80n nfin=64}
C {lab_pin.sym} 1020 1170 0 1 {name=l105 lab=htail4}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vss}
T {8 uA for h4} 1130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1200 0 0 {name=Nhswitch4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 1170 0 1 {name=l109 lab=hmirror}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=h4}
C {lab_pin.sym} 1520 1230 0 1 {name=l111 lab=htail4}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vss}
T {keeps the drop equal} 1630 1190 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=Nhsource5 model=nmos_rvt l=80n nfin=128}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=htail5}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=vss}
T {16 uA for h5} 130 1390 0 0 0.2 0.2 {}
C {nfet.sym} 500 1400 0 0 {name=Nhswitch5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 520 1370 0 1 {name=l117 lab=hmirror}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=h5}
C {lab_pin.sym} 520 1430 0 1 {name=l119 lab=htail5}
C {lab_pin.sym} 520 1400 0 1 {name=l120 lab=vss}
T {keeps the drop equal} 630 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1400 0 0 {name=Nhdiode model=pmos_lvt l=80n nfin=6}
C {lab_pin.sym} 1020 1370 0 1 {name=l121 lab=hmirror}
C {lab_pin.sym} 980 1400 0 0 {name=l122 lab=hmirror}
C {lab_pin.sym} 1020 1430 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1020 1400 0 1 {name=l124 lab=vdd}
T {mirrors the h DAC, up to 32 uA} 1130 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1400 0 0 {name=Nhsourcehigh model=pmos_lvt l=80n nfin=12}
C {lab_pin.sym} 1520 1370 0 1 {name=l125 lab=high3}
C {lab_pin.sym} 1480 1400 0 0 {name=l126 lab=hmirror}
C {lab_pin.sym} 1520 1430 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1520 1400 0 1 {name=l128 lab=vdd}
T {twice the DAC into the high string} 1630 1390 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=Nhsourcemid model=pmos_lvt l=80n nfin=12}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=mid3}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=hmirror}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vdd}
T {twice the DAC into the mid string} 130 1590 0 0 0.2 0.2 {}
C {pfet.sym} 500 1600 0 0 {name=Nhsourcelow model=pmos_lvt l=80n nfin=12}
C {lab_pin.sym} 520 1570 0 1 {name=l133 lab=low3}
C {lab_pin.sym} 480 1600 0 0 {name=l134 lab=hmirror}
C {lab_pin.sym} 520 1630 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 520 1600 0 1 {name=l136 lab=vdd}
T {twice the DAC into the low string} 630 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1600 0 0 {name=Nhcopy model=pmos_lvt l=80n nfin=6}
C {lab_pin.sym} 1020 1570 0 1 {name=l137 lab=hsink}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=hmirror}
C {lab_pin.sym} 1020 1630 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1020 1600 0 1 {name=l140 lab=vdd}
T {feeds the sink diode} 1130 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1600 0 0 {name=Nhsinkdiode model=nmos_lvt l=80n nfin=6}
C {lab_pin.sym} 1520 1570 0 1 {name=l141 lab=hsink}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=hsink}
C {lab_pin.sym} 1520 1630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1520 1600 0 1 {name=l144 lab=vss}
T {takes the copy} 1630 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=Nhsinkhigh model=nmos_lvt l=80n nfin=12}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=high0}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=hsink}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {twice the DAC out of the high string} 130 1790 0 0 0.2 0.2 {}
C {nfet.sym} 500 1800 0 0 {name=Nhsinkmid model=nmos_lvt l=80n nfin=12}
C {lab_pin.sym} 520 1770 0 1 {name=l149 lab=mid0}
C {lab_pin.sym} 480 1800 0 0 {name=l150 lab=hsink}
C {lab_pin.sym} 520 1830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l152 lab=vss}
T {twice the DAC out of the mid string} 630 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1800 0 0 {name=Nhsinklow model=nmos_lvt l=80n nfin=12}
C {lab_pin.sym} 1020 1770 0 1 {name=l153 lab=low0}
C {lab_pin.sym} 980 1800 0 0 {name=l154 lab=hsink}
C {lab_pin.sym} 1020 1830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l156 lab=vss}
T {twice the DAC out of the low string} 1130 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1800 0 0 {name=Nesource0 model=nmos_rvt l=80n nfin=4}
C {lab_pin.sym} 1520 1770 0 1 {name=l157 lab=etail0}
C {lab_pin.sym} 1480 1800 0 0 {name=l158 lab=ibias}
C {lab_pin.sym} 1520 1830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l160 lab=vss}
T {0.5 uA for e0} 1630 1790 0 0 0.2 0.2 {}
C {nfet.sym} 0 2000 0 0 {name=Neswitch0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 1 {name=l161 lab=emirror}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=e0}
C {lab_pin.sym} 20 2030 0 1 {name=l163 lab=etail0}
C {lab_pin.sym} 20 2000 0 1 {name=l164 lab=vss}
T {keeps the drop equal} 130 1990 0 0 0.2 0.2 {}
C {nfet.sym} 500 2000 0 0 {name=Nesource1 model=nmos_rvt l=80n nfin=8}
C {lab_pin.sym} 520 1970 0 1 {name=l165 lab=etail1}
C {lab_pin.sym} 480 2000 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 520 2030 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 520 2000 0 1 {name=l168 lab=vss}
T {1 uA for e1} 630 1990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2000 0 0 {name=Neswitch1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 1970 0 1 {name=l169 lab=emirror}
C {lab_pin.sym} 980 2000 0 0 {name=l170 lab=e1}
C {lab_pin.sym} 1020 2030 0 1 {name=l171 lab=etail1}
C {lab_pin.sym} 1020 2000 0 1 {name=l172 lab=vss}
T {keeps the drop equal} 1130 1990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2000 0 0 {name=Nesource2 model=nmos_rvt l=80n nfin=16}
C {lab_pin.sym} 1520 1970 0 1 {name=l173 lab=etail2}
C {lab_pin.sym} 1480 2000 0 0 {name=l174 lab=ibias}
C {lab_pin.sym} 1520 2030 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1520 2000 0 1 {name=l176 lab=vss}
T {2 uA for e2} 1630 1990 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=Neswitch2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2170 0 1 {name=l177 lab=emirror}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=e2}
C {lab_pin.sym} 20 2230 0 1 {name=l179 lab=etail2}
C {lab_pin.sym} 20 2200 0 1 {name=l180 lab=vss}
T {keeps the drop equal} 130 2190 0 0 0.2 0.2 {}
C {nfet.sym} 500 2200 0 0 {name=Nesource3 model=nmos_rvt l=80n nfin=32}
C {lab_pin.sym} 520 2170 0 1 {name=l181 lab=etail3}
C {lab_pin.sym} 480 2200 0 0 {name=l182 lab=ibias}
C {lab_pin.sym} 520 2230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 520 2200 0 1 {name=l184 lab=vss}
T {4 uA for e3} 630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2200 0 0 {name=Neswitch3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 2170 0 1 {name=l185 lab=emirror}
C {lab_pin.sym} 980 2200 0 0 {name=l186 lab=e3}
C {lab_pin.sym} 1020 2230 0 1 {name=l187 lab=etail3}
C {lab_pin.sym} 1020 2200 0 1 {name=l188 lab=vss}
T {keeps the drop equal} 1130 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2200 0 0 {name=Nesource4 model=nmos_rvt l=80n nfin=64}
C {lab_pin.sym} 1520 2170 0 1 {name=l189 lab=etail4}
C {lab_pin.sym} 1480 2200 0 0 {name=l190 lab=ibias}
C {lab_pin.sym} 1520 2230 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1520 2200 0 1 {name=l192 lab=vss}
T {8 uA for e4} 1630 2190 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=Neswitch4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=emirror}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=e4}
C {lab_pin.sym} 20 2430 0 1 {name=l195 lab=etail4}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=vss}
T {keeps the drop equal} 130 2390 0 0 0.2 0.2 {}
C {nfet.sym} 500 2400 0 0 {name=Nesource5 model=nmos_rvt l=80n nfin=128}
C {lab_pin.sym} 520 2370 0 1 {name=l197 lab=etail5}
C {lab_pin.sym} 480 2400 0 0 {name=l198 lab=ibias}
C {lab_pin.sym} 520 2430 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 520 2400 0 1 {name=l200 lab=vss}
T {16 uA for e5} 630 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2400 0 0 {name=Neswitch5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1020 2370 0 1 {name=l201 lab=emirror}
C {lab_pin.sym} 980 2400 0 0 {name=l202 lab=e5}
C {lab_pin.sym} 1020 2430 0 1 {name=l203 lab=etail5}
C {lab_pin.sym} 1020 2400 0 1 {name=l204 lab=vss}
T {keeps the drop equal} 1130 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2400 0 0 {name=Nediode model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1520 2370 0 1 {name=l205 lab=emirror}
C {lab_pin.sym} 1480 2400 0 0 {name=l206 lab=emirror}
C {lab_pin.sym} 1520 2430 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1520 2400 0 1 {name=l208 lab=vdd}
T {mirrors the e DAC, up to 32 uA} 1630 2390 0 0 0.2 0.2 {}
C {pfet.sym} 0 2600 0 0 {name=Nesource model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 20 2570 0 1 {name=l209 lab=errorp}
C {lab_pin.sym} -20 2600 0 0 {name=l210 lab=emirror}
C {lab_pin.sym} 20 2630 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l212 lab=vdd}
T {positive part into p} 130 2590 0 0 0.2 0.2 {}
C {pfet.sym} 500 2600 0 0 {name=Necopy model=pmos_lvt l=80n nfin=8}
C {lab_pin.sym} 520 2570 0 1 {name=l213 lab=esink}
C {lab_pin.sym} 480 2600 0 0 {name=l214 lab=emirror}
C {lab_pin.sym} 520 2630 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 520 2600 0 1 {name=l216 lab=vdd}
T {half copy saves power} 630 2590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2600 0 0 {name=Nesinkdiode model=nmos_lvt l=80n nfin=8}
C {lab_pin.sym} 1020 2570 0 1 {name=l217 lab=esink}
C {lab_pin.sym} 980 2600 0 0 {name=l218 lab=esink}
C {lab_pin.sym} 1020 2630 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1020 2600 0 1 {name=l220 lab=vss}
T {takes the half copy} 1130 2590 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2600 0 0 {name=Nesink model=nmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1520 2570 0 1 {name=l221 lab=errorn}
C {lab_pin.sym} 1480 2600 0 0 {name=l222 lab=esink}
C {lab_pin.sym} 1520 2630 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1520 2600 0 1 {name=l224 lab=vss}
T {positive part out of n} 1630 2590 0 0 0.2 0.2 {}
C {nfet.sym} 0 2800 0 0 {name=Nsignsource model=nmos_rvt l=80n nfin=256}
C {lab_pin.sym} 20 2770 0 1 {name=l225 lab=signtail}
C {lab_pin.sym} -20 2800 0 0 {name=l226 lab=ibias}
C {lab_pin.sym} 20 2830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l228 lab=vss}
T {32 uA sign weight} 130 2790 0 0 0.2 0.2 {}
C {nfet.sym} 500 2800 0 0 {name=Nsignswitch model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 520 2770 0 1 {name=l229 lab=signmirror}
C {lab_pin.sym} 480 2800 0 0 {name=l230 lab=e6}
C {lab_pin.sym} 520 2830 0 1 {name=l231 lab=signtail}
C {lab_pin.sym} 520 2800 0 1 {name=l232 lab=vss}
T {keeps the drop equal} 630 2790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2800 0 0 {name=Nsigndiode model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1020 2770 0 1 {name=l233 lab=signmirror}
C {lab_pin.sym} 980 2800 0 0 {name=l234 lab=signmirror}
C {lab_pin.sym} 1020 2830 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1020 2800 0 1 {name=l236 lab=vdd}
T {matches the positive chain} 1130 2790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2800 0 0 {name=Nsignup model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1520 2770 0 1 {name=l237 lab=errorn}
C {lab_pin.sym} 1480 2800 0 0 {name=l238 lab=signmirror}
C {lab_pin.sym} 1520 2830 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1520 2800 0 1 {name=l240 lab=vdd}
T {sign weight into n} 1630 2790 0 0 0.2 0.2 {}
C {pfet.sym} 0 3000 0 0 {name=Nsigncopy model=pmos_lvt l=80n nfin=8}
C {lab_pin.sym} 20 2970 0 1 {name=l241 lab=signsink}
C {lab_pin.sym} -20 3000 0 0 {name=l242 lab=signmirror}
C {lab_pin.sym} 20 3030 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l244 lab=vdd}
T {half copy saves power} 130 2990 0 0 0.2 0.2 {}
C {nfet.sym} 500 3000 0 0 {name=Nsignsinkdiode model=nmos_lvt l=80n nfin=8}
C {lab_pin.sym} 520 2970 0 1 {name=l245 lab=signsink}
C {lab_pin.sym} 480 3000 0 0 {name=l246 lab=signsink}
C {lab_pin.sym} 520 3030 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 520 3000 0 1 {name=l248 lab=vss}
T {takes the half copy} 630 2990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3000 0 0 {name=Nsigndown model=nmos_lvt l=80n nfin=16}
C {lab_pin.sym} 1020 2970 0 1 {name=l249 lab=errorp}
C {lab_pin.sym} 980 3000 0 0 {name=l250 lab=signsink}
C {lab_pin.sym} 1020 3030 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1020 3000 0 1 {name=l252 lab=vss}
T {sign weight out of p} 1130 2990 0 0 0.2 0.2 {}
C {res.sym} 1500 3000 0 0 {name=Rhigh0 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 1500 2970 0 0 {name=l253 lab=high1}
C {lab_pin.sym} 1500 3030 0 0 {name=l254 lab=high0}
T {one h1 step at 1 uA a code} 1630 2990 0 0 0.2 0.2 {}
C {res.sym} 0 3200 0 0 {name=Rhigh1 value="\{500*rscale\}" m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l255 lab=high}
C {lab_pin.sym} 0 3230 0 0 {name=l256 lab=high1}
T {half step to the centre} 130 3190 0 0 0.2 0.2 {}
C {res.sym} 500 3200 0 0 {name=Rhigh2 value="\{500*rscale\}" m=1}
C {lab_pin.sym} 500 3170 0 0 {name=l257 lab=high2}
C {lab_pin.sym} 500 3230 0 0 {name=l258 lab=high}
T {half step to the centre} 630 3190 0 0 0.2 0.2 {}
C {res.sym} 1000 3200 0 0 {name=Rhigh3 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 1000 3170 0 0 {name=l259 lab=high3}
C {lab_pin.sym} 1000 3230 0 0 {name=l260 lab=high2}
T {one h1 step at 1 uA a code} 1130 3190 0 0 0.2 0.2 {}
C {res.sym} 1500 3200 0 0 {name=Rmid0 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 1500 3170 0 0 {name=l261 lab=mid1}
C {lab_pin.sym} 1500 3230 0 0 {name=l262 lab=mid0}
T {one h1 step at 1 uA a code} 1630 3190 0 0 0.2 0.2 {}
C {res.sym} 0 3400 0 0 {name=Rmid1 value="\{500*rscale\}" m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l263 lab=mid}
C {lab_pin.sym} 0 3430 0 0 {name=l264 lab=mid1}
T {half step to the centre} 130 3390 0 0 0.2 0.2 {}
C {res.sym} 500 3400 0 0 {name=Rmid2 value="\{500*rscale\}" m=1}
C {lab_pin.sym} 500 3370 0 0 {name=l265 lab=mid2}
C {lab_pin.sym} 500 3430 0 0 {name=l266 lab=mid}
T {half step to the centre} 630 3390 0 0 0.2 0.2 {}
C {res.sym} 1000 3400 0 0 {name=Rmid3 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 1000 3370 0 0 {name=l267 lab=mid3}
C {lab_pin.sym} 1000 3430 0 0 {name=l268 lab=mid2}
T {one h1 step at 1 uA a code} 1130 3390 0 0 0.2 0.2 {}
C {res.sym} 1500 3400 0 0 {name=Rlow0 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 1500 3370 0 0 {name=l269 lab=low1}
C {lab_pin.sym} 1500 3430 0 0 {name=l270 lab=low0}
T {one h1 step at 1 uA a code} 1630 3390 0 0 0.2 0.2 {}
C {res.sym} 0 3600 0 0 {name=Rlow1 value="\{500*rscale\}" m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l271 lab=low}
C {lab_pin.sym} 0 3630 0 0 {name=l272 lab=low1}
T {half step to the centre} 130 3590 0 0 0.2 0.2 {}
C {res.sym} 500 3600 0 0 {name=Rlow2 value="\{500*rscale\}" m=1}
C {lab_pin.sym} 500 3570 0 0 {name=l273 lab=low2}
C {lab_pin.sym} 500 3630 0 0 {name=l274 lab=low}
T {half step to the centre} 630 3590 0 0 0.2 0.2 {}
C {res.sym} 1000 3600 0 0 {name=Rlow3 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 1000 3570 0 0 {name=l275 lab=low3}
C {lab_pin.sym} 1000 3630 0 0 {name=l276 lab=low2}
T {one h1 step at 1 uA a code} 1130 3590 0 0 0.2 0.2 {}
C {res.sym} 1500 3600 0 0 {name=Rdhigh value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 1500 3570 0 0 {name=l277 lab=high}
C {lab_pin.sym} 1500 3630 0 0 {name=l278 lab=mid}
T {one d step at 2 uA a code} 1630 3590 0 0 0.2 0.2 {}
C {res.sym} 0 3800 0 0 {name=Rdlow value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l279 lab=mid}
C {lab_pin.sym} 0 3830 0 0 {name=l280 lab=low}
T {one d step at 2 uA a code} 130 3790 0 0 0.2 0.2 {}
C {res.sym} 500 3800 0 0 {name=Rerrorp value="\{4.4k*rscale\}" m=1}
C {lab_pin.sym} 500 3770 0 0 {name=l281 lab=errorp}
C {lab_pin.sym} 500 3830 0 0 {name=l282 lab=mid}
T {4.4 mV a code across both} 630 3790 0 0 0.2 0.2 {}
C {res.sym} 1000 3800 0 0 {name=Rerrorn value="\{4.4k*rscale\}" m=1}
C {lab_pin.sym} 1000 3770 0 0 {name=l283 lab=mid}
C {lab_pin.sym} 1000 3830 0 0 {name=l284 lab=errorn}
T {4.4 mV a code across both} 1130 3790 0 0 0.2 0.2 {}
C {res.sym} 1500 3800 0 0 {name=Rtop value="\{8.76k*rscale\}" m=1}
C {lab_pin.sym} 1500 3770 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1500 3830 0 0 {name=l286 lab=mid}
T {sets the common mode} 1630 3790 0 0 0.2 0.2 {}
C {res.sym} 0 4000 0 0 {name=Rbottom value="\{11.24k*rscale\}" m=1}
C {lab_pin.sym} 0 3970 0 0 {name=l287 lab=mid}
C {lab_pin.sym} 0 4030 0 0 {name=l288 lab=vss}
T {sets the common mode} 130 3990 0 0 0.2 0.2 {}
C {res.sym} 500 4000 0 0 {name=Rregion0p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 500 3970 0 0 {name=l289 lab=low}
C {lab_pin.sym} 500 4030 0 0 {name=l290 lab=region0p}
T {separates ports on one tap} 630 3990 0 0 0.2 0.2 {}
C {res.sym} 1000 4000 0 0 {name=Rregion0n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1000 3970 0 0 {name=l291 lab=high}
C {lab_pin.sym} 1000 4030 0 0 {name=l292 lab=region0n}
T {separates ports on one tap} 1130 3990 0 0 0.2 0.2 {}
C {res.sym} 1500 4000 0 0 {name=Rregion1p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1500 3970 0 0 {name=l293 lab=mid}
C {lab_pin.sym} 1500 4030 0 0 {name=l294 lab=region1p}
T {separates ports on one tap} 1630 3990 0 0 0.2 0.2 {}
C {res.sym} 0 4200 0 0 {name=Rregion1n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l295 lab=mid}
C {lab_pin.sym} 0 4230 0 0 {name=l296 lab=region1n}
T {separates ports on one tap} 130 4190 0 0 0.2 0.2 {}
C {res.sym} 500 4200 0 0 {name=Rregion2p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 500 4170 0 0 {name=l297 lab=high}
C {lab_pin.sym} 500 4230 0 0 {name=l298 lab=region2p}
T {separates ports on one tap} 630 4190 0 0 0.2 0.2 {}
C {res.sym} 1000 4200 0 0 {name=Rregion2n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1000 4170 0 0 {name=l299 lab=low}
C {lab_pin.sym} 1000 4230 0 0 {name=l300 lab=region2n}
T {separates ports on one tap} 1130 4190 0 0 0.2 0.2 {}
C {res.sym} 1500 4200 0 0 {name=Rlevel00p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1500 4170 0 0 {name=l301 lab=low0}
C {lab_pin.sym} 1500 4230 0 0 {name=l302 lab=level00p}
T {separates ports on one tap} 1630 4190 0 0 0.2 0.2 {}
C {res.sym} 0 4400 0 0 {name=Rlevel00n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 0 4370 0 0 {name=l303 lab=high3}
C {lab_pin.sym} 0 4430 0 0 {name=l304 lab=level00n}
T {separates ports on one tap} 130 4390 0 0 0.2 0.2 {}
C {res.sym} 500 4400 0 0 {name=Rlevel10p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 500 4370 0 0 {name=l305 lab=mid0}
C {lab_pin.sym} 500 4430 0 0 {name=l306 lab=level10p}
T {separates ports on one tap} 630 4390 0 0 0.2 0.2 {}
C {res.sym} 1000 4400 0 0 {name=Rlevel10n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1000 4370 0 0 {name=l307 lab=mid3}
C {lab_pin.sym} 1000 4430 0 0 {name=l308 lab=level10n}
T {separates ports on one tap} 1130 4390 0 0 0.2 0.2 {}
C {res.sym} 1500 4400 0 0 {name=Rlevel20p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1500 4370 0 0 {name=l309 lab=high0}
C {lab_pin.sym} 1500 4430 0 0 {name=l310 lab=level20p}
T {separates ports on one tap} 1630 4390 0 0 0.2 0.2 {}
C {res.sym} 0 4600 0 0 {name=Rlevel20n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 0 4570 0 0 {name=l311 lab=low3}
C {lab_pin.sym} 0 4630 0 0 {name=l312 lab=level20n}
T {separates ports on one tap} 130 4590 0 0 0.2 0.2 {}
C {res.sym} 500 4600 0 0 {name=Rlevel01p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 500 4570 0 0 {name=l313 lab=low1}
C {lab_pin.sym} 500 4630 0 0 {name=l314 lab=level01p}
T {separates ports on one tap} 630 4590 0 0 0.2 0.2 {}
C {res.sym} 1000 4600 0 0 {name=Rlevel01n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1000 4570 0 0 {name=l315 lab=high2}
C {lab_pin.sym} 1000 4630 0 0 {name=l316 lab=level01n}
T {separates ports on one tap} 1130 4590 0 0 0.2 0.2 {}
C {res.sym} 1500 4600 0 0 {name=Rlevel11p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1500 4570 0 0 {name=l317 lab=mid1}
C {lab_pin.sym} 1500 4630 0 0 {name=l318 lab=level11p}
T {separates ports on one tap} 1630 4590 0 0 0.2 0.2 {}
C {res.sym} 0 4800 0 0 {name=Rlevel11n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 0 4770 0 0 {name=l319 lab=mid2}
C {lab_pin.sym} 0 4830 0 0 {name=l320 lab=level11n}
T {separates ports on one tap} 130 4790 0 0 0.2 0.2 {}
C {res.sym} 500 4800 0 0 {name=Rlevel21p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 500 4770 0 0 {name=l321 lab=high1}
C {lab_pin.sym} 500 4830 0 0 {name=l322 lab=level21p}
T {separates ports on one tap} 630 4790 0 0 0.2 0.2 {}
C {res.sym} 1000 4800 0 0 {name=Rlevel21n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1000 4770 0 0 {name=l323 lab=low2}
C {lab_pin.sym} 1000 4830 0 0 {name=l324 lab=level21n}
T {separates ports on one tap} 1130 4790 0 0 0.2 0.2 {}
C {res.sym} 1500 4800 0 0 {name=Rlevel02p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1500 4770 0 0 {name=l325 lab=low2}
C {lab_pin.sym} 1500 4830 0 0 {name=l326 lab=level02p}
T {separates ports on one tap} 1630 4790 0 0 0.2 0.2 {}
C {res.sym} 0 5000 0 0 {name=Rlevel02n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 0 4970 0 0 {name=l327 lab=high1}
C {lab_pin.sym} 0 5030 0 0 {name=l328 lab=level02n}
T {separates ports on one tap} 130 4990 0 0 0.2 0.2 {}
C {res.sym} 500 5000 0 0 {name=Rlevel12p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 500 4970 0 0 {name=l329 lab=mid2}
C {lab_pin.sym} 500 5030 0 0 {name=l330 lab=level12p}
T {separates ports on one tap} 630 4990 0 0 0.2 0.2 {}
C {res.sym} 1000 5000 0 0 {name=Rlevel12n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1000 4970 0 0 {name=l331 lab=mid1}
C {lab_pin.sym} 1000 5030 0 0 {name=l332 lab=level12n}
T {separates ports on one tap} 1130 4990 0 0 0.2 0.2 {}
C {res.sym} 1500 5000 0 0 {name=Rlevel22p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1500 4970 0 0 {name=l333 lab=high2}
C {lab_pin.sym} 1500 5030 0 0 {name=l334 lab=level22p}
T {separates ports on one tap} 1630 4990 0 0 0.2 0.2 {}
C {res.sym} 0 5200 0 0 {name=Rlevel22n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 0 5170 0 0 {name=l335 lab=low1}
C {lab_pin.sym} 0 5230 0 0 {name=l336 lab=level22n}
T {separates ports on one tap} 130 5190 0 0 0.2 0.2 {}
C {res.sym} 500 5200 0 0 {name=Rlevel03p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 500 5170 0 0 {name=l337 lab=low3}
C {lab_pin.sym} 500 5230 0 0 {name=l338 lab=level03p}
T {separates ports on one tap} 630 5190 0 0 0.2 0.2 {}
C {res.sym} 1000 5200 0 0 {name=Rlevel03n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1000 5170 0 0 {name=l339 lab=high0}
C {lab_pin.sym} 1000 5230 0 0 {name=l340 lab=level03n}
T {separates ports on one tap} 1130 5190 0 0 0.2 0.2 {}
C {res.sym} 1500 5200 0 0 {name=Rlevel13p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1500 5170 0 0 {name=l341 lab=mid3}
C {lab_pin.sym} 1500 5230 0 0 {name=l342 lab=level13p}
T {separates ports on one tap} 1630 5190 0 0 0.2 0.2 {}
C {res.sym} 0 5400 0 0 {name=Rlevel13n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 0 5370 0 0 {name=l343 lab=mid0}
C {lab_pin.sym} 0 5430 0 0 {name=l344 lab=level13n}
T {separates ports on one tap} 130 5390 0 0 0.2 0.2 {}
C {res.sym} 500 5400 0 0 {name=Rlevel23p value="\{100*rscale\}" m=1}
C {lab_pin.sym} 500 5370 0 0 {name=l345 lab=high3}
C {lab_pin.sym} 500 5430 0 0 {name=l346 lab=level23p}
T {separates ports on one tap} 630 5390 0 0 0.2 0.2 {}
C {res.sym} 1000 5400 0 0 {name=Rlevel23n value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1000 5370 0 0 {name=l347 lab=low0}
C {lab_pin.sym} 1000 5430 0 0 {name=l348 lab=level23n}
T {separates ports on one tap} 1130 5390 0 0 0.2 0.2 {}
C {capa.sym} 1500 5400 0 0 {name=Chigh0 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 1500 5370 0 0 {name=l349 lab=high0}
C {lab_pin.sym} 1500 5430 0 0 {name=l350 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 1630 5390 0 0 0.2 0.2 {}
C {capa.sym} 0 5600 0 0 {name=Chigh1 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 0 5570 0 0 {name=l351 lab=high1}
C {lab_pin.sym} 0 5630 0 0 {name=l352 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 130 5590 0 0 0.2 0.2 {}
C {capa.sym} 500 5600 0 0 {name=Chigh value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 500 5570 0 0 {name=l353 lab=high}
C {lab_pin.sym} 500 5630 0 0 {name=l354 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 630 5590 0 0 0.2 0.2 {}
C {capa.sym} 1000 5600 0 0 {name=Chigh2 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 1000 5570 0 0 {name=l355 lab=high2}
C {lab_pin.sym} 1000 5630 0 0 {name=l356 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 1130 5590 0 0 0.2 0.2 {}
C {capa.sym} 1500 5600 0 0 {name=Chigh3 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 1500 5570 0 0 {name=l357 lab=high3}
C {lab_pin.sym} 1500 5630 0 0 {name=l358 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 1630 5590 0 0 0.2 0.2 {}
C {capa.sym} 0 5800 0 0 {name=Cmid0 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 0 5770 0 0 {name=l359 lab=mid0}
C {lab_pin.sym} 0 5830 0 0 {name=l360 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 130 5790 0 0 0.2 0.2 {}
C {capa.sym} 500 5800 0 0 {name=Cmid1 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 500 5770 0 0 {name=l361 lab=mid1}
C {lab_pin.sym} 500 5830 0 0 {name=l362 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 630 5790 0 0 0.2 0.2 {}
C {capa.sym} 1000 5800 0 0 {name=Cmid value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 1000 5770 0 0 {name=l363 lab=mid}
C {lab_pin.sym} 1000 5830 0 0 {name=l364 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 1130 5790 0 0 0.2 0.2 {}
C {capa.sym} 1500 5800 0 0 {name=Cmid2 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 1500 5770 0 0 {name=l365 lab=mid2}
C {lab_pin.sym} 1500 5830 0 0 {name=l366 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 1630 5790 0 0 0.2 0.2 {}
C {capa.sym} 0 6000 0 0 {name=Cmid3 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 0 5970 0 0 {name=l367 lab=mid3}
C {lab_pin.sym} 0 6030 0 0 {name=l368 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 130 5990 0 0 0.2 0.2 {}
C {capa.sym} 500 6000 0 0 {name=Clow0 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 500 5970 0 0 {name=l369 lab=low0}
C {lab_pin.sym} 500 6030 0 0 {name=l370 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 630 5990 0 0 0.2 0.2 {}
C {capa.sym} 1000 6000 0 0 {name=Clow1 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 1000 5970 0 0 {name=l371 lab=low1}
C {lab_pin.sym} 1000 6030 0 0 {name=l372 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 1130 5990 0 0 0.2 0.2 {}
C {capa.sym} 1500 6000 0 0 {name=Clow value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 1500 5970 0 0 {name=l373 lab=low}
C {lab_pin.sym} 1500 6030 0 0 {name=l374 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 1630 5990 0 0 0.2 0.2 {}
C {capa.sym} 0 6200 0 0 {name=Clow2 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 0 6170 0 0 {name=l375 lab=low2}
C {lab_pin.sym} 0 6230 0 0 {name=l376 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 130 6190 0 0 0.2 0.2 {}
C {capa.sym} 500 6200 0 0 {name=Clow3 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 500 6170 0 0 {name=l377 lab=low3}
C {lab_pin.sym} 500 6230 0 0 {name=l378 lab=vss}
T {holds the tap within 1 mV of a switched slicer input} 630 6190 0 0 0.2 0.2 {}
C {capa.sym} 1000 6200 0 0 {name=Cerrorp value="\{40f*cscale\}" m=1}
C {lab_pin.sym} 1000 6170 0 0 {name=l379 lab=errorp}
C {lab_pin.sym} 1000 6230 0 0 {name=l380 lab=vss}
T {absorbs slicer kickback} 1130 6190 0 0 0.2 0.2 {}
C {capa.sym} 1500 6200 0 0 {name=Cerrorn value="\{40f*cscale\}" m=1}
C {lab_pin.sym} 1500 6170 0 0 {name=l381 lab=errorn}
C {lab_pin.sym} 1500 6230 0 0 {name=l382 lab=vss}
T {absorbs slicer kickback} 1630 6190 0 0 0.2 0.2 {}

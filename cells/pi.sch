v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=ip}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=in}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=qp}
C {ipin.sym} -700 -180 0 0 {name=p4 lab=qn}
C {ipin.sym} -700 -140 0 0 {name=p5 lab=pi0}
C {ipin.sym} -700 -100 0 0 {name=p6 lab=pi1}
C {ipin.sym} -700 -60 0 0 {name=p7 lab=pi2}
C {ipin.sym} -700 -20 0 0 {name=p8 lab=pi3}
C {ipin.sym} -700 20 0 0 {name=p9 lab=pi4}
C {ipin.sym} -700 60 0 0 {name=p10 lab=pi5}
C {ipin.sym} -700 100 0 0 {name=p11 lab=ibias}
C {opin.sym} -700 140 0 0 {name=p12 lab=outp}
C {opin.sym} -700 180 0 0 {name=p13 lab=outn}
C {iopin.sym} -700 220 0 0 {name=p14 lab=vdd}
C {iopin.sym} -700 260 0 0 {name=p15 lab=vss}
T {Five units steered between the I and Q buses: one unit and binary weights 1, 2, 4 and 8} 400 -420 0 0 0.25 0.25 {}
C {res.sym} 0 -270 0 0 {name=Routn value="\{300*rscale\}" m=1}
T {0.36 V drop, 0.51 V common mode} -20 -280 0 1 0.2 0.2 {}
C {res.sym} 4200 -270 0 1 {name=Routp value="\{300*rscale\}" m=1}
T {0.36 V drop, 0.51 V common mode} 4220 -280 0 0 0.2 0.2 {}
N -100 -300 0 -300 {lab=vdd}
N 0 -300 4200 -300 {lab=vdd}
C {lab_pin.sym} -100 -300 0 0 {name=l1 lab=vdd}
N -100 -100 0 -100 {lab=outn}
C {lab_pin.sym} -100 -100 0 0 {name=l2 lab=outn}
N 0 -240 0 -100 {lab=outn}
N 0 -100 340 -100 {lab=outn}
N 340 -100 580 -100 {lab=outn}
N 580 -100 1140 -100 {lab=outn}
N 1140 -100 1380 -100 {lab=outn}
N 1380 -100 1940 -100 {lab=outn}
N 1940 -100 2180 -100 {lab=outn}
N 2180 -100 2740 -100 {lab=outn}
N 2740 -100 2980 -100 {lab=outn}
N 2980 -100 3540 -100 {lab=outn}
N 3540 -100 3780 -100 {lab=outn}
N 460 -160 700 -160 {lab=outp}
N 700 -160 1260 -160 {lab=outp}
N 1260 -160 1500 -160 {lab=outp}
N 1500 -160 2060 -160 {lab=outp}
N 2060 -160 2300 -160 {lab=outp}
N 2300 -160 2860 -160 {lab=outp}
N 2860 -160 3100 -160 {lab=outp}
N 3100 -160 3660 -160 {lab=outp}
N 3660 -160 3900 -160 {lab=outp}
N 3900 -160 4200 -160 {lab=outp}
N 4200 -240 4200 -160 {lab=outp}
N 4200 -160 4300 -160 {lab=outp}
C {lab_pin.sym} 4300 -160 0 1 {name=l3 lab=outp}
C {nfet.sym} 200 280 0 1 {name=Nbias model=nmos_slvt l=20n nfin=4}
T {mirror diode, 5 uA a fin for tail headroom} 160 330 0 1 0.2 0.2 {}
N 180 250 180 225 {lab=ibias}
N 180 225 250 225 {lab=ibias}
N 250 225 250 280 {lab=ibias}
N 250 280 220 280 {lab=ibias}
C {lab_pin.sym} 180 225 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 180 280 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 180 310 0 0 {name=l6 lab=vss}
C {nfet.sym} 360 0 0 1 {name=Nextraip model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 340 0 0 0 {name=lu1 lab=vss}
T {6 fins a weight step, for even ff steps} 325 -75 0 1 0.2 0.2 {}
N 340 -30 340 -100 {lab=outn}
N 380 0 380 60 {lab=ap}
C {lab_pin.sym} 380 60 0 0 {name=lu2 lab=ap}
C {nfet.sym} 440 0 0 0 {name=Nextrain model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 460 0 0 1 {name=lu3 lab=vss}
T {6 fins a weight step} 475 -75 0 0 0.2 0.2 {}
N 460 -30 460 -160 {lab=outp}
N 420 0 420 60 {lab=an}
C {lab_pin.sym} 420 60 0 1 {name=lu4 lab=an}
N 340 30 400 30 {lab=itailextra}
N 400 30 460 30 {lab=itailextra}
N 400 30 400 120 {lab=itailextra}
C {lab_wire.sym} 400 90 0 1 {name=lu5 lab=itailextra}
C {nfet.sym} 600 0 0 1 {name=Nextraqp model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 580 0 0 0 {name=lu6 lab=vss}
T {6 fins a weight step} 565 -55 0 1 0.2 0.2 {}
N 580 -30 580 -100 {lab=outn}
N 620 0 620 60 {lab=bp}
C {lab_pin.sym} 620 60 0 0 {name=lu7 lab=bp}
C {nfet.sym} 680 0 0 0 {name=Nextraqn model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 700 0 0 1 {name=lu8 lab=vss}
T {6 fins a weight step} 715 -75 0 0 0.2 0.2 {}
N 700 -30 700 -160 {lab=outp}
N 660 0 660 60 {lab=bn}
C {lab_pin.sym} 660 60 0 1 {name=lu9 lab=bn}
N 580 30 640 30 {lab=qtailextra}
N 640 30 700 30 {lab=qtailextra}
N 640 30 640 120 {lab=qtailextra}
C {lab_wire.sym} 640 90 0 1 {name=lu10 lab=qtailextra}
C {nfet.sym} 380 150 0 0 {name=Nextrasi model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 400 150 0 1 {name=lu11 lab=vss}
N 360 150 320 150 {lab=quadb}
C {lab_pin.sym} 320 150 0 0 {name=lu12 lab=quadb}
T {steers onto I in even quadrants, 8 fins a weight step} 300 195 0 0 0.2 0.2 {}
C {nfet.sym} 660 150 0 1 {name=Nextrasq model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 640 150 0 0 {name=lu13 lab=vss}
N 680 150 720 150 {lab=quad}
C {lab_pin.sym} 720 150 0 1 {name=lu14 lab=quad}
T {onto Q in odd ones} 740 195 0 1 0.2 0.2 {}
N 400 180 520 180 {lab=tailextra}
N 520 180 640 180 {lab=tailextra}
N 520 180 520 250 {lab=tailextra}
C {lab_wire.sym} 520 215 0 1 {name=lu15 lab=tailextra}
C {nfet.sym} 500 280 0 0 {name=Nextratail model=nmos_slvt l=20n nfin=16}
N 480 280 440 280 {lab=ibias}
C {lab_pin.sym} 440 280 0 0 {name=lu16 lab=ibias}
C {lab_pin.sym} 520 280 0 1 {name=lu17 lab=vss}
C {lab_pin.sym} 520 310 0 1 {name=lu18 lab=vss}
T {one unit, 80 uA at 5 uA a fin} 500 330 0 0 0.2 0.2 {}
C {nfet.sym} 1160 0 0 1 {name=Nbit0ip model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1140 0 0 0 {name=lu21 lab=vss}
T {6 fins a weight step} 1125 -75 0 1 0.2 0.2 {}
N 1140 -30 1140 -100 {lab=outn}
N 1180 0 1180 60 {lab=ap}
C {lab_pin.sym} 1180 60 0 0 {name=lu22 lab=ap}
C {nfet.sym} 1240 0 0 0 {name=Nbit0in model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1260 0 0 1 {name=lu23 lab=vss}
T {6 fins a weight step} 1275 -75 0 0 0.2 0.2 {}
N 1260 -30 1260 -160 {lab=outp}
N 1220 0 1220 60 {lab=an}
C {lab_pin.sym} 1220 60 0 1 {name=lu24 lab=an}
N 1140 30 1200 30 {lab=itail0}
N 1200 30 1260 30 {lab=itail0}
N 1200 30 1200 120 {lab=itail0}
C {lab_wire.sym} 1200 90 0 1 {name=lu25 lab=itail0}
C {nfet.sym} 1400 0 0 1 {name=Nbit0qp model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1380 0 0 0 {name=lu26 lab=vss}
T {6 fins a weight step} 1365 -55 0 1 0.2 0.2 {}
N 1380 -30 1380 -100 {lab=outn}
N 1420 0 1420 60 {lab=bp}
C {lab_pin.sym} 1420 60 0 0 {name=lu27 lab=bp}
C {nfet.sym} 1480 0 0 0 {name=Nbit0qn model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1500 0 0 1 {name=lu28 lab=vss}
T {6 fins a weight step} 1515 -75 0 0 0.2 0.2 {}
N 1500 -30 1500 -160 {lab=outp}
N 1460 0 1460 60 {lab=bn}
C {lab_pin.sym} 1460 60 0 1 {name=lu29 lab=bn}
N 1380 30 1440 30 {lab=qtail0}
N 1440 30 1500 30 {lab=qtail0}
N 1440 30 1440 120 {lab=qtail0}
C {lab_wire.sym} 1440 90 0 1 {name=lu30 lab=qtail0}
C {nfet.sym} 1180 150 0 0 {name=Nbit0si model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1200 150 0 1 {name=lu31 lab=vss}
N 1160 150 1120 150 {lab=oni0}
C {lab_pin.sym} 1120 150 0 0 {name=lu32 lab=oni0}
T {8 fins a weight step, small drop} 1100 195 0 0 0.2 0.2 {}
C {nfet.sym} 1460 150 0 1 {name=Nbit0sq model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1440 150 0 0 {name=lu33 lab=vss}
N 1480 150 1520 150 {lab=onq0}
C {lab_pin.sym} 1520 150 0 1 {name=lu34 lab=onq0}
T {the same onto Q} 1540 195 0 1 0.2 0.2 {}
N 1200 180 1320 180 {lab=tail0}
N 1320 180 1440 180 {lab=tail0}
N 1320 180 1320 250 {lab=tail0}
C {lab_wire.sym} 1320 215 0 1 {name=lu35 lab=tail0}
C {nfet.sym} 1300 280 0 0 {name=Nbit0tail model=nmos_slvt l=20n nfin=16}
N 1280 280 1240 280 {lab=ibias}
C {lab_pin.sym} 1240 280 0 0 {name=lu36 lab=ibias}
C {lab_pin.sym} 1320 280 0 1 {name=lu37 lab=vss}
C {lab_pin.sym} 1320 310 0 1 {name=lu38 lab=vss}
T {weight 1, 80 uA} 1300 330 0 0 0.2 0.2 {}
C {nfet.sym} 1960 0 0 1 {name=Nbit1ip model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1940 0 0 0 {name=lu41 lab=vss}
T {6 fins a weight step} 1925 -75 0 1 0.2 0.2 {}
N 1940 -30 1940 -100 {lab=outn}
N 1980 0 1980 60 {lab=ap}
C {lab_pin.sym} 1980 60 0 0 {name=lu42 lab=ap}
C {nfet.sym} 2040 0 0 0 {name=Nbit1in model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2060 0 0 1 {name=lu43 lab=vss}
T {6 fins a weight step} 2075 -75 0 0 0.2 0.2 {}
N 2060 -30 2060 -160 {lab=outp}
N 2020 0 2020 60 {lab=an}
C {lab_pin.sym} 2020 60 0 1 {name=lu44 lab=an}
N 1940 30 2000 30 {lab=itail1}
N 2000 30 2060 30 {lab=itail1}
N 2000 30 2000 120 {lab=itail1}
C {lab_wire.sym} 2000 90 0 1 {name=lu45 lab=itail1}
C {nfet.sym} 2200 0 0 1 {name=Nbit1qp model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2180 0 0 0 {name=lu46 lab=vss}
T {6 fins a weight step} 2165 -55 0 1 0.2 0.2 {}
N 2180 -30 2180 -100 {lab=outn}
N 2220 0 2220 60 {lab=bp}
C {lab_pin.sym} 2220 60 0 0 {name=lu47 lab=bp}
C {nfet.sym} 2280 0 0 0 {name=Nbit1qn model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2300 0 0 1 {name=lu48 lab=vss}
T {6 fins a weight step} 2315 -75 0 0 0.2 0.2 {}
N 2300 -30 2300 -160 {lab=outp}
N 2260 0 2260 60 {lab=bn}
C {lab_pin.sym} 2260 60 0 1 {name=lu49 lab=bn}
N 2180 30 2240 30 {lab=qtail1}
N 2240 30 2300 30 {lab=qtail1}
N 2240 30 2240 120 {lab=qtail1}
C {lab_wire.sym} 2240 90 0 1 {name=lu50 lab=qtail1}
C {nfet.sym} 1980 150 0 0 {name=Nbit1si model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2000 150 0 1 {name=lu51 lab=vss}
N 1960 150 1920 150 {lab=oni1}
C {lab_pin.sym} 1920 150 0 0 {name=lu52 lab=oni1}
T {8 fins a weight step, small drop} 1900 195 0 0 0.2 0.2 {}
C {nfet.sym} 2260 150 0 1 {name=Nbit1sq model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2240 150 0 0 {name=lu53 lab=vss}
N 2280 150 2320 150 {lab=onq1}
C {lab_pin.sym} 2320 150 0 1 {name=lu54 lab=onq1}
T {the same onto Q} 2340 195 0 1 0.2 0.2 {}
N 2000 180 2120 180 {lab=tail1}
N 2120 180 2240 180 {lab=tail1}
N 2120 180 2120 250 {lab=tail1}
C {lab_wire.sym} 2120 215 0 1 {name=lu55 lab=tail1}
C {nfet.sym} 2100 280 0 0 {name=Nbit1tail model=nmos_slvt l=20n nfin=32}
N 2080 280 2040 280 {lab=ibias}
C {lab_pin.sym} 2040 280 0 0 {name=lu56 lab=ibias}
C {lab_pin.sym} 2120 280 0 1 {name=lu57 lab=vss}
C {lab_pin.sym} 2120 310 0 1 {name=lu58 lab=vss}
T {weight 2, 160 uA} 2100 330 0 0 0.2 0.2 {}
C {nfet.sym} 2760 0 0 1 {name=Nbit2ip model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2740 0 0 0 {name=lu61 lab=vss}
T {6 fins a weight step} 2725 -75 0 1 0.2 0.2 {}
N 2740 -30 2740 -100 {lab=outn}
N 2780 0 2780 60 {lab=ap}
C {lab_pin.sym} 2780 60 0 0 {name=lu62 lab=ap}
C {nfet.sym} 2840 0 0 0 {name=Nbit2in model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2860 0 0 1 {name=lu63 lab=vss}
T {6 fins a weight step} 2875 -75 0 0 0.2 0.2 {}
N 2860 -30 2860 -160 {lab=outp}
N 2820 0 2820 60 {lab=an}
C {lab_pin.sym} 2820 60 0 1 {name=lu64 lab=an}
N 2740 30 2800 30 {lab=itail2}
N 2800 30 2860 30 {lab=itail2}
N 2800 30 2800 120 {lab=itail2}
C {lab_wire.sym} 2800 90 0 1 {name=lu65 lab=itail2}
C {nfet.sym} 3000 0 0 1 {name=Nbit2qp model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2980 0 0 0 {name=lu66 lab=vss}
T {6 fins a weight step} 2965 -55 0 1 0.2 0.2 {}
N 2980 -30 2980 -100 {lab=outn}
N 3020 0 3020 60 {lab=bp}
C {lab_pin.sym} 3020 60 0 0 {name=lu67 lab=bp}
C {nfet.sym} 3080 0 0 0 {name=Nbit2qn model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 3100 0 0 1 {name=lu68 lab=vss}
T {6 fins a weight step} 3115 -75 0 0 0.2 0.2 {}
N 3100 -30 3100 -160 {lab=outp}
N 3060 0 3060 60 {lab=bn}
C {lab_pin.sym} 3060 60 0 1 {name=lu69 lab=bn}
N 2980 30 3040 30 {lab=qtail2}
N 3040 30 3100 30 {lab=qtail2}
N 3040 30 3040 120 {lab=qtail2}
C {lab_wire.sym} 3040 90 0 1 {name=lu70 lab=qtail2}
C {nfet.sym} 2780 150 0 0 {name=Nbit2si model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2800 150 0 1 {name=lu71 lab=vss}
N 2760 150 2720 150 {lab=oni2}
C {lab_pin.sym} 2720 150 0 0 {name=lu72 lab=oni2}
T {8 fins a weight step, small drop} 2700 195 0 0 0.2 0.2 {}
C {nfet.sym} 3060 150 0 1 {name=Nbit2sq model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 3040 150 0 0 {name=lu73 lab=vss}
N 3080 150 3120 150 {lab=onq2}
C {lab_pin.sym} 3120 150 0 1 {name=lu74 lab=onq2}
T {the same onto Q} 3140 195 0 1 0.2 0.2 {}
N 2800 180 2920 180 {lab=tail2}
N 2920 180 3040 180 {lab=tail2}
N 2920 180 2920 250 {lab=tail2}
C {lab_wire.sym} 2920 215 0 1 {name=lu75 lab=tail2}
C {nfet.sym} 2900 280 0 0 {name=Nbit2tail model=nmos_slvt l=20n nfin=64}
N 2880 280 2840 280 {lab=ibias}
C {lab_pin.sym} 2840 280 0 0 {name=lu76 lab=ibias}
C {lab_pin.sym} 2920 280 0 1 {name=lu77 lab=vss}
C {lab_pin.sym} 2920 310 0 1 {name=lu78 lab=vss}
T {weight 4, 320 uA} 2900 330 0 0 0.2 0.2 {}
C {nfet.sym} 3560 0 0 1 {name=Nbit3ip model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 3540 0 0 0 {name=lu81 lab=vss}
T {6 fins a weight step} 3525 -75 0 1 0.2 0.2 {}
N 3540 -30 3540 -100 {lab=outn}
N 3580 0 3580 60 {lab=ap}
C {lab_pin.sym} 3580 60 0 0 {name=lu82 lab=ap}
C {nfet.sym} 3640 0 0 0 {name=Nbit3in model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 3660 0 0 1 {name=lu83 lab=vss}
T {6 fins a weight step} 3675 -75 0 0 0.2 0.2 {}
N 3660 -30 3660 -160 {lab=outp}
N 3620 0 3620 60 {lab=an}
C {lab_pin.sym} 3620 60 0 1 {name=lu84 lab=an}
N 3540 30 3600 30 {lab=itail3}
N 3600 30 3660 30 {lab=itail3}
N 3600 30 3600 120 {lab=itail3}
C {lab_wire.sym} 3600 90 0 1 {name=lu85 lab=itail3}
C {nfet.sym} 3800 0 0 1 {name=Nbit3qp model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 3780 0 0 0 {name=lu86 lab=vss}
T {6 fins a weight step} 3765 -55 0 1 0.2 0.2 {}
N 3780 -30 3780 -100 {lab=outn}
N 3820 0 3820 60 {lab=bp}
C {lab_pin.sym} 3820 60 0 0 {name=lu87 lab=bp}
C {nfet.sym} 3880 0 0 0 {name=Nbit3qn model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 3900 0 0 1 {name=lu88 lab=vss}
T {6 fins a weight step} 3915 -75 0 0 0.2 0.2 {}
N 3900 -30 3900 -160 {lab=outp}
N 3860 0 3860 60 {lab=bn}
C {lab_pin.sym} 3860 60 0 1 {name=lu89 lab=bn}
N 3780 30 3840 30 {lab=qtail3}
N 3840 30 3900 30 {lab=qtail3}
N 3840 30 3840 120 {lab=qtail3}
C {lab_wire.sym} 3840 90 0 1 {name=lu90 lab=qtail3}
C {nfet.sym} 3580 150 0 0 {name=Nbit3si model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 3600 150 0 1 {name=lu91 lab=vss}
N 3560 150 3520 150 {lab=oni3}
C {lab_pin.sym} 3520 150 0 0 {name=lu92 lab=oni3}
T {8 fins a weight step, small drop} 3500 195 0 0 0.2 0.2 {}
C {nfet.sym} 3860 150 0 1 {name=Nbit3sq model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 3840 150 0 0 {name=lu93 lab=vss}
N 3880 150 3920 150 {lab=onq3}
C {lab_pin.sym} 3920 150 0 1 {name=lu94 lab=onq3}
T {the same onto Q} 3940 195 0 1 0.2 0.2 {}
N 3600 180 3720 180 {lab=tail3}
N 3720 180 3840 180 {lab=tail3}
N 3720 180 3720 250 {lab=tail3}
C {lab_wire.sym} 3720 215 0 1 {name=lu95 lab=tail3}
C {nfet.sym} 3700 280 0 0 {name=Nbit3tail model=nmos_slvt l=20n nfin=128}
N 3680 280 3640 280 {lab=ibias}
C {lab_pin.sym} 3640 280 0 0 {name=lu96 lab=ibias}
C {lab_pin.sym} 3720 280 0 1 {name=lu97 lab=vss}
C {lab_pin.sym} 3720 310 0 1 {name=lu98 lab=vss}
T {weight 8, 640 uA} 3700 330 0 0 0.2 0.2 {}
T {Sign of each bus, flipped only while the bus carries no unit} 100 440 0 0 0.25 0.25 {}
C {nfet.sym} 100 560 0 0 {name=Nsign1n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 80 560 0 0 {name=ls1 lab=negib}
C {lab_pin.sym} 120 560 0 1 {name=ls2 lab=vss}
C {pfet.sym} 240 560 0 1 {name=Nsign1p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 260 560 0 1 {name=ls3 lab=negi}
C {lab_pin.sym} 220 560 0 0 {name=ls4 lab=vdd}
N 120 530 170 530 {lab=ip}
N 170 530 220 530 {lab=ip}
N 170 530 170 490 {lab=ip}
C {lab_pin.sym} 170 490 0 0 {name=ls5 lab=ip}
N 120 590 170 590 {lab=ap}
N 170 590 220 590 {lab=ap}
N 170 590 170 630 {lab=ap}
C {lab_pin.sym} 170 630 0 0 {name=ls6 lab=ap}
T {4 fins, so the ckin edges reach} 80 655 0 0 0.2 0.2 {}
T {the pair gates filtered} 80 673 0 0 0.2 0.2 {}
C {nfet.sym} 400 560 0 0 {name=Nsign2n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 380 560 0 0 {name=ls7 lab=negi}
C {lab_pin.sym} 420 560 0 1 {name=ls8 lab=vss}
C {pfet.sym} 540 560 0 1 {name=Nsign2p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 560 560 0 1 {name=ls9 lab=negib}
C {lab_pin.sym} 520 560 0 0 {name=ls10 lab=vdd}
N 420 530 470 530 {lab=in}
N 470 530 520 530 {lab=in}
N 470 530 470 490 {lab=in}
C {lab_pin.sym} 470 490 0 0 {name=ls11 lab=in}
N 420 590 470 590 {lab=ap}
N 470 590 520 590 {lab=ap}
N 470 590 470 630 {lab=ap}
C {lab_pin.sym} 470 630 0 0 {name=ls12 lab=ap}
T {4 fins, the same} 380 655 0 0 0.2 0.2 {}
C {nfet.sym} 700 560 0 0 {name=Nsign3n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 680 560 0 0 {name=ls13 lab=negib}
C {lab_pin.sym} 720 560 0 1 {name=ls14 lab=vss}
C {pfet.sym} 840 560 0 1 {name=Nsign3p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 860 560 0 1 {name=ls15 lab=negi}
C {lab_pin.sym} 820 560 0 0 {name=ls16 lab=vdd}
N 720 530 770 530 {lab=in}
N 770 530 820 530 {lab=in}
N 770 530 770 490 {lab=in}
C {lab_pin.sym} 770 490 0 0 {name=ls17 lab=in}
N 720 590 770 590 {lab=an}
N 770 590 820 590 {lab=an}
N 770 590 770 630 {lab=an}
C {lab_pin.sym} 770 630 0 0 {name=ls18 lab=an}
T {4 fins, the same} 680 655 0 0 0.2 0.2 {}
C {nfet.sym} 1000 560 0 0 {name=Nsign4n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 980 560 0 0 {name=ls19 lab=negi}
C {lab_pin.sym} 1020 560 0 1 {name=ls20 lab=vss}
C {pfet.sym} 1140 560 0 1 {name=Nsign4p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1160 560 0 1 {name=ls21 lab=negib}
C {lab_pin.sym} 1120 560 0 0 {name=ls22 lab=vdd}
N 1020 530 1070 530 {lab=ip}
N 1070 530 1120 530 {lab=ip}
N 1070 530 1070 490 {lab=ip}
C {lab_pin.sym} 1070 490 0 0 {name=ls23 lab=ip}
N 1020 590 1070 590 {lab=an}
N 1070 590 1120 590 {lab=an}
N 1070 590 1070 630 {lab=an}
C {lab_pin.sym} 1070 630 0 0 {name=ls24 lab=an}
T {4 fins, the same} 980 655 0 0 0.2 0.2 {}
C {nfet.sym} 1300 560 0 0 {name=Nsign5n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1280 560 0 0 {name=ls25 lab=negqb}
C {lab_pin.sym} 1320 560 0 1 {name=ls26 lab=vss}
C {pfet.sym} 1440 560 0 1 {name=Nsign5p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1460 560 0 1 {name=ls27 lab=negq}
C {lab_pin.sym} 1420 560 0 0 {name=ls28 lab=vdd}
N 1320 530 1370 530 {lab=qp}
N 1370 530 1420 530 {lab=qp}
N 1370 530 1370 490 {lab=qp}
C {lab_pin.sym} 1370 490 0 0 {name=ls29 lab=qp}
N 1320 590 1370 590 {lab=bp}
N 1370 590 1420 590 {lab=bp}
N 1370 590 1370 630 {lab=bp}
C {lab_pin.sym} 1370 630 0 0 {name=ls30 lab=bp}
T {4 fins, the same} 1280 655 0 0 0.2 0.2 {}
C {nfet.sym} 1600 560 0 0 {name=Nsign6n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1580 560 0 0 {name=ls31 lab=negq}
C {lab_pin.sym} 1620 560 0 1 {name=ls32 lab=vss}
C {pfet.sym} 1740 560 0 1 {name=Nsign6p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1760 560 0 1 {name=ls33 lab=negqb}
C {lab_pin.sym} 1720 560 0 0 {name=ls34 lab=vdd}
N 1620 530 1670 530 {lab=qn}
N 1670 530 1720 530 {lab=qn}
N 1670 530 1670 490 {lab=qn}
C {lab_pin.sym} 1670 490 0 0 {name=ls35 lab=qn}
N 1620 590 1670 590 {lab=bp}
N 1670 590 1720 590 {lab=bp}
N 1670 590 1670 630 {lab=bp}
C {lab_pin.sym} 1670 630 0 0 {name=ls36 lab=bp}
T {4 fins, the same} 1580 655 0 0 0.2 0.2 {}
C {nfet.sym} 1900 560 0 0 {name=Nsign7n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1880 560 0 0 {name=ls37 lab=negqb}
C {lab_pin.sym} 1920 560 0 1 {name=ls38 lab=vss}
C {pfet.sym} 2040 560 0 1 {name=Nsign7p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2060 560 0 1 {name=ls39 lab=negq}
C {lab_pin.sym} 2020 560 0 0 {name=ls40 lab=vdd}
N 1920 530 1970 530 {lab=qn}
N 1970 530 2020 530 {lab=qn}
N 1970 530 1970 490 {lab=qn}
C {lab_pin.sym} 1970 490 0 0 {name=ls41 lab=qn}
N 1920 590 1970 590 {lab=bn}
N 1970 590 2020 590 {lab=bn}
N 1970 590 1970 630 {lab=bn}
C {lab_pin.sym} 1970 630 0 0 {name=ls42 lab=bn}
T {4 fins, the same} 1880 655 0 0 0.2 0.2 {}
C {nfet.sym} 2200 560 0 0 {name=Nsign8n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2180 560 0 0 {name=ls43 lab=negq}
C {lab_pin.sym} 2220 560 0 1 {name=ls44 lab=vss}
C {pfet.sym} 2340 560 0 1 {name=Nsign8p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2360 560 0 1 {name=ls45 lab=negqb}
C {lab_pin.sym} 2320 560 0 0 {name=ls46 lab=vdd}
N 2220 530 2270 530 {lab=qp}
N 2270 530 2320 530 {lab=qp}
N 2270 530 2270 490 {lab=qp}
C {lab_pin.sym} 2270 490 0 0 {name=ls47 lab=qp}
N 2220 590 2270 590 {lab=bn}
N 2270 590 2320 590 {lab=bn}
N 2270 590 2270 630 {lab=bn}
C {lab_pin.sym} 2270 630 0 0 {name=ls48 lab=bn}
T {4 fins, the same} 2180 655 0 0 0.2 0.2 {}
T {Quadrant and bus signs: pi4 folds the low bits, I turns over at pi5 xor pi4 and Q at pi5} 40 720 0 0 0.25 0.25 {}
C {pfet.sym} 100 800 2 1 {name=Nquadbp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 120 770 0 1 {name=ld1 lab=vdd}
C {lab_pin.sym} 120 800 0 1 {name=ld2 lab=vdd}
C {nfet.sym} 100 920 0 0 {name=Nquadbn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 120 950 0 1 {name=ld3 lab=vss}
C {lab_pin.sym} 120 920 0 1 {name=ld4 lab=vss}
N 80 800 80 860 {lab=held4}
N 80 860 80 920 {lab=held4}
N 80 860 50 860 {lab=held4}
C {lab_pin.sym} 50 860 0 0 {name=ld5 lab=held4}
N 120 830 120 860 {lab=quadb}
N 120 860 120 890 {lab=quadb}
N 120 860 160 860 {lab=quadb}
C {lab_pin.sym} 160 860 0 1 {name=ld6 lab=quadb}
T {2 fins into eight fold gates} 60 975 0 0 0.2 0.2 {}
T {and the extra unit's steering} 60 993 0 0 0.2 0.2 {}
C {pfet.sym} 340 800 2 1 {name=Nquadp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 360 770 0 1 {name=ld7 lab=vdd}
C {lab_pin.sym} 360 800 0 1 {name=ld8 lab=vdd}
C {nfet.sym} 340 920 0 0 {name=Nquadn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 360 950 0 1 {name=ld9 lab=vss}
C {lab_pin.sym} 360 920 0 1 {name=ld10 lab=vss}
N 320 800 320 860 {lab=quadb}
N 320 860 320 920 {lab=quadb}
N 320 860 290 860 {lab=quadb}
C {lab_pin.sym} 290 860 0 0 {name=ld11 lab=quadb}
N 360 830 360 860 {lab=quad}
N 360 860 360 890 {lab=quad}
N 360 860 400 860 {lab=quad}
C {lab_pin.sym} 400 860 0 1 {name=ld12 lab=quad}
T {2 fins, the same load} 300 975 0 0 0.2 0.2 {}
C {pfet.sym} 580 800 2 1 {name=Nnegqbp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 600 770 0 1 {name=ld13 lab=vdd}
C {lab_pin.sym} 600 800 0 1 {name=ld14 lab=vdd}
C {nfet.sym} 580 920 0 0 {name=Nnegqbn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 600 950 0 1 {name=ld15 lab=vss}
C {lab_pin.sym} 600 920 0 1 {name=ld16 lab=vss}
N 560 800 560 860 {lab=held5}
N 560 860 560 920 {lab=held5}
N 560 860 530 860 {lab=held5}
C {lab_pin.sym} 530 860 0 0 {name=ld17 lab=held5}
N 600 830 600 860 {lab=negqb}
N 600 860 600 890 {lab=negqb}
N 600 860 640 860 {lab=negqb}
C {lab_pin.sym} 640 860 0 1 {name=ld18 lab=negqb}
T {2 fins into the 4-fin Q sign gates} 540 975 0 0 0.2 0.2 {}
C {pfet.sym} 820 800 2 1 {name=Nnegqp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 840 770 0 1 {name=ld19 lab=vdd}
C {lab_pin.sym} 840 800 0 1 {name=ld20 lab=vdd}
C {nfet.sym} 820 920 0 0 {name=Nnegqn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 840 950 0 1 {name=ld21 lab=vss}
C {lab_pin.sym} 840 920 0 1 {name=ld22 lab=vss}
N 800 800 800 860 {lab=negqb}
N 800 860 800 920 {lab=negqb}
N 800 860 770 860 {lab=negqb}
C {lab_pin.sym} 770 860 0 0 {name=ld23 lab=negqb}
N 840 830 840 860 {lab=negq}
N 840 860 840 890 {lab=negq}
N 840 860 880 860 {lab=negq}
C {lab_pin.sym} 880 860 0 1 {name=ld24 lab=negq}
T {2 fins, the same} 780 975 0 0 0.2 0.2 {}
C {nfet.sym} 1100 860 0 0 {name=Nflipan model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1080 860 0 0 {name=ld25 lab=quadb}
C {lab_pin.sym} 1120 860 0 1 {name=ld26 lab=vss}
C {pfet.sym} 1240 860 0 1 {name=Nflipap model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1260 860 0 1 {name=ld27 lab=quad}
C {lab_pin.sym} 1220 860 0 0 {name=ld28 lab=vdd}
N 1120 830 1170 830 {lab=negq}
N 1170 830 1220 830 {lab=negq}
N 1170 830 1170 790 {lab=negq}
C {lab_pin.sym} 1170 790 0 0 {name=ld29 lab=negq}
N 1120 890 1170 890 {lab=flip}
N 1170 890 1220 890 {lab=flip}
N 1170 890 1170 930 {lab=flip}
C {lab_pin.sym} 1170 930 0 0 {name=ld30 lab=flip}
T {minimum, drives one inverter} 1080 955 0 0 0.2 0.2 {}
C {nfet.sym} 1400 860 0 0 {name=Nflipbn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1380 860 0 0 {name=ld31 lab=quad}
C {lab_pin.sym} 1420 860 0 1 {name=ld32 lab=vss}
C {pfet.sym} 1540 860 0 1 {name=Nflipbp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1560 860 0 1 {name=ld33 lab=quadb}
C {lab_pin.sym} 1520 860 0 0 {name=ld34 lab=vdd}
N 1420 830 1470 830 {lab=negqb}
N 1470 830 1520 830 {lab=negqb}
N 1470 830 1470 790 {lab=negqb}
C {lab_pin.sym} 1470 790 0 0 {name=ld35 lab=negqb}
N 1420 890 1470 890 {lab=flip}
N 1470 890 1520 890 {lab=flip}
N 1470 890 1470 930 {lab=flip}
C {lab_pin.sym} 1470 930 0 0 {name=ld36 lab=flip}
T {minimum, the same} 1380 955 0 0 0.2 0.2 {}
C {pfet.sym} 1740 800 2 1 {name=Nnegibp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1760 770 0 1 {name=ld37 lab=vdd}
C {lab_pin.sym} 1760 800 0 1 {name=ld38 lab=vdd}
C {nfet.sym} 1740 920 0 0 {name=Nnegibn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1760 950 0 1 {name=ld39 lab=vss}
C {lab_pin.sym} 1760 920 0 1 {name=ld40 lab=vss}
N 1720 800 1720 860 {lab=flip}
N 1720 860 1720 920 {lab=flip}
N 1720 860 1690 860 {lab=flip}
C {lab_pin.sym} 1690 860 0 0 {name=ld41 lab=flip}
N 1760 830 1760 860 {lab=negib}
N 1760 860 1760 890 {lab=negib}
N 1760 860 1800 860 {lab=negib}
C {lab_pin.sym} 1800 860 0 1 {name=ld42 lab=negib}
T {2 fins into the 4-fin I sign gates} 1700 975 0 0 0.2 0.2 {}
C {pfet.sym} 1980 800 2 1 {name=Nnegip model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2000 770 0 1 {name=ld43 lab=vdd}
C {lab_pin.sym} 2000 800 0 1 {name=ld44 lab=vdd}
C {nfet.sym} 1980 920 0 0 {name=Nnegin model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2000 950 0 1 {name=ld45 lab=vss}
C {lab_pin.sym} 2000 920 0 1 {name=ld46 lab=vss}
N 1960 800 1960 860 {lab=negib}
N 1960 860 1960 920 {lab=negib}
N 1960 860 1930 860 {lab=negib}
C {lab_pin.sym} 1930 860 0 0 {name=ld47 lab=negib}
N 2000 830 2000 860 {lab=negi}
N 2000 860 2000 890 {lab=negi}
N 2000 860 2040 860 {lab=negi}
C {lab_pin.sym} 2040 860 0 1 {name=ld48 lab=negi}
T {2 fins, the same} 1940 975 0 0 0.2 0.2 {}
T {Low bits folded by pi4, so that in odd quadrants the units fill from the other end} 40 1060 0 0 0.25 0.25 {}
C {pfet.sym} 100 1150 2 1 {name=Nheldb0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 120 1120 0 1 {name=lb1 lab=vdd}
C {lab_pin.sym} 120 1150 0 1 {name=lb2 lab=vdd}
C {nfet.sym} 100 1270 0 0 {name=Nheldb0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 120 1300 0 1 {name=lb3 lab=vss}
C {lab_pin.sym} 120 1270 0 1 {name=lb4 lab=vss}
N 80 1150 80 1210 {lab=held0}
N 80 1210 80 1270 {lab=held0}
N 80 1210 50 1210 {lab=held0}
C {lab_pin.sym} 50 1210 0 0 {name=lb5 lab=held0}
N 120 1180 120 1210 {lab=heldb0}
N 120 1210 120 1240 {lab=heldb0}
N 120 1210 160 1210 {lab=heldb0}
C {lab_pin.sym} 160 1210 0 1 {name=lb6 lab=heldb0}
T {minimum, a light held node} 60 1325 0 0 0.2 0.2 {}
C {nfet.sym} 390 1210 0 0 {name=Nfolda0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 370 1210 0 0 {name=lb7 lab=quadb}
C {lab_pin.sym} 410 1210 0 1 {name=lb8 lab=vss}
C {pfet.sym} 530 1210 0 1 {name=Nfolda0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 550 1210 0 1 {name=lb9 lab=quad}
C {lab_pin.sym} 510 1210 0 0 {name=lb10 lab=vdd}
N 410 1180 460 1180 {lab=held0}
N 460 1180 510 1180 {lab=held0}
N 460 1180 460 1140 {lab=held0}
C {lab_pin.sym} 460 1140 0 0 {name=lb11 lab=held0}
N 410 1240 460 1240 {lab=fold0}
N 460 1240 510 1240 {lab=fold0}
N 460 1240 460 1280 {lab=fold0}
C {lab_pin.sym} 460 1280 0 0 {name=lb12 lab=fold0}
T {minimum, drives one inverter} 370 1305 0 0 0.2 0.2 {}
C {nfet.sym} 690 1210 0 0 {name=Nfoldb0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 670 1210 0 0 {name=lb13 lab=quad}
C {lab_pin.sym} 710 1210 0 1 {name=lb14 lab=vss}
C {pfet.sym} 830 1210 0 1 {name=Nfoldb0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 850 1210 0 1 {name=lb15 lab=quadb}
C {lab_pin.sym} 810 1210 0 0 {name=lb16 lab=vdd}
N 710 1180 760 1180 {lab=heldb0}
N 760 1180 810 1180 {lab=heldb0}
N 760 1180 760 1140 {lab=heldb0}
C {lab_pin.sym} 760 1140 0 0 {name=lb17 lab=heldb0}
N 710 1240 760 1240 {lab=fold0}
N 760 1240 810 1240 {lab=fold0}
N 760 1240 760 1280 {lab=fold0}
C {lab_pin.sym} 760 1280 0 0 {name=lb18 lab=fold0}
T {minimum, the same} 670 1305 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1150 2 1 {name=Noni0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 1120 0 1 {name=lb19 lab=vdd}
C {lab_pin.sym} 1020 1150 0 1 {name=lb20 lab=vdd}
C {nfet.sym} 1000 1270 0 0 {name=Noni0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 1300 0 1 {name=lb21 lab=vss}
C {lab_pin.sym} 1020 1270 0 1 {name=lb22 lab=vss}
N 980 1150 980 1210 {lab=fold0}
N 980 1210 980 1270 {lab=fold0}
N 980 1210 950 1210 {lab=fold0}
C {lab_pin.sym} 950 1210 0 0 {name=lb23 lab=fold0}
N 1020 1180 1020 1210 {lab=oni0}
N 1020 1210 1020 1240 {lab=oni0}
N 1020 1210 1060 1210 {lab=oni0}
C {lab_pin.sym} 1060 1210 0 1 {name=lb24 lab=oni0}
T {1 fin into an 8-fin steering gate} 960 1325 0 0 0.2 0.2 {}
T {and the next inverter} 960 1343 0 0 0.2 0.2 {}
C {pfet.sym} 1240 1150 2 1 {name=Nonq0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1260 1120 0 1 {name=lb25 lab=vdd}
C {lab_pin.sym} 1260 1150 0 1 {name=lb26 lab=vdd}
C {nfet.sym} 1240 1270 0 0 {name=Nonq0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1260 1300 0 1 {name=lb27 lab=vss}
C {lab_pin.sym} 1260 1270 0 1 {name=lb28 lab=vss}
N 1220 1150 1220 1210 {lab=oni0}
N 1220 1210 1220 1270 {lab=oni0}
N 1220 1210 1190 1210 {lab=oni0}
C {lab_pin.sym} 1190 1210 0 0 {name=lb29 lab=oni0}
N 1260 1180 1260 1210 {lab=onq0}
N 1260 1210 1260 1240 {lab=onq0}
N 1260 1210 1300 1210 {lab=onq0}
C {lab_pin.sym} 1300 1210 0 1 {name=lb30 lab=onq0}
T {1 fin for every 8 steering fins} 1200 1365 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1150 2 1 {name=Nheldb1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 1120 0 1 {name=lb31 lab=vdd}
C {lab_pin.sym} 1520 1150 0 1 {name=lb32 lab=vdd}
C {nfet.sym} 1500 1270 0 0 {name=Nheldb1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 1300 0 1 {name=lb33 lab=vss}
C {lab_pin.sym} 1520 1270 0 1 {name=lb34 lab=vss}
N 1480 1150 1480 1210 {lab=held1}
N 1480 1210 1480 1270 {lab=held1}
N 1480 1210 1450 1210 {lab=held1}
C {lab_pin.sym} 1450 1210 0 0 {name=lb35 lab=held1}
N 1520 1180 1520 1210 {lab=heldb1}
N 1520 1210 1520 1240 {lab=heldb1}
N 1520 1210 1560 1210 {lab=heldb1}
C {lab_pin.sym} 1560 1210 0 1 {name=lb36 lab=heldb1}
T {minimum, a light held node} 1460 1325 0 0 0.2 0.2 {}
C {nfet.sym} 1790 1210 0 0 {name=Nfolda1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1770 1210 0 0 {name=lb37 lab=quadb}
C {lab_pin.sym} 1810 1210 0 1 {name=lb38 lab=vss}
C {pfet.sym} 1930 1210 0 1 {name=Nfolda1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1950 1210 0 1 {name=lb39 lab=quad}
C {lab_pin.sym} 1910 1210 0 0 {name=lb40 lab=vdd}
N 1810 1180 1860 1180 {lab=held1}
N 1860 1180 1910 1180 {lab=held1}
N 1860 1180 1860 1140 {lab=held1}
C {lab_pin.sym} 1860 1140 0 0 {name=lb41 lab=held1}
N 1810 1240 1860 1240 {lab=fold1}
N 1860 1240 1910 1240 {lab=fold1}
N 1860 1240 1860 1280 {lab=fold1}
C {lab_pin.sym} 1860 1280 0 0 {name=lb42 lab=fold1}
T {minimum, drives one inverter} 1770 1305 0 0 0.2 0.2 {}
C {nfet.sym} 2090 1210 0 0 {name=Nfoldb1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2070 1210 0 0 {name=lb43 lab=quad}
C {lab_pin.sym} 2110 1210 0 1 {name=lb44 lab=vss}
C {pfet.sym} 2230 1210 0 1 {name=Nfoldb1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2250 1210 0 1 {name=lb45 lab=quadb}
C {lab_pin.sym} 2210 1210 0 0 {name=lb46 lab=vdd}
N 2110 1180 2160 1180 {lab=heldb1}
N 2160 1180 2210 1180 {lab=heldb1}
N 2160 1180 2160 1140 {lab=heldb1}
C {lab_pin.sym} 2160 1140 0 0 {name=lb47 lab=heldb1}
N 2110 1240 2160 1240 {lab=fold1}
N 2160 1240 2210 1240 {lab=fold1}
N 2160 1240 2160 1280 {lab=fold1}
C {lab_pin.sym} 2160 1280 0 0 {name=lb48 lab=fold1}
T {minimum, the same} 2070 1305 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1150 2 1 {name=Noni1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 1120 0 1 {name=lb49 lab=vdd}
C {lab_pin.sym} 2420 1150 0 1 {name=lb50 lab=vdd}
C {nfet.sym} 2400 1270 0 0 {name=Noni1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 1300 0 1 {name=lb51 lab=vss}
C {lab_pin.sym} 2420 1270 0 1 {name=lb52 lab=vss}
N 2380 1150 2380 1210 {lab=fold1}
N 2380 1210 2380 1270 {lab=fold1}
N 2380 1210 2350 1210 {lab=fold1}
C {lab_pin.sym} 2350 1210 0 0 {name=lb53 lab=fold1}
N 2420 1180 2420 1210 {lab=oni1}
N 2420 1210 2420 1240 {lab=oni1}
N 2420 1210 2460 1210 {lab=oni1}
C {lab_pin.sym} 2460 1210 0 1 {name=lb54 lab=oni1}
T {1 fin into a 16-fin steering gate} 2360 1325 0 0 0.2 0.2 {}
T {and the next inverter} 2360 1343 0 0 0.2 0.2 {}
C {pfet.sym} 2640 1150 2 1 {name=Nonq1p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2660 1120 0 1 {name=lb55 lab=vdd}
C {lab_pin.sym} 2660 1150 0 1 {name=lb56 lab=vdd}
C {nfet.sym} 2640 1270 0 0 {name=Nonq1n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2660 1300 0 1 {name=lb57 lab=vss}
C {lab_pin.sym} 2660 1270 0 1 {name=lb58 lab=vss}
N 2620 1150 2620 1210 {lab=oni1}
N 2620 1210 2620 1270 {lab=oni1}
N 2620 1210 2590 1210 {lab=oni1}
C {lab_pin.sym} 2590 1210 0 0 {name=lb59 lab=oni1}
N 2660 1180 2660 1210 {lab=onq1}
N 2660 1210 2660 1240 {lab=onq1}
N 2660 1210 2700 1210 {lab=onq1}
C {lab_pin.sym} 2700 1210 0 1 {name=lb60 lab=onq1}
T {1 fin for every 8 steering fins} 2600 1365 0 0 0.2 0.2 {}
C {pfet.sym} 2900 1150 2 1 {name=Nheldb2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2920 1120 0 1 {name=lb61 lab=vdd}
C {lab_pin.sym} 2920 1150 0 1 {name=lb62 lab=vdd}
C {nfet.sym} 2900 1270 0 0 {name=Nheldb2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2920 1300 0 1 {name=lb63 lab=vss}
C {lab_pin.sym} 2920 1270 0 1 {name=lb64 lab=vss}
N 2880 1150 2880 1210 {lab=held2}
N 2880 1210 2880 1270 {lab=held2}
N 2880 1210 2850 1210 {lab=held2}
C {lab_pin.sym} 2850 1210 0 0 {name=lb65 lab=held2}
N 2920 1180 2920 1210 {lab=heldb2}
N 2920 1210 2920 1240 {lab=heldb2}
N 2920 1210 2960 1210 {lab=heldb2}
C {lab_pin.sym} 2960 1210 0 1 {name=lb66 lab=heldb2}
T {minimum, a light held node} 2860 1325 0 0 0.2 0.2 {}
C {nfet.sym} 3190 1210 0 0 {name=Nfolda2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3170 1210 0 0 {name=lb67 lab=quadb}
C {lab_pin.sym} 3210 1210 0 1 {name=lb68 lab=vss}
C {pfet.sym} 3330 1210 0 1 {name=Nfolda2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3350 1210 0 1 {name=lb69 lab=quad}
C {lab_pin.sym} 3310 1210 0 0 {name=lb70 lab=vdd}
N 3210 1180 3260 1180 {lab=held2}
N 3260 1180 3310 1180 {lab=held2}
N 3260 1180 3260 1140 {lab=held2}
C {lab_pin.sym} 3260 1140 0 0 {name=lb71 lab=held2}
N 3210 1240 3260 1240 {lab=fold2}
N 3260 1240 3310 1240 {lab=fold2}
N 3260 1240 3260 1280 {lab=fold2}
C {lab_pin.sym} 3260 1280 0 0 {name=lb72 lab=fold2}
T {minimum, drives one inverter} 3170 1305 0 0 0.2 0.2 {}
C {nfet.sym} 3490 1210 0 0 {name=Nfoldb2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3470 1210 0 0 {name=lb73 lab=quad}
C {lab_pin.sym} 3510 1210 0 1 {name=lb74 lab=vss}
C {pfet.sym} 3630 1210 0 1 {name=Nfoldb2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3650 1210 0 1 {name=lb75 lab=quadb}
C {lab_pin.sym} 3610 1210 0 0 {name=lb76 lab=vdd}
N 3510 1180 3560 1180 {lab=heldb2}
N 3560 1180 3610 1180 {lab=heldb2}
N 3560 1180 3560 1140 {lab=heldb2}
C {lab_pin.sym} 3560 1140 0 0 {name=lb77 lab=heldb2}
N 3510 1240 3560 1240 {lab=fold2}
N 3560 1240 3610 1240 {lab=fold2}
N 3560 1240 3560 1280 {lab=fold2}
C {lab_pin.sym} 3560 1280 0 0 {name=lb78 lab=fold2}
T {minimum, the same} 3470 1305 0 0 0.2 0.2 {}
C {pfet.sym} 3800 1150 2 1 {name=Noni2p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3820 1120 0 1 {name=lb79 lab=vdd}
C {lab_pin.sym} 3820 1150 0 1 {name=lb80 lab=vdd}
C {nfet.sym} 3800 1270 0 0 {name=Noni2n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3820 1300 0 1 {name=lb81 lab=vss}
C {lab_pin.sym} 3820 1270 0 1 {name=lb82 lab=vss}
N 3780 1150 3780 1210 {lab=fold2}
N 3780 1210 3780 1270 {lab=fold2}
N 3780 1210 3750 1210 {lab=fold2}
C {lab_pin.sym} 3750 1210 0 0 {name=lb83 lab=fold2}
N 3820 1180 3820 1210 {lab=oni2}
N 3820 1210 3820 1240 {lab=oni2}
N 3820 1210 3860 1210 {lab=oni2}
C {lab_pin.sym} 3860 1210 0 1 {name=lb84 lab=oni2}
T {2 fins into a 32-fin steering gate} 3760 1325 0 0 0.2 0.2 {}
T {and the next inverter} 3760 1343 0 0 0.2 0.2 {}
C {pfet.sym} 4040 1150 2 1 {name=Nonq2p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 4060 1120 0 1 {name=lb85 lab=vdd}
C {lab_pin.sym} 4060 1150 0 1 {name=lb86 lab=vdd}
C {nfet.sym} 4040 1270 0 0 {name=Nonq2n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 4060 1300 0 1 {name=lb87 lab=vss}
C {lab_pin.sym} 4060 1270 0 1 {name=lb88 lab=vss}
N 4020 1150 4020 1210 {lab=oni2}
N 4020 1210 4020 1270 {lab=oni2}
N 4020 1210 3990 1210 {lab=oni2}
C {lab_pin.sym} 3990 1210 0 0 {name=lb89 lab=oni2}
N 4060 1180 4060 1210 {lab=onq2}
N 4060 1210 4060 1240 {lab=onq2}
N 4060 1210 4100 1210 {lab=onq2}
C {lab_pin.sym} 4100 1210 0 1 {name=lb90 lab=onq2}
T {1 fin for every 8 steering fins} 4000 1365 0 0 0.2 0.2 {}
C {pfet.sym} 4300 1150 2 1 {name=Nheldb3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4320 1120 0 1 {name=lb91 lab=vdd}
C {lab_pin.sym} 4320 1150 0 1 {name=lb92 lab=vdd}
C {nfet.sym} 4300 1270 0 0 {name=Nheldb3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4320 1300 0 1 {name=lb93 lab=vss}
C {lab_pin.sym} 4320 1270 0 1 {name=lb94 lab=vss}
N 4280 1150 4280 1210 {lab=held3}
N 4280 1210 4280 1270 {lab=held3}
N 4280 1210 4250 1210 {lab=held3}
C {lab_pin.sym} 4250 1210 0 0 {name=lb95 lab=held3}
N 4320 1180 4320 1210 {lab=heldb3}
N 4320 1210 4320 1240 {lab=heldb3}
N 4320 1210 4360 1210 {lab=heldb3}
C {lab_pin.sym} 4360 1210 0 1 {name=lb96 lab=heldb3}
T {minimum, a light held node} 4260 1325 0 0 0.2 0.2 {}
C {nfet.sym} 4590 1210 0 0 {name=Nfolda3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4570 1210 0 0 {name=lb97 lab=quadb}
C {lab_pin.sym} 4610 1210 0 1 {name=lb98 lab=vss}
C {pfet.sym} 4730 1210 0 1 {name=Nfolda3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4750 1210 0 1 {name=lb99 lab=quad}
C {lab_pin.sym} 4710 1210 0 0 {name=lb100 lab=vdd}
N 4610 1180 4660 1180 {lab=held3}
N 4660 1180 4710 1180 {lab=held3}
N 4660 1180 4660 1140 {lab=held3}
C {lab_pin.sym} 4660 1140 0 0 {name=lb101 lab=held3}
N 4610 1240 4660 1240 {lab=fold3}
N 4660 1240 4710 1240 {lab=fold3}
N 4660 1240 4660 1280 {lab=fold3}
C {lab_pin.sym} 4660 1280 0 0 {name=lb102 lab=fold3}
T {minimum, drives one inverter} 4570 1305 0 0 0.2 0.2 {}
C {nfet.sym} 4890 1210 0 0 {name=Nfoldb3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4870 1210 0 0 {name=lb103 lab=quad}
C {lab_pin.sym} 4910 1210 0 1 {name=lb104 lab=vss}
C {pfet.sym} 5030 1210 0 1 {name=Nfoldb3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5050 1210 0 1 {name=lb105 lab=quadb}
C {lab_pin.sym} 5010 1210 0 0 {name=lb106 lab=vdd}
N 4910 1180 4960 1180 {lab=heldb3}
N 4960 1180 5010 1180 {lab=heldb3}
N 4960 1180 4960 1140 {lab=heldb3}
C {lab_pin.sym} 4960 1140 0 0 {name=lb107 lab=heldb3}
N 4910 1240 4960 1240 {lab=fold3}
N 4960 1240 5010 1240 {lab=fold3}
N 4960 1240 4960 1280 {lab=fold3}
C {lab_pin.sym} 4960 1280 0 0 {name=lb108 lab=fold3}
T {minimum, the same} 4870 1305 0 0 0.2 0.2 {}
C {pfet.sym} 5200 1150 2 1 {name=Noni3p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 5220 1120 0 1 {name=lb109 lab=vdd}
C {lab_pin.sym} 5220 1150 0 1 {name=lb110 lab=vdd}
C {nfet.sym} 5200 1270 0 0 {name=Noni3n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 5220 1300 0 1 {name=lb111 lab=vss}
C {lab_pin.sym} 5220 1270 0 1 {name=lb112 lab=vss}
N 5180 1150 5180 1210 {lab=fold3}
N 5180 1210 5180 1270 {lab=fold3}
N 5180 1210 5150 1210 {lab=fold3}
C {lab_pin.sym} 5150 1210 0 0 {name=lb113 lab=fold3}
N 5220 1180 5220 1210 {lab=oni3}
N 5220 1210 5220 1240 {lab=oni3}
N 5220 1210 5260 1210 {lab=oni3}
C {lab_pin.sym} 5260 1210 0 1 {name=lb114 lab=oni3}
T {4 fins into a 64-fin steering gate} 5160 1325 0 0 0.2 0.2 {}
T {and the next inverter} 5160 1343 0 0 0.2 0.2 {}
C {pfet.sym} 5440 1150 2 1 {name=Nonq3p model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5460 1120 0 1 {name=lb115 lab=vdd}
C {lab_pin.sym} 5460 1150 0 1 {name=lb116 lab=vdd}
C {nfet.sym} 5440 1270 0 0 {name=Nonq3n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5460 1300 0 1 {name=lb117 lab=vss}
C {lab_pin.sym} 5460 1270 0 1 {name=lb118 lab=vss}
N 5420 1150 5420 1210 {lab=oni3}
N 5420 1210 5420 1270 {lab=oni3}
N 5420 1210 5390 1210 {lab=oni3}
C {lab_pin.sym} 5390 1210 0 0 {name=lb119 lab=oni3}
N 5460 1180 5460 1210 {lab=onq3}
N 5460 1210 5460 1240 {lab=onq3}
N 5460 1210 5500 1210 {lab=onq3}
C {lab_pin.sym} 5500 1210 0 1 {name=lb120 lab=onq3}
T {1 fin for every 8 steering fins} 5400 1365 0 0 0.2 0.2 {}
T {Window just after the output rises, closed three minimum stages later} 40 1440 0 0 0.25 0.25 {}
C {res.sym} 1300 1480 0 0 {name=Ropen value="\{5k*rscale\}" m=1}
C {lab_pin.sym} 1300 1450 0 1 {name=lw48 lab=tap_out}
C {lab_pin.sym} 1300 1510 0 1 {name=lw49 lab=tap_late}
T {opens 4 ps later at ss, 2 ps at ff} 1320 1460 0 0 0.2 0.2 {}
C {capa.sym} 100 1610 0 0 {name=Ctap value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 100 1580 0 0 {name=lw1 lab=outp}
C {lab_pin.sym} 100 1640 0 0 {name=lw2 lab=tap_sense}
T {couples the CML swing, as in ckbuf} 20 1680 0 0 0.2 0.2 {}
C {res.sym} 250 1610 0 0 {name=Rtap value="\{50k*rscale\}" m=1}
C {lab_pin.sym} 250 1580 0 1 {name=lw3 lab=tap_out}
C {lab_pin.sym} 250 1640 0 1 {name=lw4 lab=tap_sense}
T {biases the tap at its trip point} 160 1780 0 0 0.2 0.2 {}
C {pfet.sym} 440 1550 2 1 {name=Ntapp model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 460 1520 0 1 {name=lw5 lab=vdd}
C {lab_pin.sym} 460 1550 0 1 {name=lw6 lab=vdd}
C {nfet.sym} 440 1670 0 0 {name=Ntapn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1700 0 1 {name=lw7 lab=vss}
C {lab_pin.sym} 460 1670 0 1 {name=lw8 lab=vss}
N 420 1550 420 1610 {lab=tap_sense}
N 420 1610 420 1670 {lab=tap_sense}
N 420 1610 390 1610 {lab=tap_sense}
C {lab_pin.sym} 390 1610 0 0 {name=lw9 lab=tap_sense}
N 460 1580 460 1610 {lab=tap_out}
N 460 1610 460 1640 {lab=tap_out}
N 460 1610 500 1610 {lab=tap_out}
C {lab_pin.sym} 500 1610 0 1 {name=lw10 lab=tap_out}
T {self-biased, the ckbuf input stage} 400 1725 0 0 0.2 0.2 {}
C {pfet.sym} 680 1550 2 1 {name=Ndelay1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 700 1520 0 1 {name=lw11 lab=vdd}
C {lab_pin.sym} 700 1550 0 1 {name=lw12 lab=vdd}
C {nfet.sym} 680 1670 0 0 {name=Ndelay1n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 700 1700 0 1 {name=lw13 lab=vss}
C {lab_pin.sym} 700 1670 0 1 {name=lw14 lab=vss}
N 660 1550 660 1610 {lab=tap_out}
N 660 1610 660 1670 {lab=tap_out}
N 660 1610 630 1610 {lab=tap_out}
C {lab_pin.sym} 630 1610 0 0 {name=lw15 lab=tap_out}
N 700 1580 700 1610 {lab=delay1}
N 700 1610 700 1640 {lab=delay1}
N 700 1610 740 1610 {lab=delay1}
C {lab_pin.sym} 740 1610 0 1 {name=lw16 lab=delay1}
T {2-fin NMOS, so delay1 sits low} 640 1765 0 0 0.2 0.2 {}
T {at the operating point} 640 1783 0 0 0.2 0.2 {}
C {pfet.sym} 920 1550 2 1 {name=Ndelay2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 940 1520 0 1 {name=lw17 lab=vdd}
C {lab_pin.sym} 940 1550 0 1 {name=lw18 lab=vdd}
C {nfet.sym} 920 1670 0 0 {name=Ndelay2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 940 1700 0 1 {name=lw19 lab=vss}
C {lab_pin.sym} 940 1670 0 1 {name=lw20 lab=vss}
N 900 1550 900 1610 {lab=delay1}
N 900 1610 900 1670 {lab=delay1}
N 900 1610 870 1610 {lab=delay1}
C {lab_pin.sym} 870 1610 0 0 {name=lw21 lab=delay1}
N 940 1580 940 1610 {lab=delay2}
N 940 1610 940 1640 {lab=delay2}
N 940 1610 980 1610 {lab=delay2}
C {lab_pin.sym} 980 1610 0 1 {name=lw22 lab=delay2}
T {minimum, sets the width} 880 1725 0 0 0.2 0.2 {}
C {pfet.sym} 1160 1550 2 1 {name=Ndelay3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1180 1520 0 1 {name=lw23 lab=vdd}
C {lab_pin.sym} 1180 1550 0 1 {name=lw24 lab=vdd}
C {nfet.sym} 1160 1670 0 0 {name=Ndelay3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1180 1700 0 1 {name=lw25 lab=vss}
C {lab_pin.sym} 1180 1670 0 1 {name=lw26 lab=vss}
N 1140 1550 1140 1610 {lab=delay2}
N 1140 1610 1140 1670 {lab=delay2}
N 1140 1610 1110 1610 {lab=delay2}
C {lab_pin.sym} 1110 1610 0 0 {name=lw27 lab=delay2}
N 1180 1580 1180 1610 {lab=delay3}
N 1180 1610 1180 1640 {lab=delay3}
N 1180 1610 1220 1610 {lab=delay3}
C {lab_pin.sym} 1220 1610 0 1 {name=lw28 lab=delay3}
T {minimum, sets the width} 1120 1725 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1550 2 1 {name=Ncapturepa model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1460 1520 0 1 {name=lw29 lab=vdd}
C {lab_pin.sym} 1460 1550 0 1 {name=lw30 lab=vdd}
C {lab_pin.sym} 1420 1550 0 0 {name=lw31 lab=tap_late}
T {NOR, 4-fin series pair} 1510 1560 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1640 2 1 {name=Ncapturepb model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1460 1640 0 1 {name=lw32 lab=vdd}
C {lab_pin.sym} 1420 1640 0 0 {name=lw33 lab=delay3}
T {4 fins, the other of the pair} 1510 1650 0 0 0.2 0.2 {}
N 1460 1580 1460 1610 {lab=capture_mid}
C {lab_wire.sym} 1460 1595 0 1 {name=lw34 lab=capture_mid}
C {nfet.sym} 1440 1760 0 0 {name=Ncapturena model=nmos_sram l=20n nfin=2}
C {lab_pin.sym} 1420 1760 0 0 {name=lw35 lab=tap_late}
C {lab_pin.sym} 1460 1760 0 1 {name=lw36 lab=vss}
C {lab_pin.sym} 1460 1790 0 1 {name=lw37 lab=vss}
T {SRAM threshold, so the window} 1380 1815 0 0 0.2 0.2 {}
T {is open at the operating point} 1380 1833 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1760 0 0 {name=Ncapturenb model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 1760 0 0 {name=lw38 lab=delay3}
C {lab_pin.sym} 1620 1760 0 1 {name=lw39 lab=vss}
C {lab_pin.sym} 1620 1790 0 1 {name=lw40 lab=vss}
T {2-fin pulldown shuts the window} 1560 1860 0 0 0.2 0.2 {}
N 1460 1670 1460 1700 {lab=capture}
N 1460 1700 1460 1730 {lab=capture}
N 1460 1700 1620 1700 {lab=capture}
N 1620 1700 1620 1730 {lab=capture}
N 1620 1700 1680 1700 {lab=capture}
C {lab_pin.sym} 1680 1700 0 1 {name=lw41 lab=capture}
C {pfet.sym} 1800 1550 2 1 {name=Ncapturebp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 1520 0 1 {name=lw42 lab=vdd}
C {lab_pin.sym} 1820 1550 0 1 {name=lw43 lab=vdd}
C {nfet.sym} 1800 1670 0 0 {name=Ncapturebn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 1700 0 1 {name=lw44 lab=vss}
C {lab_pin.sym} 1820 1670 0 1 {name=lw45 lab=vss}
N 1780 1550 1780 1610 {lab=capture}
N 1780 1610 1780 1670 {lab=capture}
N 1780 1610 1750 1610 {lab=capture}
C {lab_pin.sym} 1750 1610 0 0 {name=lw46 lab=capture}
N 1820 1580 1820 1610 {lab=captureb}
N 1820 1610 1820 1640 {lab=captureb}
N 1820 1610 1860 1610 {lab=captureb}
C {lab_pin.sym} 1860 1610 0 1 {name=lw47 lab=captureb}
T {2 fins into the PMOS gates} 1760 1725 0 0 0.2 0.2 {}
T {Code held outside the window on pass gates, refreshed every cycle} 40 1900 0 0 0.25 0.25 {}
C {nfet.sym} 100 2000 0 0 {name=Nhold0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 80 2000 0 0 {name=lh1 lab=capture}
C {lab_pin.sym} 120 2000 0 1 {name=lh2 lab=vss}
C {pfet.sym} 240 2000 0 1 {name=Nhold0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 2000 0 1 {name=lh3 lab=captureb}
C {lab_pin.sym} 220 2000 0 0 {name=lh4 lab=vdd}
N 120 1970 170 1970 {lab=pi0}
N 170 1970 220 1970 {lab=pi0}
N 170 1970 170 1930 {lab=pi0}
C {lab_pin.sym} 170 1930 0 0 {name=lh5 lab=pi0}
N 120 2030 170 2030 {lab=held0}
N 170 2030 220 2030 {lab=held0}
N 170 2030 170 2070 {lab=held0}
C {lab_pin.sym} 170 2070 0 0 {name=lh6 lab=held0}
T {minimum, one inverter to charge} 80 2095 0 0 0.2 0.2 {}
C {nfet.sym} 400 2000 0 0 {name=Nhold1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 380 2000 0 0 {name=lh7 lab=capture}
C {lab_pin.sym} 420 2000 0 1 {name=lh8 lab=vss}
C {pfet.sym} 540 2000 0 1 {name=Nhold1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 560 2000 0 1 {name=lh9 lab=captureb}
C {lab_pin.sym} 520 2000 0 0 {name=lh10 lab=vdd}
N 420 1970 470 1970 {lab=pi1}
N 470 1970 520 1970 {lab=pi1}
N 470 1970 470 1930 {lab=pi1}
C {lab_pin.sym} 470 1930 0 0 {name=lh11 lab=pi1}
N 420 2030 470 2030 {lab=held1}
N 470 2030 520 2030 {lab=held1}
N 470 2030 470 2070 {lab=held1}
C {lab_pin.sym} 470 2070 0 0 {name=lh12 lab=held1}
T {minimum, the same} 380 2115 0 0 0.2 0.2 {}
C {nfet.sym} 700 2000 0 0 {name=Nhold2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 680 2000 0 0 {name=lh13 lab=capture}
C {lab_pin.sym} 720 2000 0 1 {name=lh14 lab=vss}
C {pfet.sym} 840 2000 0 1 {name=Nhold2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 2000 0 1 {name=lh15 lab=captureb}
C {lab_pin.sym} 820 2000 0 0 {name=lh16 lab=vdd}
N 720 1970 770 1970 {lab=pi2}
N 770 1970 820 1970 {lab=pi2}
N 770 1970 770 1930 {lab=pi2}
C {lab_pin.sym} 770 1930 0 0 {name=lh17 lab=pi2}
N 720 2030 770 2030 {lab=held2}
N 770 2030 820 2030 {lab=held2}
N 770 2030 770 2070 {lab=held2}
C {lab_pin.sym} 770 2070 0 0 {name=lh18 lab=held2}
T {minimum, the same} 680 2095 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2000 0 0 {name=Nhold3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 980 2000 0 0 {name=lh19 lab=capture}
C {lab_pin.sym} 1020 2000 0 1 {name=lh20 lab=vss}
C {pfet.sym} 1140 2000 0 1 {name=Nhold3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1160 2000 0 1 {name=lh21 lab=captureb}
C {lab_pin.sym} 1120 2000 0 0 {name=lh22 lab=vdd}
N 1020 1970 1070 1970 {lab=pi3}
N 1070 1970 1120 1970 {lab=pi3}
N 1070 1970 1070 1930 {lab=pi3}
C {lab_pin.sym} 1070 1930 0 0 {name=lh23 lab=pi3}
N 1020 2030 1070 2030 {lab=held3}
N 1070 2030 1120 2030 {lab=held3}
N 1070 2030 1070 2070 {lab=held3}
C {lab_pin.sym} 1070 2070 0 0 {name=lh24 lab=held3}
T {minimum, the same} 980 2115 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2000 0 0 {name=Nhold4n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1280 2000 0 0 {name=lh25 lab=capture}
C {lab_pin.sym} 1320 2000 0 1 {name=lh26 lab=vss}
C {pfet.sym} 1440 2000 0 1 {name=Nhold4p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1460 2000 0 1 {name=lh27 lab=captureb}
C {lab_pin.sym} 1420 2000 0 0 {name=lh28 lab=vdd}
N 1320 1970 1370 1970 {lab=pi4}
N 1370 1970 1420 1970 {lab=pi4}
N 1370 1970 1370 1930 {lab=pi4}
C {lab_pin.sym} 1370 1930 0 0 {name=lh29 lab=pi4}
N 1320 2030 1370 2030 {lab=held4}
N 1370 2030 1420 2030 {lab=held4}
N 1370 2030 1370 2070 {lab=held4}
C {lab_pin.sym} 1370 2070 0 0 {name=lh30 lab=held4}
T {minimum, the same} 1280 2095 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2000 0 0 {name=Nhold5n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 2000 0 0 {name=lh31 lab=capture}
C {lab_pin.sym} 1620 2000 0 1 {name=lh32 lab=vss}
C {pfet.sym} 1740 2000 0 1 {name=Nhold5p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1760 2000 0 1 {name=lh33 lab=captureb}
C {lab_pin.sym} 1720 2000 0 0 {name=lh34 lab=vdd}
N 1620 1970 1670 1970 {lab=pi5}
N 1670 1970 1720 1970 {lab=pi5}
N 1670 1970 1670 1930 {lab=pi5}
C {lab_pin.sym} 1670 1930 0 0 {name=lh35 lab=pi5}
N 1620 2030 1670 2030 {lab=held5}
N 1670 2030 1720 2030 {lab=held5}
N 1670 2030 1670 2070 {lab=held5}
C {lab_pin.sym} 1670 2070 0 0 {name=lh36 lab=held5}
T {minimum, the same} 1580 2115 0 0 0.2 0.2 {}

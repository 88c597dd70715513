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
C {nfet.sym} 280 180 0 1 {name=Nbias model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 260 210 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 260 180 0 0 {name=l2 lab=vss}
T {mirror diode, 5 uA a fin for tail headroom} 235 222 0 1 0.2 0.2 {}
N 260 150 260 125 {lab=ibias}
N 260 125 320 125 {lab=ibias}
N 320 125 320 180 {lab=ibias}
N 300 180 320 180 {lab=ibias}
N 320 180 360 180 {lab=ibias}
C {lab_pin.sym} 260 125 0 0 {name=l3 lab=ibias}
C {pfet.sym} 3700 150 2 1 {name=Npi0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3720 120 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 3720 150 0 1 {name=l5 lab=vdd}
T {static code inverter} 3660 260 0 0 0.2 0.2 {}
C {nfet.sym} 3700 210 0 0 {name=Npi0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3720 240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 3720 210 0 1 {name=l7 lab=vss}
T {static code inverter} 3660 278 0 0 0.2 0.2 {}
N 3680 150 3680 180 {lab=pi0}
N 3680 180 3680 210 {lab=pi0}
N 3680 180 3660 180 {lab=pi0}
C {lab_pin.sym} 3660 180 0 0 {name=l8 lab=pi0}
N 3720 180 3880 180 {lab=pi0b}
C {lab_wire.sym} 3875 180 0 0 {name=l9 lab=pi0b}
C {pfet.sym} 4440 150 2 1 {name=Npi1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4460 120 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 4460 150 0 1 {name=l11 lab=vdd}
T {static code inverter} 4400 260 0 0 0.2 0.2 {}
C {nfet.sym} 4440 210 0 0 {name=Npi1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4460 240 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 4460 210 0 1 {name=l13 lab=vss}
T {static code inverter} 4400 278 0 0 0.2 0.2 {}
N 4420 150 4420 180 {lab=pi1}
N 4420 180 4420 210 {lab=pi1}
N 4420 180 4400 180 {lab=pi1}
C {lab_pin.sym} 4400 180 0 0 {name=l14 lab=pi1}
N 4460 180 4620 180 {lab=pi1b}
C {lab_wire.sym} 4615 180 0 0 {name=l15 lab=pi1b}
C {pfet.sym} 5180 150 2 1 {name=Npi2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5200 120 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 5200 150 0 1 {name=l17 lab=vdd}
T {static code inverter} 5140 260 0 0 0.2 0.2 {}
C {nfet.sym} 5180 210 0 0 {name=Npi2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5200 240 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 5200 210 0 1 {name=l19 lab=vss}
T {static code inverter} 5140 278 0 0 0.2 0.2 {}
N 5160 150 5160 180 {lab=pi2}
N 5160 180 5160 210 {lab=pi2}
N 5160 180 5140 180 {lab=pi2}
C {lab_pin.sym} 5140 180 0 0 {name=l20 lab=pi2}
N 5200 180 5360 180 {lab=pi2b}
C {lab_wire.sym} 5355 180 0 0 {name=l21 lab=pi2b}
C {pfet.sym} 5920 150 2 1 {name=Npi3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5940 120 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 5940 150 0 1 {name=l23 lab=vdd}
T {static code inverter} 5880 260 0 0 0.2 0.2 {}
C {nfet.sym} 5920 210 0 0 {name=Npi3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5940 240 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 5940 210 0 1 {name=l25 lab=vss}
T {static code inverter} 5880 278 0 0 0.2 0.2 {}
N 5900 150 5900 180 {lab=pi3}
N 5900 180 5900 210 {lab=pi3}
N 5900 180 5880 180 {lab=pi3}
C {lab_pin.sym} 5880 180 0 0 {name=l26 lab=pi3}
N 5940 180 6100 180 {lab=pi3b}
C {lab_wire.sym} 6095 180 0 0 {name=l27 lab=pi3b}
C {pfet.sym} 80 860 2 1 {name=Npi4p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 100 830 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 100 860 0 1 {name=l29 lab=vdd}
T {static code inverter} 20 975 0 0 0.2 0.2 {}
C {nfet.sym} 80 920 0 0 {name=Npi4n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 100 950 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 100 920 0 1 {name=l31 lab=vss}
T {static code inverter} 20 993 0 0 0.2 0.2 {}
N 60 860 60 890 {lab=pi4}
N 60 890 60 920 {lab=pi4}
N 60 890 20 890 {lab=pi4}
C {lab_pin.sym} 20 890 0 0 {name=l32 lab=pi4}
N 100 890 230 890 {lab=pi4b}
N 230 890 230 1000 {lab=pi4b}
C {lab_wire.sym} 230 960 0 1 {name=l33 lab=pi4b}
C {pfet.sym} 80 560 2 1 {name=Npi5p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 100 530 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 100 560 0 1 {name=l35 lab=vdd}
T {static code inverter} 20 675 0 0 0.2 0.2 {}
C {nfet.sym} 80 620 0 0 {name=Npi5n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 100 650 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 100 620 0 1 {name=l37 lab=vss}
T {static code inverter} 20 693 0 0 0.2 0.2 {}
N 60 560 60 590 {lab=pi5}
N 60 590 60 620 {lab=pi5}
N 60 590 20 590 {lab=pi5}
C {lab_pin.sym} 20 590 0 0 {name=l38 lab=pi5}
N 100 590 230 590 {lab=pi5b}
N 230 590 230 510 {lab=pi5b}
C {lab_wire.sym} 230 560 0 1 {name=l39 lab=pi5b}
N 230 510 280 510 {lab=pi5b}
N 280 510 980 510 {lab=pi5b}
N 980 510 1080 510 {lab=pi5b}
N 1080 510 1780 510 {lab=pi5b}
N 1780 510 1880 510 {lab=pi5b}
N 1880 510 2580 510 {lab=pi5b}
N 2580 510 2680 510 {lab=pi5b}
N 2680 510 3380 510 {lab=pi5b}
C {nfet.sym} 300 600 0 0 {name=Nsign1n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 320 600 0 1 {name=l40 lab=vss}
T {sign mux, low R into the pair gates} 620 650 0 1 0.2 0.2 {}
C {pfet.sym} 560 600 0 1 {name=Nsign1p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 580 600 0 1 {name=l41 lab=pi5}
C {lab_pin.sym} 540 600 0 0 {name=l42 lab=vdd}
T {sign mux, low R into the pair gates} 620 668 0 1 0.2 0.2 {}
C {nfet.sym} 700 600 0 0 {name=Nsign2n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 680 600 0 0 {name=l43 lab=pi5}
C {lab_pin.sym} 720 600 0 1 {name=l44 lab=vss}
T {sign mux, low R into the pair gates} 640 650 0 0 0.2 0.2 {}
C {pfet.sym} 960 600 0 1 {name=Nsign2p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 940 600 0 0 {name=l45 lab=vdd}
T {sign mux, low R into the pair gates} 640 668 0 0 0.2 0.2 {}
N 280 600 280 510 {lab=pi5b}
N 980 600 980 510 {lab=pi5b}
N 320 570 430 570 {lab=ip}
N 430 570 540 570 {lab=ip}
N 430 570 430 545 {lab=ip}
C {lab_pin.sym} 430 545 0 0 {name=l46 lab=ip}
N 720 570 830 570 {lab=in}
N 830 570 940 570 {lab=in}
N 830 570 830 545 {lab=in}
C {lab_pin.sym} 830 545 0 0 {name=l47 lab=in}
N 320 630 540 630 {lab=isp}
N 540 630 630 630 {lab=isp}
N 630 630 720 630 {lab=isp}
N 720 630 940 630 {lab=isp}
N 630 630 630 720 {lab=isp}
C {lab_wire.sym} 610 630 0 0 {name=l48 lab=isp}
C {nfet.sym} 1100 600 0 0 {name=Nsign3n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1120 600 0 1 {name=l49 lab=vss}
T {sign mux, low R into the pair gates} 1420 650 0 1 0.2 0.2 {}
C {pfet.sym} 1360 600 0 1 {name=Nsign3p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1380 600 0 1 {name=l50 lab=pi5}
C {lab_pin.sym} 1340 600 0 0 {name=l51 lab=vdd}
T {sign mux, low R into the pair gates} 1420 668 0 1 0.2 0.2 {}
C {nfet.sym} 1500 600 0 0 {name=Nsign4n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1480 600 0 0 {name=l52 lab=pi5}
C {lab_pin.sym} 1520 600 0 1 {name=l53 lab=vss}
T {sign mux, low R into the pair gates} 1440 650 0 0 0.2 0.2 {}
C {pfet.sym} 1760 600 0 1 {name=Nsign4p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1740 600 0 0 {name=l54 lab=vdd}
T {sign mux, low R into the pair gates} 1440 668 0 0 0.2 0.2 {}
N 1080 600 1080 510 {lab=pi5b}
N 1780 600 1780 510 {lab=pi5b}
N 1120 570 1230 570 {lab=in}
N 1230 570 1340 570 {lab=in}
N 1230 570 1230 545 {lab=in}
C {lab_pin.sym} 1230 545 0 0 {name=l55 lab=in}
N 1520 570 1630 570 {lab=ip}
N 1630 570 1740 570 {lab=ip}
N 1630 570 1630 545 {lab=ip}
C {lab_pin.sym} 1630 545 0 0 {name=l56 lab=ip}
N 1120 630 1340 630 {lab=isn}
N 1340 630 1430 630 {lab=isn}
N 1430 630 1520 630 {lab=isn}
N 1520 630 1740 630 {lab=isn}
N 1430 630 1430 780 {lab=isn}
C {lab_wire.sym} 1410 630 0 0 {name=l57 lab=isn}
C {nfet.sym} 1900 600 0 0 {name=Nsign5n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1920 600 0 1 {name=l58 lab=vss}
T {sign mux, low R into the pair gates} 2220 650 0 1 0.2 0.2 {}
C {pfet.sym} 2160 600 0 1 {name=Nsign5p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2180 600 0 1 {name=l59 lab=pi5}
C {lab_pin.sym} 2140 600 0 0 {name=l60 lab=vdd}
T {sign mux, low R into the pair gates} 2220 668 0 1 0.2 0.2 {}
C {nfet.sym} 2300 600 0 0 {name=Nsign6n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2280 600 0 0 {name=l61 lab=pi5}
C {lab_pin.sym} 2320 600 0 1 {name=l62 lab=vss}
T {sign mux, low R into the pair gates} 2240 650 0 0 0.2 0.2 {}
C {pfet.sym} 2560 600 0 1 {name=Nsign6p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2540 600 0 0 {name=l63 lab=vdd}
T {sign mux, low R into the pair gates} 2240 668 0 0 0.2 0.2 {}
N 1880 600 1880 510 {lab=pi5b}
N 2580 600 2580 510 {lab=pi5b}
N 1920 570 2030 570 {lab=qp}
N 2030 570 2140 570 {lab=qp}
N 2030 570 2030 545 {lab=qp}
C {lab_pin.sym} 2030 545 0 0 {name=l64 lab=qp}
N 2320 570 2430 570 {lab=qn}
N 2430 570 2540 570 {lab=qn}
N 2430 570 2430 545 {lab=qn}
C {lab_pin.sym} 2430 545 0 0 {name=l65 lab=qn}
N 1920 630 2140 630 {lab=qsp}
N 2140 630 2230 630 {lab=qsp}
N 2230 630 2320 630 {lab=qsp}
N 2320 630 2540 630 {lab=qsp}
N 2230 630 2230 750 {lab=qsp}
C {lab_wire.sym} 2210 630 0 0 {name=l66 lab=qsp}
C {nfet.sym} 2700 600 0 0 {name=Nsign7n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2720 600 0 1 {name=l67 lab=vss}
T {sign mux, low R into the pair gates} 3020 650 0 1 0.2 0.2 {}
C {pfet.sym} 2960 600 0 1 {name=Nsign7p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2980 600 0 1 {name=l68 lab=pi5}
C {lab_pin.sym} 2940 600 0 0 {name=l69 lab=vdd}
T {sign mux, low R into the pair gates} 3020 668 0 1 0.2 0.2 {}
C {nfet.sym} 3100 600 0 0 {name=Nsign8n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 3080 600 0 0 {name=l70 lab=pi5}
C {lab_pin.sym} 3120 600 0 1 {name=l71 lab=vss}
T {sign mux, low R into the pair gates} 3040 650 0 0 0.2 0.2 {}
C {pfet.sym} 3360 600 0 1 {name=Nsign8p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 3340 600 0 0 {name=l72 lab=vdd}
T {sign mux, low R into the pair gates} 3040 668 0 0 0.2 0.2 {}
N 2680 600 2680 510 {lab=pi5b}
N 3380 600 3380 510 {lab=pi5b}
N 2720 570 2830 570 {lab=qn}
N 2830 570 2940 570 {lab=qn}
N 2830 570 2830 545 {lab=qn}
C {lab_pin.sym} 2830 545 0 0 {name=l73 lab=qn}
N 3120 570 3230 570 {lab=qp}
N 3230 570 3340 570 {lab=qp}
N 3230 570 3230 545 {lab=qp}
C {lab_pin.sym} 3230 545 0 0 {name=l74 lab=qp}
N 2720 630 2940 630 {lab=qsn}
N 2940 630 3030 630 {lab=qsn}
N 3030 630 3120 630 {lab=qsn}
N 3120 630 3340 630 {lab=qsn}
N 3030 630 3030 810 {lab=qsn}
C {lab_wire.sym} 3010 630 0 0 {name=l75 lab=qsn}
N 430 720 630 720 {lab=isp}
N 630 720 3230 720 {lab=isp}
N 830 750 2030 750 {lab=qsp}
N 2030 750 2230 750 {lab=qsp}
N 1230 780 1430 780 {lab=isn}
N 1430 780 2430 780 {lab=isn}
N 1630 810 2830 810 {lab=qsn}
N 2830 810 3030 810 {lab=qsn}
C {nfet.sym} 300 900 0 0 {name=Nquad1n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 320 900 0 1 {name=l76 lab=vss}
T {quadrant mux, low R into the pair gates} 620 950 0 1 0.2 0.2 {}
C {pfet.sym} 560 900 0 1 {name=Nquad1p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 580 900 0 1 {name=l77 lab=pi4}
C {lab_pin.sym} 540 900 0 0 {name=l78 lab=vdd}
T {quadrant mux, low R into the pair gates} 620 968 0 1 0.2 0.2 {}
C {nfet.sym} 700 900 0 0 {name=Nquad2n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 680 900 0 0 {name=l79 lab=pi4}
C {lab_pin.sym} 720 900 0 1 {name=l80 lab=vss}
T {quadrant mux, low R into the pair gates} 640 950 0 0 0.2 0.2 {}
C {pfet.sym} 960 900 0 1 {name=Nquad2p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 940 900 0 0 {name=l81 lab=vdd}
T {quadrant mux, low R into the pair gates} 640 968 0 0 0.2 0.2 {}
N 280 900 280 1000 {lab=pi4b}
N 980 900 980 1000 {lab=pi4b}
N 320 870 430 870 {lab=isp}
N 430 870 540 870 {lab=isp}
N 430 870 430 720 {lab=isp}
N 720 870 830 870 {lab=qsp}
N 830 870 940 870 {lab=qsp}
N 830 870 830 750 {lab=qsp}
N 320 930 540 930 {lab=ap}
N 540 930 630 930 {lab=ap}
N 630 930 720 930 {lab=ap}
N 720 930 940 930 {lab=ap}
N 630 930 630 1040 {lab=ap}
C {lab_wire.sym} 610 930 0 0 {name=l82 lab=ap}
C {nfet.sym} 1100 900 0 0 {name=Nquad3n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1120 900 0 1 {name=l83 lab=vss}
T {quadrant mux, low R into the pair gates} 1420 950 0 1 0.2 0.2 {}
C {pfet.sym} 1360 900 0 1 {name=Nquad3p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1380 900 0 1 {name=l84 lab=pi4}
C {lab_pin.sym} 1340 900 0 0 {name=l85 lab=vdd}
T {quadrant mux, low R into the pair gates} 1420 968 0 1 0.2 0.2 {}
C {nfet.sym} 1500 900 0 0 {name=Nquad4n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1480 900 0 0 {name=l86 lab=pi4}
C {lab_pin.sym} 1520 900 0 1 {name=l87 lab=vss}
T {quadrant mux, low R into the pair gates} 1440 950 0 0 0.2 0.2 {}
C {pfet.sym} 1760 900 0 1 {name=Nquad4p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1740 900 0 0 {name=l88 lab=vdd}
T {quadrant mux, low R into the pair gates} 1440 968 0 0 0.2 0.2 {}
N 1080 900 1080 1000 {lab=pi4b}
N 1780 900 1780 1000 {lab=pi4b}
N 1120 870 1230 870 {lab=isn}
N 1230 870 1340 870 {lab=isn}
N 1230 870 1230 780 {lab=isn}
N 1520 870 1630 870 {lab=qsn}
N 1630 870 1740 870 {lab=qsn}
N 1630 870 1630 810 {lab=qsn}
N 1120 930 1340 930 {lab=an}
N 1340 930 1430 930 {lab=an}
N 1430 930 1520 930 {lab=an}
N 1520 930 1740 930 {lab=an}
N 1430 930 1430 1070 {lab=an}
C {lab_wire.sym} 1410 930 0 0 {name=l89 lab=an}
C {nfet.sym} 1900 900 0 0 {name=Nquad5n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1920 900 0 1 {name=l90 lab=vss}
T {quadrant mux, low R into the pair gates} 2220 950 0 1 0.2 0.2 {}
C {pfet.sym} 2160 900 0 1 {name=Nquad5p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2180 900 0 1 {name=l91 lab=pi4}
C {lab_pin.sym} 2140 900 0 0 {name=l92 lab=vdd}
T {quadrant mux, low R into the pair gates} 2220 968 0 1 0.2 0.2 {}
C {nfet.sym} 2300 900 0 0 {name=Nquad6n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2280 900 0 0 {name=l93 lab=pi4}
C {lab_pin.sym} 2320 900 0 1 {name=l94 lab=vss}
T {quadrant mux, low R into the pair gates} 2240 950 0 0 0.2 0.2 {}
C {pfet.sym} 2560 900 0 1 {name=Nquad6p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2540 900 0 0 {name=l95 lab=vdd}
T {quadrant mux, low R into the pair gates} 2240 968 0 0 0.2 0.2 {}
N 1880 900 1880 1000 {lab=pi4b}
N 2580 900 2580 1000 {lab=pi4b}
N 1920 870 2030 870 {lab=qsp}
N 2030 870 2140 870 {lab=qsp}
N 2030 870 2030 750 {lab=qsp}
N 2320 870 2430 870 {lab=isn}
N 2430 870 2540 870 {lab=isn}
N 2430 870 2430 780 {lab=isn}
N 1920 930 2140 930 {lab=bp}
N 2140 930 2230 930 {lab=bp}
N 2230 930 2320 930 {lab=bp}
N 2320 930 2540 930 {lab=bp}
N 2230 930 2230 1070 {lab=bp}
C {lab_wire.sym} 2210 930 0 0 {name=l96 lab=bp}
C {nfet.sym} 2700 900 0 0 {name=Nquad7n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2720 900 0 1 {name=l97 lab=vss}
T {quadrant mux, low R into the pair gates} 3020 950 0 1 0.2 0.2 {}
C {pfet.sym} 2960 900 0 1 {name=Nquad7p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2980 900 0 1 {name=l98 lab=pi4}
C {lab_pin.sym} 2940 900 0 0 {name=l99 lab=vdd}
T {quadrant mux, low R into the pair gates} 3020 968 0 1 0.2 0.2 {}
C {nfet.sym} 3100 900 0 0 {name=Nquad8n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 3080 900 0 0 {name=l100 lab=pi4}
C {lab_pin.sym} 3120 900 0 1 {name=l101 lab=vss}
T {quadrant mux, low R into the pair gates} 3040 950 0 0 0.2 0.2 {}
C {pfet.sym} 3360 900 0 1 {name=Nquad8p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 3340 900 0 0 {name=l102 lab=vdd}
T {quadrant mux, low R into the pair gates} 3040 968 0 0 0.2 0.2 {}
N 2680 900 2680 1000 {lab=pi4b}
N 3380 900 3380 1000 {lab=pi4b}
N 2720 870 2830 870 {lab=qsn}
N 2830 870 2940 870 {lab=qsn}
N 2830 870 2830 810 {lab=qsn}
N 3120 870 3230 870 {lab=isp}
N 3230 870 3340 870 {lab=isp}
N 3230 870 3230 720 {lab=isp}
N 2720 930 2940 930 {lab=bn}
N 2940 930 3030 930 {lab=bn}
N 3030 930 3120 930 {lab=bn}
N 3120 930 3340 930 {lab=bn}
N 3030 930 3030 1040 {lab=bn}
C {lab_wire.sym} 3010 930 0 0 {name=l103 lab=bn}
N 230 1000 280 1000 {lab=pi4b}
N 280 1000 980 1000 {lab=pi4b}
N 980 1000 1080 1000 {lab=pi4b}
N 1080 1000 1780 1000 {lab=pi4b}
N 1780 1000 1880 1000 {lab=pi4b}
N 1880 1000 2580 1000 {lab=pi4b}
N 2580 1000 2680 1000 {lab=pi4b}
N 2680 1000 3380 1000 {lab=pi4b}
N 630 1040 -200 1040 {lab=ap}
N -200 1040 -200 70 {lab=ap}
N 1430 1070 -160 1070 {lab=an}
N -160 1070 -160 90 {lab=an}
N 2230 1070 6940 1070 {lab=bp}
N 6940 1070 6940 70 {lab=bp}
N 3030 1040 6900 1040 {lab=bn}
N 6900 1040 6900 90 {lab=bn}
C {res.sym} 6700 -270 0 1 {name=Routp value="\{300*rscale\}" m=1}
T {0.36 V drop, 0.51 V common mode} 6720 -280 0 0 0.2 0.2 {}
C {res.sym} 0 -270 0 0 {name=Routn value="\{300*rscale\}" m=1}
T {0.36 V drop, 0.51 V common mode} -20 -280 0 1 0.2 0.2 {}
N -100 -300 0 -300 {lab=vdd}
N 0 -300 6700 -300 {lab=vdd}
C {lab_pin.sym} -100 -300 0 0 {name=l104 lab=vdd}
N 0 -240 0 -100 {lab=outn}
N 0 -100 -100 -100 {lab=outn}
C {lab_pin.sym} -100 -100 0 0 {name=l105 lab=outn}
N 0 -100 340 -100 {lab=outn}
N 340 -100 1080 -100 {lab=outn}
N 1080 -100 1820 -100 {lab=outn}
N 1820 -100 2560 -100 {lab=outn}
N 2560 -100 3300 -100 {lab=outn}
N 3300 -100 4040 -100 {lab=outn}
N 4040 -100 4780 -100 {lab=outn}
N 4780 -100 5520 -100 {lab=outn}
N 5520 -100 6260 -100 {lab=outn}
N 6700 -240 6700 -160 {lab=outp}
N 6700 -160 6800 -160 {lab=outp}
C {lab_pin.sym} 6800 -160 0 1 {name=l106 lab=outp}
N 460 -160 1200 -160 {lab=outp}
N 1200 -160 1940 -160 {lab=outp}
N 1940 -160 2680 -160 {lab=outp}
N 2680 -160 3420 -160 {lab=outp}
N 3420 -160 4160 -160 {lab=outp}
N 4160 -160 4900 -160 {lab=outp}
N 4900 -160 5640 -160 {lab=outp}
N 5640 -160 6380 -160 {lab=outp}
N 6380 -160 6700 -160 {lab=outp}
N -200 70 380 70 {lab=ap}
N 380 70 1120 70 {lab=ap}
N 1120 70 1860 70 {lab=ap}
N 1860 70 2600 70 {lab=ap}
N 2600 70 3340 70 {lab=ap}
N -160 90 420 90 {lab=an}
N 420 90 1160 90 {lab=an}
N 1160 90 1900 90 {lab=an}
N 1900 90 2640 90 {lab=an}
N 2640 90 3380 90 {lab=an}
N 6940 70 6300 70 {lab=bp}
N 6300 70 5560 70 {lab=bp}
N 5560 70 4820 70 {lab=bp}
N 4820 70 4080 70 {lab=bp}
N 6900 90 6340 90 {lab=bn}
N 6340 90 5600 90 {lab=bn}
N 5600 90 4860 90 {lab=bn}
N 4860 90 4120 90 {lab=bn}
C {nfet.sym} 360 0 0 1 {name=Napair model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 340 0 0 0 {name=l107 lab=vss}
T {8 fins a unit in every slice for even weights} 325 -75 0 1 0.2 0.2 {}
C {nfet.sym} 440 0 0 0 {name=Nanpair model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 460 0 0 1 {name=l108 lab=vss}
T {8 fins a unit in every slice for even weights} 475 -75 0 0 0.2 0.2 {}
N 340 -30 340 -100 {lab=outn}
N 460 -30 460 -160 {lab=outp}
N 380 0 380 70 {lab=ap}
N 420 0 420 90 {lab=an}
N 340 30 400 30 {lab=tailc}
N 400 30 460 30 {lab=tailc}
N 400 30 400 150 {lab=tailc}
C {lab_wire.sym} 400 130 0 1 {name=l109 lab=tailc}
C {nfet.sym} 380 180 0 0 {name=Nunit model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 400 210 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 400 180 0 1 {name=l111 lab=vss}
T {constant A unit, 80 uA} 520 170 0 0 0.2 0.2 {}
C {nfet.sym} 1100 0 0 1 {name=Nappair0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1080 0 0 0 {name=l112 lab=vss}
T {8 fins a unit in every slice for even weights} 1065 -75 0 1 0.2 0.2 {}
C {nfet.sym} 1180 0 0 0 {name=Nanpair0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1200 0 0 1 {name=l113 lab=vss}
T {8 fins a unit in every slice for even weights} 1215 -75 0 0 0.2 0.2 {}
N 1080 -30 1080 -100 {lab=outn}
N 1200 -30 1200 -160 {lab=outp}
N 1120 0 1120 70 {lab=ap}
N 1160 0 1160 90 {lab=an}
N 1080 30 1140 30 {lab=taila0}
N 1140 30 1200 30 {lab=taila0}
N 1140 30 1140 150 {lab=taila0}
C {lab_wire.sym} 1140 130 0 1 {name=l114 lab=taila0}
C {nfet.sym} 1120 180 0 0 {name=Nunita0 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1140 210 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1140 180 0 1 {name=l116 lab=vss}
T {A weight 1, 80 uA} 1260 170 0 0 0.2 0.2 {}
C {pfet.sym} 940 150 0 0 {name=Nswitcha0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 960 120 0 0 {name=l117 lab=ibias}
C {lab_pin.sym} 960 150 0 1 {name=l118 lab=vdd}
T {passes the bias while pi0 is low} 940 260 0 0 0.2 0.2 {}
C {nfet.sym} 940 210 0 0 {name=Nswitcha0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 960 240 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 960 210 0 1 {name=l120 lab=vss}
T {grounds the unit gate} 940 278 0 0 0.2 0.2 {}
N 960 180 1100 180 {lab=gatea0}
C {lab_wire.sym} 1080 180 0 0 {name=l121 lab=gatea0}
N 920 150 920 180 {lab=pi0}
N 920 180 920 210 {lab=pi0}
N 920 180 880 180 {lab=pi0}
C {lab_pin.sym} 880 180 0 0 {name=l122 lab=pi0}
C {nfet.sym} 4060 0 0 1 {name=Nbppair0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 4040 0 0 0 {name=l123 lab=vss}
T {8 fins a unit in every slice for even weights} 4025 -75 0 1 0.2 0.2 {}
C {nfet.sym} 4140 0 0 0 {name=Nbnpair0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 4160 0 0 1 {name=l124 lab=vss}
T {8 fins a unit in every slice for even weights} 4175 -75 0 0 0.2 0.2 {}
N 4040 -30 4040 -100 {lab=outn}
N 4160 -30 4160 -160 {lab=outp}
N 4080 0 4080 70 {lab=bp}
N 4120 0 4120 90 {lab=bn}
N 4040 30 4100 30 {lab=tailb0}
N 4100 30 4160 30 {lab=tailb0}
N 4100 30 4100 150 {lab=tailb0}
C {lab_wire.sym} 4100 130 0 1 {name=l125 lab=tailb0}
C {nfet.sym} 4080 180 0 0 {name=Nunitb0 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4100 210 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 4100 180 0 1 {name=l127 lab=vss}
T {B weight 1, 80 uA} 4220 170 0 0 0.2 0.2 {}
C {pfet.sym} 3900 150 0 0 {name=Nswitchb0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3920 120 0 0 {name=l128 lab=ibias}
C {lab_pin.sym} 3920 150 0 1 {name=l129 lab=vdd}
T {passes the bias while pi0 is high} 3900 260 0 0 0.2 0.2 {}
C {nfet.sym} 3900 210 0 0 {name=Nswitchb0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3920 240 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3920 210 0 1 {name=l131 lab=vss}
T {grounds the unit gate} 3900 278 0 0 0.2 0.2 {}
N 3920 180 4060 180 {lab=gateb0}
C {lab_wire.sym} 4040 180 0 0 {name=l132 lab=gateb0}
N 3880 150 3880 180 {lab=pi0b}
N 3880 180 3880 210 {lab=pi0b}
C {nfet.sym} 1840 0 0 1 {name=Nappair1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1820 0 0 0 {name=l133 lab=vss}
T {8 fins a unit in every slice for even weights} 1805 -75 0 1 0.2 0.2 {}
C {nfet.sym} 1920 0 0 0 {name=Nanpair1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1940 0 0 1 {name=l134 lab=vss}
T {8 fins a unit in every slice for even weights} 1955 -75 0 0 0.2 0.2 {}
N 1820 -30 1820 -100 {lab=outn}
N 1940 -30 1940 -160 {lab=outp}
N 1860 0 1860 70 {lab=ap}
N 1900 0 1900 90 {lab=an}
N 1820 30 1880 30 {lab=taila1}
N 1880 30 1940 30 {lab=taila1}
N 1880 30 1880 150 {lab=taila1}
C {lab_wire.sym} 1880 130 0 1 {name=l135 lab=taila1}
C {nfet.sym} 1860 180 0 0 {name=Nunita1 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1880 210 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1880 180 0 1 {name=l137 lab=vss}
T {A weight 2, 160 uA} 2000 170 0 0 0.2 0.2 {}
C {pfet.sym} 1680 150 0 0 {name=Nswitcha1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1700 120 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 1700 150 0 1 {name=l139 lab=vdd}
T {passes the bias while pi1 is low} 1680 260 0 0 0.2 0.2 {}
C {nfet.sym} 1680 210 0 0 {name=Nswitcha1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1700 240 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1700 210 0 1 {name=l141 lab=vss}
T {grounds the unit gate} 1680 278 0 0 0.2 0.2 {}
N 1700 180 1840 180 {lab=gatea1}
C {lab_wire.sym} 1820 180 0 0 {name=l142 lab=gatea1}
N 1660 150 1660 180 {lab=pi1}
N 1660 180 1660 210 {lab=pi1}
N 1660 180 1620 180 {lab=pi1}
C {lab_pin.sym} 1620 180 0 0 {name=l143 lab=pi1}
C {nfet.sym} 4800 0 0 1 {name=Nbppair1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4780 0 0 0 {name=l144 lab=vss}
T {8 fins a unit in every slice for even weights} 4765 -75 0 1 0.2 0.2 {}
C {nfet.sym} 4880 0 0 0 {name=Nbnpair1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 4900 0 0 1 {name=l145 lab=vss}
T {8 fins a unit in every slice for even weights} 4915 -75 0 0 0.2 0.2 {}
N 4780 -30 4780 -100 {lab=outn}
N 4900 -30 4900 -160 {lab=outp}
N 4820 0 4820 70 {lab=bp}
N 4860 0 4860 90 {lab=bn}
N 4780 30 4840 30 {lab=tailb1}
N 4840 30 4900 30 {lab=tailb1}
N 4840 30 4840 150 {lab=tailb1}
C {lab_wire.sym} 4840 130 0 1 {name=l146 lab=tailb1}
C {nfet.sym} 4820 180 0 0 {name=Nunitb1 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 4840 210 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 4840 180 0 1 {name=l148 lab=vss}
T {B weight 2, 160 uA} 4960 170 0 0 0.2 0.2 {}
C {pfet.sym} 4640 150 0 0 {name=Nswitchb1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4660 120 0 0 {name=l149 lab=ibias}
C {lab_pin.sym} 4660 150 0 1 {name=l150 lab=vdd}
T {passes the bias while pi1 is high} 4640 260 0 0 0.2 0.2 {}
C {nfet.sym} 4640 210 0 0 {name=Nswitchb1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4660 240 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 4660 210 0 1 {name=l152 lab=vss}
T {grounds the unit gate} 4640 278 0 0 0.2 0.2 {}
N 4660 180 4800 180 {lab=gateb1}
C {lab_wire.sym} 4780 180 0 0 {name=l153 lab=gateb1}
N 4620 150 4620 180 {lab=pi1b}
N 4620 180 4620 210 {lab=pi1b}
C {nfet.sym} 2580 0 0 1 {name=Nappair2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2560 0 0 0 {name=l154 lab=vss}
T {8 fins a unit in every slice for even weights} 2545 -75 0 1 0.2 0.2 {}
C {nfet.sym} 2660 0 0 0 {name=Nanpair2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2680 0 0 1 {name=l155 lab=vss}
T {8 fins a unit in every slice for even weights} 2695 -75 0 0 0.2 0.2 {}
N 2560 -30 2560 -100 {lab=outn}
N 2680 -30 2680 -160 {lab=outp}
N 2600 0 2600 70 {lab=ap}
N 2640 0 2640 90 {lab=an}
N 2560 30 2620 30 {lab=taila2}
N 2620 30 2680 30 {lab=taila2}
N 2620 30 2620 150 {lab=taila2}
C {lab_wire.sym} 2620 130 0 1 {name=l156 lab=taila2}
C {nfet.sym} 2600 180 0 0 {name=Nunita2 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 2620 210 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2620 180 0 1 {name=l158 lab=vss}
T {A weight 4, 320 uA} 2740 170 0 0 0.2 0.2 {}
C {pfet.sym} 2420 150 0 0 {name=Nswitcha2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2440 120 0 0 {name=l159 lab=ibias}
C {lab_pin.sym} 2440 150 0 1 {name=l160 lab=vdd}
T {passes the bias while pi2 is low} 2420 260 0 0 0.2 0.2 {}
C {nfet.sym} 2420 210 0 0 {name=Nswitcha2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2440 240 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2440 210 0 1 {name=l162 lab=vss}
T {grounds the unit gate} 2420 278 0 0 0.2 0.2 {}
N 2440 180 2580 180 {lab=gatea2}
C {lab_wire.sym} 2560 180 0 0 {name=l163 lab=gatea2}
N 2400 150 2400 180 {lab=pi2}
N 2400 180 2400 210 {lab=pi2}
N 2400 180 2360 180 {lab=pi2}
C {lab_pin.sym} 2360 180 0 0 {name=l164 lab=pi2}
C {nfet.sym} 5540 0 0 1 {name=Nbppair2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 5520 0 0 0 {name=l165 lab=vss}
T {8 fins a unit in every slice for even weights} 5505 -75 0 1 0.2 0.2 {}
C {nfet.sym} 5620 0 0 0 {name=Nbnpair2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 5640 0 0 1 {name=l166 lab=vss}
T {8 fins a unit in every slice for even weights} 5655 -75 0 0 0.2 0.2 {}
N 5520 -30 5520 -100 {lab=outn}
N 5640 -30 5640 -160 {lab=outp}
N 5560 0 5560 70 {lab=bp}
N 5600 0 5600 90 {lab=bn}
N 5520 30 5580 30 {lab=tailb2}
N 5580 30 5640 30 {lab=tailb2}
N 5580 30 5580 150 {lab=tailb2}
C {lab_wire.sym} 5580 130 0 1 {name=l167 lab=tailb2}
C {nfet.sym} 5560 180 0 0 {name=Nunitb2 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 5580 210 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 5580 180 0 1 {name=l169 lab=vss}
T {B weight 4, 320 uA} 5700 170 0 0 0.2 0.2 {}
C {pfet.sym} 5380 150 0 0 {name=Nswitchb2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5400 120 0 0 {name=l170 lab=ibias}
C {lab_pin.sym} 5400 150 0 1 {name=l171 lab=vdd}
T {passes the bias while pi2 is high} 5380 260 0 0 0.2 0.2 {}
C {nfet.sym} 5380 210 0 0 {name=Nswitchb2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 5400 240 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 5400 210 0 1 {name=l173 lab=vss}
T {grounds the unit gate} 5380 278 0 0 0.2 0.2 {}
N 5400 180 5540 180 {lab=gateb2}
C {lab_wire.sym} 5520 180 0 0 {name=l174 lab=gateb2}
N 5360 150 5360 180 {lab=pi2b}
N 5360 180 5360 210 {lab=pi2b}
C {nfet.sym} 3320 0 0 1 {name=Nappair3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 3300 0 0 0 {name=l175 lab=vss}
T {8 fins a unit in every slice for even weights} 3285 -75 0 1 0.2 0.2 {}
C {nfet.sym} 3400 0 0 0 {name=Nanpair3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 3420 0 0 1 {name=l176 lab=vss}
T {8 fins a unit in every slice for even weights} 3435 -75 0 0 0.2 0.2 {}
N 3300 -30 3300 -100 {lab=outn}
N 3420 -30 3420 -160 {lab=outp}
N 3340 0 3340 70 {lab=ap}
N 3380 0 3380 90 {lab=an}
N 3300 30 3360 30 {lab=taila3}
N 3360 30 3420 30 {lab=taila3}
N 3360 30 3360 150 {lab=taila3}
C {lab_wire.sym} 3360 130 0 1 {name=l177 lab=taila3}
C {nfet.sym} 3340 180 0 0 {name=Nunita3 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 3360 210 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 3360 180 0 1 {name=l179 lab=vss}
T {A weight 8, 640 uA} 3480 170 0 0 0.2 0.2 {}
C {pfet.sym} 3160 150 0 0 {name=Nswitcha3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3180 120 0 0 {name=l180 lab=ibias}
C {lab_pin.sym} 3180 150 0 1 {name=l181 lab=vdd}
T {passes the bias while pi3 is low} 3160 260 0 0 0.2 0.2 {}
C {nfet.sym} 3160 210 0 0 {name=Nswitcha3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3180 240 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 3180 210 0 1 {name=l183 lab=vss}
T {grounds the unit gate} 3160 278 0 0 0.2 0.2 {}
N 3180 180 3320 180 {lab=gatea3}
C {lab_wire.sym} 3300 180 0 0 {name=l184 lab=gatea3}
N 3140 150 3140 180 {lab=pi3}
N 3140 180 3140 210 {lab=pi3}
N 3140 180 3100 180 {lab=pi3}
C {lab_pin.sym} 3100 180 0 0 {name=l185 lab=pi3}
C {nfet.sym} 6280 0 0 1 {name=Nbppair3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 6260 0 0 0 {name=l186 lab=vss}
T {8 fins a unit in every slice for even weights} 6245 -75 0 1 0.2 0.2 {}
C {nfet.sym} 6360 0 0 0 {name=Nbnpair3 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 6380 0 0 1 {name=l187 lab=vss}
T {8 fins a unit in every slice for even weights} 6395 -75 0 0 0.2 0.2 {}
N 6260 -30 6260 -100 {lab=outn}
N 6380 -30 6380 -160 {lab=outp}
N 6300 0 6300 70 {lab=bp}
N 6340 0 6340 90 {lab=bn}
N 6260 30 6320 30 {lab=tailb3}
N 6320 30 6380 30 {lab=tailb3}
N 6320 30 6320 150 {lab=tailb3}
C {lab_wire.sym} 6320 130 0 1 {name=l188 lab=tailb3}
C {nfet.sym} 6300 180 0 0 {name=Nunitb3 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 6320 210 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 6320 180 0 1 {name=l190 lab=vss}
T {B weight 8, 640 uA} 6440 170 0 0 0.2 0.2 {}
C {pfet.sym} 6120 150 0 0 {name=Nswitchb3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6140 120 0 0 {name=l191 lab=ibias}
C {lab_pin.sym} 6140 150 0 1 {name=l192 lab=vdd}
T {passes the bias while pi3 is high} 6120 260 0 0 0.2 0.2 {}
C {nfet.sym} 6120 210 0 0 {name=Nswitchb3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 6140 240 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 6140 210 0 1 {name=l194 lab=vss}
T {grounds the unit gate} 6120 278 0 0 0.2 0.2 {}
N 6140 180 6280 180 {lab=gateb3}
C {lab_wire.sym} 6260 180 0 0 {name=l195 lab=gateb3}
N 6100 150 6100 180 {lab=pi3b}
N 6100 180 6100 210 {lab=pi3b}

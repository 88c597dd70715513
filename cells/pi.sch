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
C {res.sym} 0 -270 0 0 {name=Routn value="\{300*rscale\}" m=1}
T {0.36 V drop, 0.51 V common mode} -20 -280 0 1 0.2 0.2 {}
C {res.sym} 1100 -270 0 1 {name=Routp value="\{300*rscale\}" m=1}
T {0.36 V drop, 0.51 V common mode} 1120 -280 0 0 0.2 0.2 {}
N -100 -300 0 -300 {lab=vdd}
N 0 -300 1100 -300 {lab=vdd}
C {lab_pin.sym} -100 -300 0 0 {name=l1 lab=vdd}
N 0 -240 0 -100 {lab=outn}
N 0 -100 -100 -100 {lab=outn}
C {lab_pin.sym} -100 -100 0 0 {name=l2 lab=outn}
N 0 -100 280 -100 {lab=outn}
N 280 -100 680 -100 {lab=outn}
N 1100 -240 1100 -160 {lab=outp}
N 1100 -160 1200 -160 {lab=outp}
C {lab_pin.sym} 1200 -160 0 1 {name=l3 lab=outp}
N 400 -160 800 -160 {lab=outp}
N 800 -160 1100 -160 {lab=outp}
C {nfet.sym} 300 0 0 1 {name=Nip[15:0] model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=vss}
N 320 0 320 -50 {lab=isp}
C {lab_pin.sym} 320 -50 0 0 {name=l5 lab=isp}
T {6 fins a unit each side, for a linear range that evens the ff steps} 265 -75 0 1 0.2 0.2 {}
C {nfet.sym} 380 0 0 0 {name=Nin[15:0] model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=vss}
N 360 0 360 -50 {lab=isn}
C {lab_pin.sym} 360 -50 0 1 {name=l7 lab=isn}
N 280 -30 280 -100 {lab=outn}
N 400 -30 400 -160 {lab=outp}
N 280 30 340 30 {lab=itail[15:0]}
N 340 30 400 30 {lab=itail[15:0]}
N 340 30 340 120 {lab=itail[15:0]}
C {lab_wire.sym} 340 80 0 1 {name=l8 lab=itail[15:0]}
C {nfet.sym} 700 0 0 1 {name=Nqp[15:0] model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 680 0 0 0 {name=l9 lab=vss}
N 720 0 720 -50 {lab=qsp}
C {lab_pin.sym} 720 -50 0 0 {name=l10 lab=qsp}
C {nfet.sym} 780 0 0 0 {name=Nqn[15:0] model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 800 0 0 1 {name=l11 lab=vss}
N 760 0 760 -50 {lab=qsn}
C {lab_pin.sym} 760 -50 0 1 {name=l12 lab=qsn}
T {6 fins a unit each side, for a linear range that evens the ff steps} 815 -75 0 0 0.2 0.2 {}
N 680 -30 680 -100 {lab=outn}
N 800 -30 800 -160 {lab=outp}
N 680 30 740 30 {lab=qtail[15:0]}
N 740 30 800 30 {lab=qtail[15:0]}
N 740 30 740 120 {lab=qtail[15:0]}
C {lab_wire.sym} 740 80 0 1 {name=l13 lab=qtail[15:0]}
C {nfet.sym} 320 150 0 0 {name=Nsteeri[15:0] model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 340 150 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 300 150 0 0 {name=l15 lab=heldb[15:0]}
T {steers the unit onto I, wider than the pair for a small drop} 250 195 0 1 0.2 0.2 {}
C {nfet.sym} 720 150 0 0 {name=Nsteerq[15:0] model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 740 150 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 700 150 0 0 {name=l17 lab=held[15:0]}
T {steers the unit onto Q, wider than the pair for a small drop} 760 195 0 0 0.2 0.2 {}
N 340 180 340 220 {lab=tail[15:0]}
N 340 220 540 220 {lab=tail[15:0]}
N 540 220 740 220 {lab=tail[15:0]}
N 740 180 740 220 {lab=tail[15:0]}
N 540 220 540 250 {lab=tail[15:0]}
C {lab_wire.sym} 600 220 0 0 {name=l18 lab=tail[15:0]}
C {nfet.sym} 520 280 0 0 {name=Nunit[15:0] model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 540 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 310 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=l21 lab=ibias}
T {one of 16 units, 80 uA at 5 uA a fin} 560 345 0 0 0.2 0.2 {}
C {nfet.sym} 1000 280 0 1 {name=Nbias model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 980 310 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 980 280 0 0 {name=l23 lab=vss}
T {mirror diode, 5 uA a fin for tail headroom} 955 322 0 1 0.2 0.2 {}
N 980 250 980 225 {lab=ibias}
N 980 225 1040 225 {lab=ibias}
N 1040 225 1040 280 {lab=ibias}
N 1020 280 1040 280 {lab=ibias}
C {lab_pin.sym} 1040 225 0 1 {name=l24 lab=ibias}
C {nfet.sym} 1400 0 0 0 {name=Nsign1n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1420 -30 0 1 {name=ls1 lab=ip}
C {lab_pin.sym} 1380 0 0 0 {name=ls2 lab=negib}
C {lab_pin.sym} 1420 30 0 1 {name=ls3 lab=isp}
C {lab_pin.sym} 1420 0 0 1 {name=ls4 lab=vss}
T {sign mux, 4 fins: its RC with the pair gates keeps the edges near-sine at ff} 1340 -130 0 0 0.2 0.2 {}
C {pfet.sym} 1400 120 2 1 {name=Nsign1p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1420 150 0 1 {name=ls5 lab=ip}
C {lab_pin.sym} 1380 120 0 0 {name=ls6 lab=negi}
C {lab_pin.sym} 1420 90 0 1 {name=ls7 lab=isp}
C {lab_pin.sym} 1420 120 0 1 {name=ls8 lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=Nsign2n model=nmos_slvt l=20n nfin=4}
T {sign mux, 4 fins} 1540 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=ls9 lab=in}
C {lab_pin.sym} 1580 0 0 0 {name=ls10 lab=negi}
C {lab_pin.sym} 1620 30 0 1 {name=ls11 lab=isp}
C {lab_pin.sym} 1620 0 0 1 {name=ls12 lab=vss}
C {pfet.sym} 1600 120 2 1 {name=Nsign2p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 150 0 1 {name=ls13 lab=in}
C {lab_pin.sym} 1580 120 0 0 {name=ls14 lab=negib}
C {lab_pin.sym} 1620 90 0 1 {name=ls15 lab=isp}
C {lab_pin.sym} 1620 120 0 1 {name=ls16 lab=vdd}
C {nfet.sym} 1800 0 0 0 {name=Nsign3n model=nmos_slvt l=20n nfin=4}
T {sign mux, 4 fins} 1740 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=ls17 lab=in}
C {lab_pin.sym} 1780 0 0 0 {name=ls18 lab=negib}
C {lab_pin.sym} 1820 30 0 1 {name=ls19 lab=isn}
C {lab_pin.sym} 1820 0 0 1 {name=ls20 lab=vss}
C {pfet.sym} 1800 120 2 1 {name=Nsign3p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1820 150 0 1 {name=ls21 lab=in}
C {lab_pin.sym} 1780 120 0 0 {name=ls22 lab=negi}
C {lab_pin.sym} 1820 90 0 1 {name=ls23 lab=isn}
C {lab_pin.sym} 1820 120 0 1 {name=ls24 lab=vdd}
C {nfet.sym} 2000 0 0 0 {name=Nsign4n model=nmos_slvt l=20n nfin=4}
T {sign mux, 4 fins} 1940 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=ls25 lab=ip}
C {lab_pin.sym} 1980 0 0 0 {name=ls26 lab=negi}
C {lab_pin.sym} 2020 30 0 1 {name=ls27 lab=isn}
C {lab_pin.sym} 2020 0 0 1 {name=ls28 lab=vss}
C {pfet.sym} 2000 120 2 1 {name=Nsign4p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2020 150 0 1 {name=ls29 lab=ip}
C {lab_pin.sym} 1980 120 0 0 {name=ls30 lab=negib}
C {lab_pin.sym} 2020 90 0 1 {name=ls31 lab=isn}
C {lab_pin.sym} 2020 120 0 1 {name=ls32 lab=vdd}
C {nfet.sym} 2200 0 0 0 {name=Nsign5n model=nmos_slvt l=20n nfin=4}
T {sign mux, 4 fins} 2140 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -30 0 1 {name=ls33 lab=qp}
C {lab_pin.sym} 2180 0 0 0 {name=ls34 lab=negqb}
C {lab_pin.sym} 2220 30 0 1 {name=ls35 lab=qsp}
C {lab_pin.sym} 2220 0 0 1 {name=ls36 lab=vss}
C {pfet.sym} 2200 120 2 1 {name=Nsign5p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2220 150 0 1 {name=ls37 lab=qp}
C {lab_pin.sym} 2180 120 0 0 {name=ls38 lab=negq}
C {lab_pin.sym} 2220 90 0 1 {name=ls39 lab=qsp}
C {lab_pin.sym} 2220 120 0 1 {name=ls40 lab=vdd}
C {nfet.sym} 2400 0 0 0 {name=Nsign6n model=nmos_slvt l=20n nfin=4}
T {sign mux, 4 fins} 2340 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 1 {name=ls41 lab=qn}
C {lab_pin.sym} 2380 0 0 0 {name=ls42 lab=negq}
C {lab_pin.sym} 2420 30 0 1 {name=ls43 lab=qsp}
C {lab_pin.sym} 2420 0 0 1 {name=ls44 lab=vss}
C {pfet.sym} 2400 120 2 1 {name=Nsign6p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2420 150 0 1 {name=ls45 lab=qn}
C {lab_pin.sym} 2380 120 0 0 {name=ls46 lab=negqb}
C {lab_pin.sym} 2420 90 0 1 {name=ls47 lab=qsp}
C {lab_pin.sym} 2420 120 0 1 {name=ls48 lab=vdd}
C {nfet.sym} 2600 0 0 0 {name=Nsign7n model=nmos_slvt l=20n nfin=4}
T {sign mux, 4 fins} 2540 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -30 0 1 {name=ls49 lab=qn}
C {lab_pin.sym} 2580 0 0 0 {name=ls50 lab=negqb}
C {lab_pin.sym} 2620 30 0 1 {name=ls51 lab=qsn}
C {lab_pin.sym} 2620 0 0 1 {name=ls52 lab=vss}
C {pfet.sym} 2600 120 2 1 {name=Nsign7p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2620 150 0 1 {name=ls53 lab=qn}
C {lab_pin.sym} 2580 120 0 0 {name=ls54 lab=negq}
C {lab_pin.sym} 2620 90 0 1 {name=ls55 lab=qsn}
C {lab_pin.sym} 2620 120 0 1 {name=ls56 lab=vdd}
C {nfet.sym} 2800 0 0 0 {name=Nsign8n model=nmos_slvt l=20n nfin=4}
T {sign mux, 4 fins} 2740 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=ls57 lab=qp}
C {lab_pin.sym} 2780 0 0 0 {name=ls58 lab=negq}
C {lab_pin.sym} 2820 30 0 1 {name=ls59 lab=qsn}
C {lab_pin.sym} 2820 0 0 1 {name=ls60 lab=vss}
C {pfet.sym} 2800 120 2 1 {name=Nsign8p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2820 150 0 1 {name=ls61 lab=qp}
C {lab_pin.sym} 2780 120 0 0 {name=ls62 lab=negqb}
C {lab_pin.sym} 2820 90 0 1 {name=ls63 lab=qsn}
C {lab_pin.sym} 2820 120 0 1 {name=ls64 lab=vdd}
C {pfet.sym} 1400 400 2 1 {name=Npi0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1420 370 0 1 {name=lc1 lab=vdd}
C {lab_pin.sym} 1420 400 0 1 {name=lc2 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=lc3 lab=code0_held}
C {lab_pin.sym} 1420 430 0 1 {name=lc4 lab=pi0b}
T {static code inverter} 1360 560 0 0 0.2 0.2 {}
C {nfet.sym} 1400 520 0 0 {name=Npi0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1420 490 0 1 {name=lc5 lab=pi0b}
C {lab_pin.sym} 1380 520 0 0 {name=lc6 lab=code0_held}
C {lab_pin.sym} 1420 550 0 1 {name=lc7 lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=lc8 lab=vss}
C {pfet.sym} 1600 400 2 1 {name=Npi1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 370 0 1 {name=lc9 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=lc10 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=lc11 lab=code1_held}
C {lab_pin.sym} 1620 430 0 1 {name=lc12 lab=pi1b}
T {static code inverter} 1560 560 0 0 0.2 0.2 {}
C {nfet.sym} 1600 520 0 0 {name=Npi1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 490 0 1 {name=lc13 lab=pi1b}
C {lab_pin.sym} 1580 520 0 0 {name=lc14 lab=code1_held}
C {lab_pin.sym} 1620 550 0 1 {name=lc15 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=lc16 lab=vss}
C {pfet.sym} 1800 400 2 1 {name=Npi2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1820 370 0 1 {name=lc17 lab=vdd}
C {lab_pin.sym} 1820 400 0 1 {name=lc18 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=lc19 lab=code2_held}
C {lab_pin.sym} 1820 430 0 1 {name=lc20 lab=pi2b}
T {static code inverter} 1760 560 0 0 0.2 0.2 {}
C {nfet.sym} 1800 520 0 0 {name=Npi2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1820 490 0 1 {name=lc21 lab=pi2b}
C {lab_pin.sym} 1780 520 0 0 {name=lc22 lab=code2_held}
C {lab_pin.sym} 1820 550 0 1 {name=lc23 lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=lc24 lab=vss}
C {pfet.sym} 2000 400 2 1 {name=Npi3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 370 0 1 {name=lc25 lab=vdd}
C {lab_pin.sym} 2020 400 0 1 {name=lc26 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=lc27 lab=code3_held}
C {lab_pin.sym} 2020 430 0 1 {name=lc28 lab=pi3b}
T {static code inverter} 1960 560 0 0 0.2 0.2 {}
C {nfet.sym} 2000 520 0 0 {name=Npi3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 490 0 1 {name=lc29 lab=pi3b}
C {lab_pin.sym} 1980 520 0 0 {name=lc30 lab=code3_held}
C {lab_pin.sym} 2020 550 0 1 {name=lc31 lab=vss}
C {lab_pin.sym} 2020 520 0 1 {name=lc32 lab=vss}
C {pfet.sym} 2200 400 2 1 {name=Npi4p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2220 370 0 1 {name=lc33 lab=vdd}
C {lab_pin.sym} 2220 400 0 1 {name=lc34 lab=vdd}
C {lab_pin.sym} 2180 400 0 0 {name=lc35 lab=code4_held}
C {lab_pin.sym} 2220 430 0 1 {name=lc36 lab=pi4b}
T {2 fins, drives the four fold muxes} 2160 560 0 0 0.2 0.2 {}
C {nfet.sym} 2200 520 0 0 {name=Npi4n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2220 490 0 1 {name=lc37 lab=pi4b}
C {lab_pin.sym} 2180 520 0 0 {name=lc38 lab=code4_held}
C {lab_pin.sym} 2220 550 0 1 {name=lc39 lab=vss}
C {lab_pin.sym} 2220 520 0 1 {name=lc40 lab=vss}
C {pfet.sym} 2400 400 2 1 {name=Npi5p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 370 0 1 {name=lc41 lab=vdd}
C {lab_pin.sym} 2420 400 0 1 {name=lc42 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=lc43 lab=code5_held}
C {lab_pin.sym} 2420 430 0 1 {name=lc44 lab=pi5b}
T {static code inverter} 2360 560 0 0 0.2 0.2 {}
C {nfet.sym} 2400 520 0 0 {name=Npi5n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 490 0 1 {name=lc45 lab=pi5b}
C {lab_pin.sym} 2380 520 0 0 {name=lc46 lab=code5_held}
C {lab_pin.sym} 2420 550 0 1 {name=lc47 lab=vss}
C {lab_pin.sym} 2420 520 0 1 {name=lc48 lab=vss}
T {In odd quadrants the units fill from the other end, so the low bits are folded by pi4} 1400 640 0 0 0.25 0.25 {}
C {nfet.sym} 1400 700 0 0 {name=Nfold1zn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1420 670 0 1 {name=lf1 lab=pi1b}
C {lab_pin.sym} 1380 700 0 0 {name=lf2 lab=pi4b}
C {lab_pin.sym} 1420 730 0 1 {name=lf3 lab=fold1b}
C {lab_pin.sym} 1420 700 0 1 {name=lf4 lab=vss}
T {2 fins into four gates} 1360 860 0 0 0.2 0.2 {}
C {pfet.sym} 1400 820 2 1 {name=Nfold1zp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1420 850 0 1 {name=lf5 lab=pi1b}
C {lab_pin.sym} 1380 820 0 0 {name=lf6 lab=code4}
C {lab_pin.sym} 1420 790 0 1 {name=lf7 lab=fold1b}
C {lab_pin.sym} 1420 820 0 1 {name=lf8 lab=vdd}
C {nfet.sym} 1600 700 0 0 {name=Nfold1on model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 670 0 1 {name=lf9 lab=code1}
C {lab_pin.sym} 1580 700 0 0 {name=lf10 lab=code4}
C {lab_pin.sym} 1620 730 0 1 {name=lf11 lab=fold1b}
C {lab_pin.sym} 1620 700 0 1 {name=lf12 lab=vss}
C {pfet.sym} 1600 820 2 1 {name=Nfold1op model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 850 0 1 {name=lf13 lab=code1}
C {lab_pin.sym} 1580 820 0 0 {name=lf14 lab=pi4b}
C {lab_pin.sym} 1620 790 0 1 {name=lf15 lab=fold1b}
C {lab_pin.sym} 1620 820 0 1 {name=lf16 lab=vdd}
C {nfet.sym} 1800 700 0 0 {name=Nfold2zn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 670 0 1 {name=lf17 lab=code2}
C {lab_pin.sym} 1780 700 0 0 {name=lf18 lab=pi4b}
C {lab_pin.sym} 1820 730 0 1 {name=lf19 lab=fold2}
C {lab_pin.sym} 1820 700 0 1 {name=lf20 lab=vss}
T {2 fins into eight gates} 1760 860 0 0 0.2 0.2 {}
C {pfet.sym} 1800 820 2 1 {name=Nfold2zp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 850 0 1 {name=lf21 lab=code2}
C {lab_pin.sym} 1780 820 0 0 {name=lf22 lab=code4}
C {lab_pin.sym} 1820 790 0 1 {name=lf23 lab=fold2}
C {lab_pin.sym} 1820 820 0 1 {name=lf24 lab=vdd}
C {nfet.sym} 2000 700 0 0 {name=Nfold2on model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2020 670 0 1 {name=lf25 lab=pi2b}
C {lab_pin.sym} 1980 700 0 0 {name=lf26 lab=code4}
C {lab_pin.sym} 2020 730 0 1 {name=lf27 lab=fold2}
C {lab_pin.sym} 2020 700 0 1 {name=lf28 lab=vss}
C {pfet.sym} 2000 820 2 1 {name=Nfold2op model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2020 850 0 1 {name=lf29 lab=pi2b}
C {lab_pin.sym} 1980 820 0 0 {name=lf30 lab=pi4b}
C {lab_pin.sym} 2020 790 0 1 {name=lf31 lab=fold2}
C {lab_pin.sym} 2020 820 0 1 {name=lf32 lab=vdd}
C {nfet.sym} 2200 700 0 0 {name=Nfold3zn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2220 670 0 1 {name=lf33 lab=pi3b}
C {lab_pin.sym} 2180 700 0 0 {name=lf34 lab=pi4b}
C {lab_pin.sym} 2220 730 0 1 {name=lf35 lab=fold3b}
C {lab_pin.sym} 2220 700 0 1 {name=lf36 lab=vss}
T {2 fins into sixteen gates} 2160 860 0 0 0.2 0.2 {}
C {pfet.sym} 2200 820 2 1 {name=Nfold3zp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2220 850 0 1 {name=lf37 lab=pi3b}
C {lab_pin.sym} 2180 820 0 0 {name=lf38 lab=code4}
C {lab_pin.sym} 2220 790 0 1 {name=lf39 lab=fold3b}
C {lab_pin.sym} 2220 820 0 1 {name=lf40 lab=vdd}
C {nfet.sym} 2400 700 0 0 {name=Nfold3on model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2420 670 0 1 {name=lf41 lab=code3}
C {lab_pin.sym} 2380 700 0 0 {name=lf42 lab=code4}
C {lab_pin.sym} 2420 730 0 1 {name=lf43 lab=fold3b}
C {lab_pin.sym} 2420 700 0 1 {name=lf44 lab=vss}
C {pfet.sym} 2400 820 2 1 {name=Nfold3op model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2420 850 0 1 {name=lf45 lab=code3}
C {lab_pin.sym} 2380 820 0 0 {name=lf46 lab=pi4b}
C {lab_pin.sym} 2420 790 0 1 {name=lf47 lab=fold3b}
C {lab_pin.sym} 2420 820 0 1 {name=lf48 lab=vdd}
C {nfet.sym} 2600 700 0 0 {name=Nsigni1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 670 0 1 {name=lf49 lab=code5}
C {lab_pin.sym} 2580 700 0 0 {name=lf50 lab=pi4b}
C {lab_pin.sym} 2620 730 0 1 {name=lf51 lab=sign_i}
C {lab_pin.sym} 2620 700 0 1 {name=lf52 lab=vss}
T {I negative in quadrants 1 and 2, pi5 xor pi4, minimum mux} 2560 860 0 0 0.2 0.2 {}
C {pfet.sym} 2600 820 2 1 {name=Nsigni1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2620 850 0 1 {name=lf53 lab=code5}
C {lab_pin.sym} 2580 820 0 0 {name=lf54 lab=code4}
C {lab_pin.sym} 2620 790 0 1 {name=lf55 lab=sign_i}
C {lab_pin.sym} 2620 820 0 1 {name=lf56 lab=vdd}
C {nfet.sym} 2800 700 0 0 {name=Nsigni2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2820 670 0 1 {name=lf57 lab=pi5b}
C {lab_pin.sym} 2780 700 0 0 {name=lf58 lab=code4}
C {lab_pin.sym} 2820 730 0 1 {name=lf59 lab=sign_i}
C {lab_pin.sym} 2820 700 0 1 {name=lf60 lab=vss}
C {pfet.sym} 2800 820 2 1 {name=Nsigni2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2820 850 0 1 {name=lf61 lab=pi5b}
C {lab_pin.sym} 2780 820 0 0 {name=lf62 lab=pi4b}
C {lab_pin.sym} 2820 790 0 1 {name=lf63 lab=sign_i}
C {lab_pin.sym} 2820 820 0 1 {name=lf64 lab=vdd}
T {Thermometer of the folded code plus pi4: onq[k] puts unit k on Q} 3400 940 0 0 0.25 0.25 {}
C {pfet.sym} 3400 1000 2 1 {name=Nfirstnorpa model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 970 0 1 {name=ld1 lab=vdd}
C {lab_pin.sym} 3420 1000 0 1 {name=ld2 lab=vdd}
C {lab_pin.sym} 3380 1000 0 0 {name=ld3 lab=code0}
C {lab_pin.sym} 3420 1030 0 1 {name=ld4 lab=first_nor}
T {minimum logic} 3360 1160 0 0 0.2 0.2 {}
C {pfet.sym} 3600 1000 2 1 {name=Nfirstnorpb model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 970 0 1 {name=ld5 lab=first_nor}
C {lab_pin.sym} 3620 1000 0 1 {name=ld6 lab=vdd}
C {lab_pin.sym} 3580 1000 0 0 {name=ld7 lab=code4}
C {lab_pin.sym} 3620 1030 0 1 {name=ld8 lab=first_b[0]}
C {nfet.sym} 3400 1120 0 0 {name=Nfirstnorna model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 1090 0 1 {name=ld9 lab=first_b[0]}
C {lab_pin.sym} 3380 1120 0 0 {name=ld10 lab=code0}
C {lab_pin.sym} 3420 1150 0 1 {name=ld11 lab=vss}
C {lab_pin.sym} 3420 1120 0 1 {name=ld12 lab=vss}
C {nfet.sym} 3600 1120 0 0 {name=Nfirstnornb model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 1090 0 1 {name=ld13 lab=first_b[0]}
C {lab_pin.sym} 3580 1120 0 0 {name=ld14 lab=code4}
C {lab_pin.sym} 3620 1150 0 1 {name=ld15 lab=vss}
C {lab_pin.sym} 3620 1120 0 1 {name=ld16 lab=vss}
C {pfet.sym} 3800 1000 2 1 {name=Nfirstnandpa model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 970 0 1 {name=ld17 lab=vdd}
C {lab_pin.sym} 3820 1000 0 1 {name=ld18 lab=vdd}
C {lab_pin.sym} 3780 1000 0 0 {name=ld19 lab=code4}
C {lab_pin.sym} 3820 1030 0 1 {name=ld20 lab=first_b[1]}
C {pfet.sym} 4000 1000 2 1 {name=Nfirstnandpb model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 970 0 1 {name=ld21 lab=vdd}
C {lab_pin.sym} 4020 1000 0 1 {name=ld22 lab=vdd}
C {lab_pin.sym} 3980 1000 0 0 {name=ld23 lab=pi0b}
C {lab_pin.sym} 4020 1030 0 1 {name=ld24 lab=first_b[1]}
C {nfet.sym} 3800 1120 0 0 {name=Nfirstnandna model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 1090 0 1 {name=ld25 lab=first_b[1]}
C {lab_pin.sym} 3780 1120 0 0 {name=ld26 lab=code4}
C {lab_pin.sym} 3820 1150 0 1 {name=ld27 lab=first_nand}
C {lab_pin.sym} 3820 1120 0 1 {name=ld28 lab=vss}
C {nfet.sym} 4000 1120 0 0 {name=Nfirstnandnb model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 1090 0 1 {name=ld29 lab=first_nand}
C {lab_pin.sym} 3980 1120 0 0 {name=ld30 lab=pi0b}
C {lab_pin.sym} 4020 1150 0 1 {name=ld31 lab=vss}
C {lab_pin.sym} 4020 1120 0 1 {name=ld32 lab=vss}
C {pfet.sym} 3400 1300 2 1 {name=Nsecondnandpa[1:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 1270 0 1 {name=ld33 lab=vdd}
C {lab_pin.sym} 3420 1300 0 1 {name=ld34 lab=vdd}
C {lab_pin.sym} 3380 1300 0 0 {name=ld35 lab=fold1b}
C {lab_pin.sym} 3420 1330 0 1 {name=ld36 lab=second[1:0]}
T {minimum logic} 3360 1460 0 0 0.2 0.2 {}
C {pfet.sym} 3600 1300 2 1 {name=Nsecondnandpb[1:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 1270 0 1 {name=ld37 lab=vdd}
C {lab_pin.sym} 3620 1300 0 1 {name=ld38 lab=vdd}
C {lab_pin.sym} 3580 1300 0 0 {name=ld39 lab=first_b[1:0]}
C {lab_pin.sym} 3620 1330 0 1 {name=ld40 lab=second[1:0]}
C {nfet.sym} 3400 1420 0 0 {name=Nsecondnandna[1:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 1390 0 1 {name=ld41 lab=second[1:0]}
C {lab_pin.sym} 3380 1420 0 0 {name=ld42 lab=fold1b}
C {lab_pin.sym} 3420 1450 0 1 {name=ld43 lab=second_nand[1:0]}
C {lab_pin.sym} 3420 1420 0 1 {name=ld44 lab=vss}
C {nfet.sym} 3600 1420 0 0 {name=Nsecondnandnb[1:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 1390 0 1 {name=ld45 lab=second_nand[1:0]}
C {lab_pin.sym} 3580 1420 0 0 {name=ld46 lab=first_b[1:0]}
C {lab_pin.sym} 3620 1450 0 1 {name=ld47 lab=vss}
C {lab_pin.sym} 3620 1420 0 1 {name=ld48 lab=vss}
C {pfet.sym} 3800 1300 2 1 {name=Nsecondnorpa[1:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 1270 0 1 {name=ld49 lab=vdd}
C {lab_pin.sym} 3820 1300 0 1 {name=ld50 lab=vdd}
C {lab_pin.sym} 3780 1300 0 0 {name=ld51 lab=fold1b}
C {lab_pin.sym} 3820 1330 0 1 {name=ld52 lab=second_nor[1:0]}
C {pfet.sym} 4000 1300 2 1 {name=Nsecondnorpb[1:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 1270 0 1 {name=ld53 lab=second_nor[1:0]}
C {lab_pin.sym} 4020 1300 0 1 {name=ld54 lab=vdd}
C {lab_pin.sym} 3980 1300 0 0 {name=ld55 lab=first_b[1:0]}
C {lab_pin.sym} 4020 1330 0 1 {name=ld56 lab=second[3:2]}
C {nfet.sym} 3800 1420 0 0 {name=Nsecondnorna[1:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 1390 0 1 {name=ld57 lab=second[3:2]}
C {lab_pin.sym} 3780 1420 0 0 {name=ld58 lab=fold1b}
C {lab_pin.sym} 3820 1450 0 1 {name=ld59 lab=vss}
C {lab_pin.sym} 3820 1420 0 1 {name=ld60 lab=vss}
C {nfet.sym} 4000 1420 0 0 {name=Nsecondnornb[1:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 1390 0 1 {name=ld61 lab=second[3:2]}
C {lab_pin.sym} 3980 1420 0 0 {name=ld62 lab=first_b[1:0]}
C {lab_pin.sym} 4020 1450 0 1 {name=ld63 lab=vss}
C {lab_pin.sym} 4020 1420 0 1 {name=ld64 lab=vss}
C {pfet.sym} 3400 1600 2 1 {name=Nthirdnorpa[3:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 1570 0 1 {name=ld65 lab=vdd}
C {lab_pin.sym} 3420 1600 0 1 {name=ld66 lab=vdd}
C {lab_pin.sym} 3380 1600 0 0 {name=ld67 lab=fold2}
C {lab_pin.sym} 3420 1630 0 1 {name=ld68 lab=third_nor[3:0]}
T {minimum logic} 3360 1760 0 0 0.2 0.2 {}
C {pfet.sym} 3600 1600 2 1 {name=Nthirdnorpb[3:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 1570 0 1 {name=ld69 lab=third_nor[3:0]}
C {lab_pin.sym} 3620 1600 0 1 {name=ld70 lab=vdd}
C {lab_pin.sym} 3580 1600 0 0 {name=ld71 lab=second[3:0]}
C {lab_pin.sym} 3620 1630 0 1 {name=ld72 lab=third_b[3:0]}
C {nfet.sym} 3400 1720 0 0 {name=Nthirdnorna[3:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 1690 0 1 {name=ld73 lab=third_b[3:0]}
C {lab_pin.sym} 3380 1720 0 0 {name=ld74 lab=fold2}
C {lab_pin.sym} 3420 1750 0 1 {name=ld75 lab=vss}
C {lab_pin.sym} 3420 1720 0 1 {name=ld76 lab=vss}
C {nfet.sym} 3600 1720 0 0 {name=Nthirdnornb[3:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 1690 0 1 {name=ld77 lab=third_b[3:0]}
C {lab_pin.sym} 3580 1720 0 0 {name=ld78 lab=second[3:0]}
C {lab_pin.sym} 3620 1750 0 1 {name=ld79 lab=vss}
C {lab_pin.sym} 3620 1720 0 1 {name=ld80 lab=vss}
C {pfet.sym} 3800 1600 2 1 {name=Nthirdnandpa[3:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 1570 0 1 {name=ld81 lab=vdd}
C {lab_pin.sym} 3820 1600 0 1 {name=ld82 lab=vdd}
C {lab_pin.sym} 3780 1600 0 0 {name=ld83 lab=fold2}
C {lab_pin.sym} 3820 1630 0 1 {name=ld84 lab=third_b[7:4]}
C {pfet.sym} 4000 1600 2 1 {name=Nthirdnandpb[3:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 1570 0 1 {name=ld85 lab=vdd}
C {lab_pin.sym} 4020 1600 0 1 {name=ld86 lab=vdd}
C {lab_pin.sym} 3980 1600 0 0 {name=ld87 lab=second[3:0]}
C {lab_pin.sym} 4020 1630 0 1 {name=ld88 lab=third_b[7:4]}
C {nfet.sym} 3800 1720 0 0 {name=Nthirdnandna[3:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 1690 0 1 {name=ld89 lab=third_b[7:4]}
C {lab_pin.sym} 3780 1720 0 0 {name=ld90 lab=fold2}
C {lab_pin.sym} 3820 1750 0 1 {name=ld91 lab=third_nand[3:0]}
C {lab_pin.sym} 3820 1720 0 1 {name=ld92 lab=vss}
C {nfet.sym} 4000 1720 0 0 {name=Nthirdnandnb[3:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 1690 0 1 {name=ld93 lab=third_nand[3:0]}
C {lab_pin.sym} 3980 1720 0 0 {name=ld94 lab=second[3:0]}
C {lab_pin.sym} 4020 1750 0 1 {name=ld95 lab=vss}
C {lab_pin.sym} 4020 1720 0 1 {name=ld96 lab=vss}
C {pfet.sym} 3400 1900 2 1 {name=Nfourthnandpa[7:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 1870 0 1 {name=ld97 lab=vdd}
C {lab_pin.sym} 3420 1900 0 1 {name=ld98 lab=vdd}
C {lab_pin.sym} 3380 1900 0 0 {name=ld99 lab=fold3b}
C {lab_pin.sym} 3420 1930 0 1 {name=ld100 lab=onq[7:0]}
T {minimum logic} 3360 2060 0 0 0.2 0.2 {}
C {pfet.sym} 3600 1900 2 1 {name=Nfourthnandpb[7:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 1870 0 1 {name=ld101 lab=vdd}
C {lab_pin.sym} 3620 1900 0 1 {name=ld102 lab=vdd}
C {lab_pin.sym} 3580 1900 0 0 {name=ld103 lab=third_b[7:0]}
C {lab_pin.sym} 3620 1930 0 1 {name=ld104 lab=onq[7:0]}
C {nfet.sym} 3400 2020 0 0 {name=Nfourthnandna[7:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 1990 0 1 {name=ld105 lab=onq[7:0]}
C {lab_pin.sym} 3380 2020 0 0 {name=ld106 lab=fold3b}
C {lab_pin.sym} 3420 2050 0 1 {name=ld107 lab=fourth_nand[7:0]}
C {lab_pin.sym} 3420 2020 0 1 {name=ld108 lab=vss}
C {nfet.sym} 3600 2020 0 0 {name=Nfourthnandnb[7:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 1990 0 1 {name=ld109 lab=fourth_nand[7:0]}
C {lab_pin.sym} 3580 2020 0 0 {name=ld110 lab=third_b[7:0]}
C {lab_pin.sym} 3620 2050 0 1 {name=ld111 lab=vss}
C {lab_pin.sym} 3620 2020 0 1 {name=ld112 lab=vss}
C {pfet.sym} 3800 1900 2 1 {name=Nfourthnorpa[7:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 1870 0 1 {name=ld113 lab=vdd}
C {lab_pin.sym} 3820 1900 0 1 {name=ld114 lab=vdd}
C {lab_pin.sym} 3780 1900 0 0 {name=ld115 lab=fold3b}
C {lab_pin.sym} 3820 1930 0 1 {name=ld116 lab=fourth_nor[7:0]}
C {pfet.sym} 4000 1900 2 1 {name=Nfourthnorpb[7:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 1870 0 1 {name=ld117 lab=fourth_nor[7:0]}
C {lab_pin.sym} 4020 1900 0 1 {name=ld118 lab=vdd}
C {lab_pin.sym} 3980 1900 0 0 {name=ld119 lab=third_b[7:0]}
C {lab_pin.sym} 4020 1930 0 1 {name=ld120 lab=onq[15:8]}
C {nfet.sym} 3800 2020 0 0 {name=Nfourthnorna[7:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 1990 0 1 {name=ld121 lab=onq[15:8]}
C {lab_pin.sym} 3780 2020 0 0 {name=ld122 lab=fold3b}
C {lab_pin.sym} 3820 2050 0 1 {name=ld123 lab=vss}
C {lab_pin.sym} 3820 2020 0 1 {name=ld124 lab=vss}
C {nfet.sym} 4000 2020 0 0 {name=Nfourthnornb[7:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 1990 0 1 {name=ld125 lab=onq[15:8]}
C {lab_pin.sym} 3980 2020 0 0 {name=ld126 lab=third_b[7:0]}
C {lab_pin.sym} 4020 2050 0 1 {name=ld127 lab=vss}
C {lab_pin.sym} 4020 2020 0 1 {name=ld128 lab=vss}
T {Each control is held outside a short window after the output falls, so nothing moves at a crossing} 40 520 0 0 0.25 0.25 {}
C {nfet.sym} 100 600 0 0 {name=Nholdn[15:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 120 570 0 1 {name=lh1 lab=onq[15:0]}
C {lab_pin.sym} 80 600 0 0 {name=lh2 lab=window}
C {lab_pin.sym} 120 630 0 1 {name=lh3 lab=held[15:0]}
C {lab_pin.sym} 120 600 0 1 {name=lh4 lab=vss}
T {dynamic hold, refreshed every cycle} 60 660 0 0 0.2 0.2 {}
C {pfet.sym} 300 600 2 1 {name=Nholdp[15:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 630 0 1 {name=lh5 lab=onq[15:0]}
C {lab_pin.sym} 280 600 0 0 {name=lh6 lab=windowb}
C {lab_pin.sym} 320 570 0 1 {name=lh7 lab=held[15:0]}
C {lab_pin.sym} 320 600 0 1 {name=lh8 lab=vdd}
C {pfet.sym} 500 600 2 1 {name=Nheldinvp[15:0] model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 570 0 1 {name=lh9 lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=lh10 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=lh11 lab=held[15:0]}
C {lab_pin.sym} 520 630 0 1 {name=lh12 lab=heldb[15:0]}
T {2 fins into the 8-fin steering gate} 460 760 0 0 0.2 0.2 {}
C {nfet.sym} 500 720 0 0 {name=Nheldinvn[15:0] model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 690 0 1 {name=lh13 lab=heldb[15:0]}
C {lab_pin.sym} 480 720 0 0 {name=lh14 lab=held[15:0]}
C {lab_pin.sym} 520 750 0 1 {name=lh15 lab=vss}
C {lab_pin.sym} 520 720 0 1 {name=lh16 lab=vss}
C {nfet.sym} 100 850 0 0 {name=Nholdin model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 120 820 0 1 {name=lh17 lab=sign_i}
C {lab_pin.sym} 80 850 0 0 {name=lh18 lab=window}
C {lab_pin.sym} 120 880 0 1 {name=lh19 lab=sign_i_held}
C {lab_pin.sym} 120 850 0 1 {name=lh20 lab=vss}
T {dynamic hold of the I sign} 60 910 0 0 0.2 0.2 {}
C {pfet.sym} 300 850 2 1 {name=Nholdip model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 880 0 1 {name=lh21 lab=sign_i}
C {lab_pin.sym} 280 850 0 0 {name=lh22 lab=windowb}
C {lab_pin.sym} 320 820 0 1 {name=lh23 lab=sign_i_held}
C {lab_pin.sym} 320 850 0 1 {name=lh24 lab=vdd}
C {pfet.sym} 500 850 2 1 {name=Nnegibp model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 820 0 1 {name=lh25 lab=vdd}
C {lab_pin.sym} 520 850 0 1 {name=lh26 lab=vdd}
C {lab_pin.sym} 480 850 0 0 {name=lh27 lab=sign_i_held}
C {lab_pin.sym} 520 880 0 1 {name=lh28 lab=negib}
T {3 fins, then 4 fins into the sign mux gates} 460 1010 0 0 0.2 0.2 {}
C {nfet.sym} 500 970 0 0 {name=Nnegibn model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 940 0 1 {name=lh29 lab=negib}
C {lab_pin.sym} 480 970 0 0 {name=lh30 lab=sign_i_held}
C {lab_pin.sym} 520 1000 0 1 {name=lh31 lab=vss}
C {lab_pin.sym} 520 970 0 1 {name=lh32 lab=vss}
C {pfet.sym} 700 850 2 1 {name=Nnegip model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 720 820 0 1 {name=lh33 lab=vdd}
C {lab_pin.sym} 720 850 0 1 {name=lh34 lab=vdd}
C {lab_pin.sym} 680 850 0 0 {name=lh35 lab=negib}
C {lab_pin.sym} 720 880 0 1 {name=lh36 lab=negi}
C {nfet.sym} 700 970 0 0 {name=Nnegin model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 720 940 0 1 {name=lh37 lab=negi}
C {lab_pin.sym} 680 970 0 0 {name=lh38 lab=negib}
C {lab_pin.sym} 720 1000 0 1 {name=lh39 lab=vss}
C {lab_pin.sym} 720 970 0 1 {name=lh40 lab=vss}
C {nfet.sym} 100 1100 0 0 {name=Nholdqn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 120 1070 0 1 {name=lh41 lab=code5}
C {lab_pin.sym} 80 1100 0 0 {name=lh42 lab=window}
C {lab_pin.sym} 120 1130 0 1 {name=lh43 lab=sign_q_held}
C {lab_pin.sym} 120 1100 0 1 {name=lh44 lab=vss}
T {dynamic hold of the Q sign} 60 1160 0 0 0.2 0.2 {}
C {pfet.sym} 300 1100 2 1 {name=Nholdqp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 1130 0 1 {name=lh45 lab=code5}
C {lab_pin.sym} 280 1100 0 0 {name=lh46 lab=windowb}
C {lab_pin.sym} 320 1070 0 1 {name=lh47 lab=sign_q_held}
C {lab_pin.sym} 320 1100 0 1 {name=lh48 lab=vdd}
C {pfet.sym} 500 1100 2 1 {name=Nnegqbp model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 1070 0 1 {name=lh49 lab=vdd}
C {lab_pin.sym} 520 1100 0 1 {name=lh50 lab=vdd}
C {lab_pin.sym} 480 1100 0 0 {name=lh51 lab=sign_q_held}
C {lab_pin.sym} 520 1130 0 1 {name=lh52 lab=negqb}
T {3 fins, then 4 fins into the sign mux gates} 460 1260 0 0 0.2 0.2 {}
C {nfet.sym} 500 1220 0 0 {name=Nnegqbn model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 1190 0 1 {name=lh53 lab=negqb}
C {lab_pin.sym} 480 1220 0 0 {name=lh54 lab=sign_q_held}
C {lab_pin.sym} 520 1250 0 1 {name=lh55 lab=vss}
C {lab_pin.sym} 520 1220 0 1 {name=lh56 lab=vss}
C {pfet.sym} 700 1100 2 1 {name=Nnegqp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 720 1070 0 1 {name=lh57 lab=vdd}
C {lab_pin.sym} 720 1100 0 1 {name=lh58 lab=vdd}
C {lab_pin.sym} 680 1100 0 0 {name=lh59 lab=negqb}
C {lab_pin.sym} 720 1130 0 1 {name=lh60 lab=negq}
C {nfet.sym} 700 1220 0 0 {name=Nnegqn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 720 1190 0 1 {name=lh61 lab=negq}
C {lab_pin.sym} 680 1220 0 0 {name=lh62 lab=negqb}
C {lab_pin.sym} 720 1250 0 1 {name=lh63 lab=vss}
C {lab_pin.sym} 720 1220 0 1 {name=lh64 lab=vss}
T {Capture window after the output rises, hold window after it falls} 40 1380 0 0 0.25 0.25 {}
C {capa.sym} 100 1450 0 0 {name=Ctap value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 100 1420 0 0 {name=lw1 lab=outp}
C {lab_pin.sym} 100 1480 0 0 {name=lw2 lab=tap_sense}
T {couples the CML swing, as in ckbuf} 20 1510 0 0 0.2 0.2 {}
C {res.sym} 250 1450 0 0 {name=Rtap value="\{50k*rscale\}" m=1}
C {lab_pin.sym} 250 1420 0 1 {name=lw3 lab=tap_out}
C {lab_pin.sym} 250 1480 0 1 {name=lw4 lab=tap_sense}
T {biases at the trip point} 200 1530 0 0 0.2 0.2 {}
C {pfet.sym} 400 1450 2 1 {name=Ntapp model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 1420 0 1 {name=lw5 lab=vdd}
C {lab_pin.sym} 420 1450 0 1 {name=lw6 lab=vdd}
C {lab_pin.sym} 380 1450 0 0 {name=lw7 lab=tap_sense}
C {lab_pin.sym} 420 1480 0 1 {name=lw8 lab=tap_out}
T {self-biased, the ckbuf input stage} 360 1610 0 0 0.2 0.2 {}
C {nfet.sym} 400 1570 0 0 {name=Ntapn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1540 0 1 {name=lw9 lab=tap_out}
C {lab_pin.sym} 380 1570 0 0 {name=lw10 lab=tap_sense}
C {lab_pin.sym} 420 1600 0 1 {name=lw11 lab=vss}
C {lab_pin.sym} 420 1570 0 1 {name=lw12 lab=vss}
C {pfet.sym} 600 1450 2 1 {name=Ndelay1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 620 1420 0 1 {name=lw13 lab=vdd}
C {lab_pin.sym} 620 1450 0 1 {name=lw14 lab=vdd}
C {lab_pin.sym} 580 1450 0 0 {name=lw15 lab=tap_out}
C {lab_pin.sym} 620 1480 0 1 {name=lw16 lab=delay1}
T {three minimum stages set the window width} 560 1610 0 0 0.2 0.2 {}
C {nfet.sym} 600 1570 0 0 {name=Ndelay1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 620 1540 0 1 {name=lw17 lab=delay1}
C {lab_pin.sym} 580 1570 0 0 {name=lw18 lab=tap_out}
C {lab_pin.sym} 620 1600 0 1 {name=lw19 lab=vss}
C {lab_pin.sym} 620 1570 0 1 {name=lw20 lab=vss}
C {pfet.sym} 800 1450 2 1 {name=Ndelay2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 1420 0 1 {name=lw21 lab=vdd}
C {lab_pin.sym} 820 1450 0 1 {name=lw22 lab=vdd}
C {lab_pin.sym} 780 1450 0 0 {name=lw23 lab=delay1}
C {lab_pin.sym} 820 1480 0 1 {name=lw24 lab=delay2}
C {nfet.sym} 800 1570 0 0 {name=Ndelay2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 1540 0 1 {name=lw25 lab=delay2}
C {lab_pin.sym} 780 1570 0 0 {name=lw26 lab=delay1}
C {lab_pin.sym} 820 1600 0 1 {name=lw27 lab=vss}
C {lab_pin.sym} 820 1570 0 1 {name=lw28 lab=vss}
C {pfet.sym} 1000 1450 2 1 {name=Ndelay3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 1420 0 1 {name=lw29 lab=vdd}
C {lab_pin.sym} 1020 1450 0 1 {name=lw30 lab=vdd}
C {lab_pin.sym} 980 1450 0 0 {name=lw31 lab=delay2}
C {lab_pin.sym} 1020 1480 0 1 {name=lw32 lab=delay3}
C {nfet.sym} 1000 1570 0 0 {name=Ndelay3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 1540 0 1 {name=lw33 lab=delay3}
C {lab_pin.sym} 980 1570 0 0 {name=lw34 lab=delay2}
C {lab_pin.sym} 1020 1600 0 1 {name=lw35 lab=vss}
C {lab_pin.sym} 1020 1570 0 1 {name=lw36 lab=vss}
C {pfet.sym} 1200 1450 2 1 {name=Ncapturepa model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 1420 0 1 {name=lw37 lab=vdd}
C {lab_pin.sym} 1220 1450 0 1 {name=lw38 lab=vdd}
C {lab_pin.sym} 1180 1450 0 0 {name=lw39 lab=tap_out}
C {lab_pin.sym} 1220 1480 0 1 {name=lw40 lab=capture_mid}
T {NOR, 4-fin series pair and 2-fin pulldowns} 1160 1330 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1570 2 1 {name=Ncapturepb model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 1540 0 1 {name=lw41 lab=capture_mid}
C {lab_pin.sym} 1220 1570 0 1 {name=lw42 lab=vdd}
C {lab_pin.sym} 1180 1570 0 0 {name=lw43 lab=delay3}
C {lab_pin.sym} 1220 1600 0 1 {name=lw44 lab=capture}
C {nfet.sym} 1400 1570 0 0 {name=Ncapturena model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1420 1540 0 1 {name=lw45 lab=capture}
C {lab_pin.sym} 1380 1570 0 0 {name=lw46 lab=tap_out}
C {lab_pin.sym} 1420 1600 0 1 {name=lw47 lab=vss}
C {lab_pin.sym} 1420 1570 0 1 {name=lw48 lab=vss}
C {nfet.sym} 1600 1570 0 0 {name=Ncapturenb model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 1540 0 1 {name=lw49 lab=capture}
C {lab_pin.sym} 1580 1570 0 0 {name=lw50 lab=delay3}
C {lab_pin.sym} 1620 1600 0 1 {name=lw51 lab=vss}
C {lab_pin.sym} 1620 1570 0 1 {name=lw52 lab=vss}
C {pfet.sym} 1800 1450 2 1 {name=Ncapturebp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 1420 0 1 {name=lw53 lab=vdd}
C {lab_pin.sym} 1820 1450 0 1 {name=lw54 lab=vdd}
C {lab_pin.sym} 1780 1450 0 0 {name=lw55 lab=capture}
C {lab_pin.sym} 1820 1480 0 1 {name=lw56 lab=captureb}
T {2 fins into the PMOS gates} 1760 1610 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1570 0 0 {name=Ncapturebn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 1540 0 1 {name=lw57 lab=captureb}
C {lab_pin.sym} 1780 1570 0 0 {name=lw58 lab=capture}
C {lab_pin.sym} 1820 1600 0 1 {name=lw59 lab=vss}
C {lab_pin.sym} 1820 1570 0 1 {name=lw60 lab=vss}
C {capa.sym} 100 1750 0 0 {name=Cwindow value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 100 1720 0 0 {name=lv1 lab=outn}
C {lab_pin.sym} 100 1780 0 0 {name=lv2 lab=window_sense}
T {couples the CML swing, as in ckbuf} 20 1810 0 0 0.2 0.2 {}
C {res.sym} 250 1750 0 0 {name=Rwindow value="\{50k*rscale\}" m=1}
C {lab_pin.sym} 250 1720 0 1 {name=lv3 lab=window_tap}
C {lab_pin.sym} 250 1780 0 1 {name=lv4 lab=window_sense}
T {biases at the trip point} 200 1830 0 0 0.2 0.2 {}
C {pfet.sym} 400 1750 2 1 {name=Nwindowtapp model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 1720 0 1 {name=lv5 lab=vdd}
C {lab_pin.sym} 420 1750 0 1 {name=lv6 lab=vdd}
C {lab_pin.sym} 380 1750 0 0 {name=lv7 lab=window_sense}
C {lab_pin.sym} 420 1780 0 1 {name=lv8 lab=window_tap}
T {self-biased, the ckbuf input stage} 360 1910 0 0 0.2 0.2 {}
C {nfet.sym} 400 1870 0 0 {name=Nwindowtapn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1840 0 1 {name=lv9 lab=window_tap}
C {lab_pin.sym} 380 1870 0 0 {name=lv10 lab=window_sense}
C {lab_pin.sym} 420 1900 0 1 {name=lv11 lab=vss}
C {lab_pin.sym} 420 1870 0 1 {name=lv12 lab=vss}
C {pfet.sym} 600 1750 2 1 {name=Nwindowdelay1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 620 1720 0 1 {name=lv13 lab=vdd}
C {lab_pin.sym} 620 1750 0 1 {name=lv14 lab=vdd}
C {lab_pin.sym} 580 1750 0 0 {name=lv15 lab=window_tap}
C {lab_pin.sym} 620 1780 0 1 {name=lv16 lab=window_delay1}
T {three minimum stages set the window width} 560 1910 0 0 0.2 0.2 {}
C {nfet.sym} 600 1870 0 0 {name=Nwindowdelay1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 620 1840 0 1 {name=lv17 lab=window_delay1}
C {lab_pin.sym} 580 1870 0 0 {name=lv18 lab=window_tap}
C {lab_pin.sym} 620 1900 0 1 {name=lv19 lab=vss}
C {lab_pin.sym} 620 1870 0 1 {name=lv20 lab=vss}
C {pfet.sym} 800 1750 2 1 {name=Nwindowdelay2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 1720 0 1 {name=lv21 lab=vdd}
C {lab_pin.sym} 820 1750 0 1 {name=lv22 lab=vdd}
C {lab_pin.sym} 780 1750 0 0 {name=lv23 lab=window_delay1}
C {lab_pin.sym} 820 1780 0 1 {name=lv24 lab=window_delay2}
C {nfet.sym} 800 1870 0 0 {name=Nwindowdelay2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 1840 0 1 {name=lv25 lab=window_delay2}
C {lab_pin.sym} 780 1870 0 0 {name=lv26 lab=window_delay1}
C {lab_pin.sym} 820 1900 0 1 {name=lv27 lab=vss}
C {lab_pin.sym} 820 1870 0 1 {name=lv28 lab=vss}
C {pfet.sym} 1000 1750 2 1 {name=Nwindowdelay3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 1720 0 1 {name=lv29 lab=vdd}
C {lab_pin.sym} 1020 1750 0 1 {name=lv30 lab=vdd}
C {lab_pin.sym} 980 1750 0 0 {name=lv31 lab=window_delay2}
C {lab_pin.sym} 1020 1780 0 1 {name=lv32 lab=window_delay3}
C {nfet.sym} 1000 1870 0 0 {name=Nwindowdelay3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1020 1840 0 1 {name=lv33 lab=window_delay3}
C {lab_pin.sym} 980 1870 0 0 {name=lv34 lab=window_delay2}
C {lab_pin.sym} 1020 1900 0 1 {name=lv35 lab=vss}
C {lab_pin.sym} 1020 1870 0 1 {name=lv36 lab=vss}
C {pfet.sym} 1200 1750 2 1 {name=Nwindowpa model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 1720 0 1 {name=lv37 lab=vdd}
C {lab_pin.sym} 1220 1750 0 1 {name=lv38 lab=vdd}
C {lab_pin.sym} 1180 1750 0 0 {name=lv39 lab=window_tap}
C {lab_pin.sym} 1220 1780 0 1 {name=lv40 lab=window_mid}
T {NOR, 4-fin series pair and 2-fin pulldowns into 18 hold gates} 1160 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1870 2 1 {name=Nwindowpb model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 1840 0 1 {name=lv41 lab=window_mid}
C {lab_pin.sym} 1220 1870 0 1 {name=lv42 lab=vdd}
C {lab_pin.sym} 1180 1870 0 0 {name=lv43 lab=window_delay3}
C {lab_pin.sym} 1220 1900 0 1 {name=lv44 lab=window}
C {nfet.sym} 1400 1870 0 0 {name=Nwindowna model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1420 1840 0 1 {name=lv45 lab=window}
C {lab_pin.sym} 1380 1870 0 0 {name=lv46 lab=window_tap}
C {lab_pin.sym} 1420 1900 0 1 {name=lv47 lab=vss}
C {lab_pin.sym} 1420 1870 0 1 {name=lv48 lab=vss}
C {nfet.sym} 1600 1870 0 0 {name=Nwindownb model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 1840 0 1 {name=lv49 lab=window}
C {lab_pin.sym} 1580 1870 0 0 {name=lv50 lab=window_delay3}
C {lab_pin.sym} 1620 1900 0 1 {name=lv51 lab=vss}
C {lab_pin.sym} 1620 1870 0 1 {name=lv52 lab=vss}
C {pfet.sym} 1800 1750 2 1 {name=Nwindowbp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 1720 0 1 {name=lv53 lab=vdd}
C {lab_pin.sym} 1820 1750 0 1 {name=lv54 lab=vdd}
C {lab_pin.sym} 1780 1750 0 0 {name=lv55 lab=window}
C {lab_pin.sym} 1820 1780 0 1 {name=lv56 lab=windowb}
T {2 fins into the 18 PMOS hold gates} 1760 1910 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1870 0 0 {name=Nwindowbn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 1840 0 1 {name=lv57 lab=windowb}
C {lab_pin.sym} 1780 1870 0 0 {name=lv58 lab=window}
C {lab_pin.sym} 1820 1900 0 1 {name=lv59 lab=vss}
C {lab_pin.sym} 1820 1870 0 1 {name=lv60 lab=vss}
T {The code is captured just after the output rises and decoded while the hold window is shut} 3400 -100 0 0 0.25 0.25 {}
C {nfet.sym} 3400 0 0 0 {name=Ncodehold0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 -30 0 1 {name=lk1 lab=pi0}
C {lab_pin.sym} 3380 0 0 0 {name=lk2 lab=capture}
C {lab_pin.sym} 3420 30 0 1 {name=lk3 lab=code0_held}
C {lab_pin.sym} 3420 0 0 1 {name=lk4 lab=vss}
T {dynamic capture, refreshed every cycle} 3360 170 0 0 0.2 0.2 {}
C {pfet.sym} 3400 120 2 1 {name=Ncodehold0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 150 0 1 {name=lk5 lab=pi0}
C {lab_pin.sym} 3380 120 0 0 {name=lk6 lab=captureb}
C {lab_pin.sym} 3420 90 0 1 {name=lk7 lab=code0_held}
C {lab_pin.sym} 3420 120 0 1 {name=lk8 lab=vdd}
C {nfet.sym} 3600 0 0 0 {name=Ncodehold1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 -30 0 1 {name=lk9 lab=pi1}
C {lab_pin.sym} 3580 0 0 0 {name=lk10 lab=capture}
C {lab_pin.sym} 3620 30 0 1 {name=lk11 lab=code1_held}
C {lab_pin.sym} 3620 0 0 1 {name=lk12 lab=vss}
C {pfet.sym} 3600 120 2 1 {name=Ncodehold1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 150 0 1 {name=lk13 lab=pi1}
C {lab_pin.sym} 3580 120 0 0 {name=lk14 lab=captureb}
C {lab_pin.sym} 3620 90 0 1 {name=lk15 lab=code1_held}
C {lab_pin.sym} 3620 120 0 1 {name=lk16 lab=vdd}
C {nfet.sym} 3800 0 0 0 {name=Ncodehold2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 -30 0 1 {name=lk17 lab=pi2}
C {lab_pin.sym} 3780 0 0 0 {name=lk18 lab=capture}
C {lab_pin.sym} 3820 30 0 1 {name=lk19 lab=code2_held}
C {lab_pin.sym} 3820 0 0 1 {name=lk20 lab=vss}
C {pfet.sym} 3800 120 2 1 {name=Ncodehold2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 150 0 1 {name=lk21 lab=pi2}
C {lab_pin.sym} 3780 120 0 0 {name=lk22 lab=captureb}
C {lab_pin.sym} 3820 90 0 1 {name=lk23 lab=code2_held}
C {lab_pin.sym} 3820 120 0 1 {name=lk24 lab=vdd}
C {nfet.sym} 4000 0 0 0 {name=Ncodehold3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 -30 0 1 {name=lk25 lab=pi3}
C {lab_pin.sym} 3980 0 0 0 {name=lk26 lab=capture}
C {lab_pin.sym} 4020 30 0 1 {name=lk27 lab=code3_held}
C {lab_pin.sym} 4020 0 0 1 {name=lk28 lab=vss}
C {pfet.sym} 4000 120 2 1 {name=Ncodehold3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 150 0 1 {name=lk29 lab=pi3}
C {lab_pin.sym} 3980 120 0 0 {name=lk30 lab=captureb}
C {lab_pin.sym} 4020 90 0 1 {name=lk31 lab=code3_held}
C {lab_pin.sym} 4020 120 0 1 {name=lk32 lab=vdd}
C {nfet.sym} 4200 0 0 0 {name=Ncodehold4n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4220 -30 0 1 {name=lk33 lab=pi4}
C {lab_pin.sym} 4180 0 0 0 {name=lk34 lab=capture}
C {lab_pin.sym} 4220 30 0 1 {name=lk35 lab=code4_held}
C {lab_pin.sym} 4220 0 0 1 {name=lk36 lab=vss}
C {pfet.sym} 4200 120 2 1 {name=Ncodehold4p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4220 150 0 1 {name=lk37 lab=pi4}
C {lab_pin.sym} 4180 120 0 0 {name=lk38 lab=captureb}
C {lab_pin.sym} 4220 90 0 1 {name=lk39 lab=code4_held}
C {lab_pin.sym} 4220 120 0 1 {name=lk40 lab=vdd}
C {nfet.sym} 4400 0 0 0 {name=Ncodehold5n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4420 -30 0 1 {name=lk41 lab=pi5}
C {lab_pin.sym} 4380 0 0 0 {name=lk42 lab=capture}
C {lab_pin.sym} 4420 30 0 1 {name=lk43 lab=code5_held}
C {lab_pin.sym} 4420 0 0 1 {name=lk44 lab=vss}
C {pfet.sym} 4400 120 2 1 {name=Ncodehold5p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4420 150 0 1 {name=lk45 lab=pi5}
C {lab_pin.sym} 4380 120 0 0 {name=lk46 lab=captureb}
C {lab_pin.sym} 4420 90 0 1 {name=lk47 lab=code5_held}
C {lab_pin.sym} 4420 120 0 1 {name=lk48 lab=vdd}
C {pfet.sym} 3400 400 2 1 {name=Ncode0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 370 0 1 {name=lk49 lab=vdd}
C {lab_pin.sym} 3420 400 0 1 {name=lk50 lab=vdd}
C {lab_pin.sym} 3380 400 0 0 {name=lk51 lab=pi0b}
C {lab_pin.sym} 3420 430 0 1 {name=lk52 lab=code0}
T {static copy of the held bit} 3360 560 0 0 0.2 0.2 {}
C {nfet.sym} 3400 520 0 0 {name=Ncode0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 490 0 1 {name=lk53 lab=code0}
C {lab_pin.sym} 3380 520 0 0 {name=lk54 lab=pi0b}
C {lab_pin.sym} 3420 550 0 1 {name=lk55 lab=vss}
C {lab_pin.sym} 3420 520 0 1 {name=lk56 lab=vss}
C {pfet.sym} 3600 400 2 1 {name=Ncode1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 370 0 1 {name=lk57 lab=vdd}
C {lab_pin.sym} 3620 400 0 1 {name=lk58 lab=vdd}
C {lab_pin.sym} 3580 400 0 0 {name=lk59 lab=pi1b}
C {lab_pin.sym} 3620 430 0 1 {name=lk60 lab=code1}
T {static copy of the held bit} 3560 560 0 0 0.2 0.2 {}
C {nfet.sym} 3600 520 0 0 {name=Ncode1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3620 490 0 1 {name=lk61 lab=code1}
C {lab_pin.sym} 3580 520 0 0 {name=lk62 lab=pi1b}
C {lab_pin.sym} 3620 550 0 1 {name=lk63 lab=vss}
C {lab_pin.sym} 3620 520 0 1 {name=lk64 lab=vss}
C {pfet.sym} 3800 400 2 1 {name=Ncode2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 370 0 1 {name=lk65 lab=vdd}
C {lab_pin.sym} 3820 400 0 1 {name=lk66 lab=vdd}
C {lab_pin.sym} 3780 400 0 0 {name=lk67 lab=pi2b}
C {lab_pin.sym} 3820 430 0 1 {name=lk68 lab=code2}
T {static copy of the held bit} 3760 560 0 0 0.2 0.2 {}
C {nfet.sym} 3800 520 0 0 {name=Ncode2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3820 490 0 1 {name=lk69 lab=code2}
C {lab_pin.sym} 3780 520 0 0 {name=lk70 lab=pi2b}
C {lab_pin.sym} 3820 550 0 1 {name=lk71 lab=vss}
C {lab_pin.sym} 3820 520 0 1 {name=lk72 lab=vss}
C {pfet.sym} 4000 400 2 1 {name=Ncode3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 370 0 1 {name=lk73 lab=vdd}
C {lab_pin.sym} 4020 400 0 1 {name=lk74 lab=vdd}
C {lab_pin.sym} 3980 400 0 0 {name=lk75 lab=pi3b}
C {lab_pin.sym} 4020 430 0 1 {name=lk76 lab=code3}
T {static copy of the held bit} 3960 560 0 0 0.2 0.2 {}
C {nfet.sym} 4000 520 0 0 {name=Ncode3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4020 490 0 1 {name=lk77 lab=code3}
C {lab_pin.sym} 3980 520 0 0 {name=lk78 lab=pi3b}
C {lab_pin.sym} 4020 550 0 1 {name=lk79 lab=vss}
C {lab_pin.sym} 4020 520 0 1 {name=lk80 lab=vss}
C {pfet.sym} 4200 400 2 1 {name=Ncode4p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4220 370 0 1 {name=lk81 lab=vdd}
C {lab_pin.sym} 4220 400 0 1 {name=lk82 lab=vdd}
C {lab_pin.sym} 4180 400 0 0 {name=lk83 lab=pi4b}
C {lab_pin.sym} 4220 430 0 1 {name=lk84 lab=code4}
T {2 fins, drives the four fold muxes} 4160 560 0 0 0.2 0.2 {}
C {nfet.sym} 4200 520 0 0 {name=Ncode4n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4220 490 0 1 {name=lk85 lab=code4}
C {lab_pin.sym} 4180 520 0 0 {name=lk86 lab=pi4b}
C {lab_pin.sym} 4220 550 0 1 {name=lk87 lab=vss}
C {lab_pin.sym} 4220 520 0 1 {name=lk88 lab=vss}
C {pfet.sym} 4400 400 2 1 {name=Ncode5p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4420 370 0 1 {name=lk89 lab=vdd}
C {lab_pin.sym} 4420 400 0 1 {name=lk90 lab=vdd}
C {lab_pin.sym} 4380 400 0 0 {name=lk91 lab=pi5b}
C {lab_pin.sym} 4420 430 0 1 {name=lk92 lab=code5}
T {static copy of the held bit} 4360 560 0 0 0.2 0.2 {}
C {nfet.sym} 4400 520 0 0 {name=Ncode5n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4420 490 0 1 {name=lk93 lab=code5}
C {lab_pin.sym} 4380 520 0 0 {name=lk94 lab=pi5b}
C {lab_pin.sym} 4420 550 0 1 {name=lk95 lab=vss}
C {lab_pin.sym} 4420 520 0 1 {name=lk96 lab=vss}

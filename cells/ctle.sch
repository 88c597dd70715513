v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ctle0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ctle1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ctle2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {res.sym} 0 0 0 0 {name=Rinp value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {input attenuator halves the gate swing} 130 -10 0 0 0.2 0.2 {}
C {res.sym} 500 0 0 0 {name=Rinn value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=gn}
T {input attenuator halves the gate swing} 630 -10 0 0 0.2 0.2 {}
C {res.sym} 1000 0 0 0 {name=Rshunt value="\{2k*rscale\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=gn}
T {4k across the line, so the 100 ohm match holds} 1130 -10 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=Cinp value="\{60f*cscale\}" m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 1500 30 0 0 {name=l8 lab=gp}
T {bypasses the attenuator above 2 GHz} 1630 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=Cinn value="\{60f*cscale\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=gn}
T {bypasses the attenuator above 2 GHz} 130 190 0 0 0.2 0.2 {}
C {res.sym} 500 200 0 0 {name=Rloadp value="\{330*rscale\}" m=1}
C {lab_pin.sym} 500 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 500 230 0 0 {name=l12 lab=outn}
T {0.25 V drop at 0.75 mA} 630 190 0 0 0.2 0.2 {}
C {res.sym} 1000 200 0 0 {name=Rloadn value="\{330*rscale\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1000 230 0 0 {name=l14 lab=outp}
T {0.25 V drop at 0.75 mA} 1130 190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 200 0 0 {name=N1 model=nmos_slvt l=20n nfin=100}
C {lab_pin.sym} 1520 170 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 1480 200 0 0 {name=l16 lab=gp}
C {lab_pin.sym} 1520 230 0 1 {name=l17 lab=sp}
C {lab_pin.sym} 1520 200 0 1 {name=l18 lab=vss}
T {low density for gm at 0.3 V headroom} 1630 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=N2 model=nmos_slvt l=20n nfin=100}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=gn}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=vss}
T {low density for gm at 0.3 V headroom} 130 390 0 0 0.2 0.2 {}
C {res.sym} 500 400 0 0 {name=Rs value="\{800*rscale\}" m=1}
C {lab_pin.sym} 500 370 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 500 430 0 0 {name=l24 lab=sn}
T {sets the DC gain and the top boost} 630 390 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=Cfixed value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 1000 430 0 0 {name=l26 lab=sn}
T {boost at code 0} 1130 390 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=C0p value="\{32f*cscale\}" m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 1500 430 0 0 {name=l28 lab=m0p}
T {16 fF differential per step} 1630 390 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N0p model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=m0p}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=ctle0}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vss}
T {switch well below 1/wC at 8 GHz} 130 590 0 0 0.2 0.2 {}
C {capa.sym} 500 600 0 0 {name=C0n value="\{32f*cscale\}" m=1}
C {lab_pin.sym} 500 570 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 500 630 0 0 {name=l34 lab=m0n}
T {16 fF differential per step} 630 590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 600 0 0 {name=N0n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 570 0 1 {name=l35 lab=m0n}
C {lab_pin.sym} 980 600 0 0 {name=l36 lab=ctle0}
C {lab_pin.sym} 1020 630 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l38 lab=vss}
T {switch well below 1/wC at 8 GHz} 1130 590 0 0 0.2 0.2 {}
C {capa.sym} 1500 600 0 0 {name=C1p value="\{64f*cscale\}" m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l39 lab=sp}
C {lab_pin.sym} 1500 630 0 0 {name=l40 lab=m1p}
T {twice bit 0} 1630 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=N1p model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 770 0 1 {name=l41 lab=m1p}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=ctle1}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
T {twice bit 0} 130 790 0 0 0.2 0.2 {}
C {capa.sym} 500 800 0 0 {name=C1n value="\{64f*cscale\}" m=1}
C {lab_pin.sym} 500 770 0 0 {name=l45 lab=sn}
C {lab_pin.sym} 500 830 0 0 {name=l46 lab=m1n}
T {twice bit 0} 630 790 0 0 0.2 0.2 {}
C {nfet.sym} 1000 800 0 0 {name=N1n model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1020 770 0 1 {name=l47 lab=m1n}
C {lab_pin.sym} 980 800 0 0 {name=l48 lab=ctle1}
C {lab_pin.sym} 1020 830 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l50 lab=vss}
T {twice bit 0} 1130 790 0 0 0.2 0.2 {}
C {capa.sym} 1500 800 0 0 {name=C2p value="\{128f*cscale\}" m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 1500 830 0 0 {name=l52 lab=m2p}
T {four times bit 0} 1630 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=N2p model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 970 0 1 {name=l53 lab=m2p}
C {lab_pin.sym} -20 1000 0 0 {name=l54 lab=ctle2}
C {lab_pin.sym} 20 1030 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l56 lab=vss}
T {four times bit 0} 130 990 0 0 0.2 0.2 {}
C {capa.sym} 500 1000 0 0 {name=C2n value="\{128f*cscale\}" m=1}
C {lab_pin.sym} 500 970 0 0 {name=l57 lab=sn}
C {lab_pin.sym} 500 1030 0 0 {name=l58 lab=m2n}
T {four times bit 0} 630 990 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1000 0 0 {name=N2n model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1020 970 0 1 {name=l59 lab=m2n}
C {lab_pin.sym} 980 1000 0 0 {name=l60 lab=ctle2}
C {lab_pin.sym} 1020 1030 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l62 lab=vss}
T {four times bit 0} 1130 990 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1000 0 0 {name=Ntailp model=nmos_slvt l=20n nfin=113}
C {lab_pin.sym} 1520 970 0 1 {name=l63 lab=sp}
C {lab_pin.sym} 1480 1000 0 0 {name=l64 lab=ibias}
C {lab_pin.sym} 1520 1030 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l66 lab=vss}
T {0.75 mA split tail} 1630 990 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Ntailn model=nmos_slvt l=20n nfin=113}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=sn}
C {lab_pin.sym} -20 1200 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 20 1230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l70 lab=vss}
T {0.75 mA split tail} 130 1190 0 0 0.2 0.2 {}
C {nfet.sym} 500 1200 0 0 {name=Nbias model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 1170 0 1 {name=l71 lab=ibias}
C {lab_pin.sym} 480 1200 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 520 1230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l74 lab=vss}
T {takes the 20 uA reference} 630 1190 0 0 0.2 0.2 {}

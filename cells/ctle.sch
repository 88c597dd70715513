v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1480 -320 0 0 {name=p1 lab=inp}
C {ipin.sym} -1480 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -1480 -240 0 0 {name=p3 lab=outp}
C {opin.sym} -1480 -200 0 0 {name=p4 lab=outn}
C {ipin.sym} -1480 -160 0 0 {name=p5 lab=ctle0}
C {ipin.sym} -1480 -120 0 0 {name=p6 lab=ctle1}
C {ipin.sym} -1480 -80 0 0 {name=p7 lab=ctle2}
C {ipin.sym} -1480 -40 0 0 {name=p8 lab=ibias}
C {iopin.sym} -1480 0 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1480 40 0 0 {name=p10 lab=vss}
C {res.sym} -760 -240 0 0 {name=Rinp value="\{1k*rscale\}" m=1}
C {lab_pin.sym} -1000 -330 0 0 {name=l1 lab=vdd}
T {0.25 V drop at 0.75 mA} -1020 -310 0 1 0.2 0.2 {}
C {res.sym} 760 -240 0 1 {name=Rinn value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l2 lab=vdd}
T {0.25 V drop at 0.75 mA} 1020 -310 0 0 0.2 0.2 {}
N -1000 -270 -1000 -230 {lab=outn}
N -1000 -230 -1000 -190 {lab=outn}
N -1000 -230 -1100 -230 {lab=outn}
C {lab_pin.sym} -1100 -230 0 0 {name=l3 lab=outn}
N 1000 -270 1000 -230 {lab=outp}
N 1000 -230 1000 -190 {lab=outp}
N 1000 -230 1100 -230 {lab=outp}
C {lab_pin.sym} 1100 -230 0 1 {name=l4 lab=outp}
C {res.sym} 0 -160 3 0 {name=Rshunt value="\{2k*rscale\}" m=1}
C {lab_pin.sym} -1000 -160 0 0 {name=l5 lab=vss}
T {low density for gm at 0.3 V headroom} -1120 -170 0 1 0.2 0.2 {}
C {capa.sym} -520 -240 0 0 {name=Cinp value="\{60f*cscale\}" m=1}
C {lab_pin.sym} 1000 -160 0 1 {name=l6 lab=vss}
T {low density for gm at 0.3 V headroom} 1120 -170 0 0 0.2 0.2 {}
C {capa.sym} 520 -240 0 1 {name=Cinn value="\{60f*cscale\}" m=1}
T {input attenuator halves the gate swing} -780 -250 0 1 0.2 0.2 {}
C {res.sym} -1000 -300 0 0 {name=Rloadp value="\{330*rscale\}" m=1}
T {bypasses the attenuator above 2 GHz} -430 -250 0 0 0.2 0.2 {}
N -760 -270 -640 -270 {lab=inp}
N -640 -270 -520 -270 {lab=inp}
N -640 -270 -640 -320 {lab=inp}
C {lab_pin.sym} -640 -320 0 0 {name=l7 lab=inp}
N -760 -210 -640 -210 {lab=gp}
N -640 -210 -520 -210 {lab=gp}
N -640 -210 -640 -160 {lab=gp}
C {lab_wire.sym} -820 -160 0 0 {name=l8 lab=gp}
C {res.sym} 1000 -300 0 1 {name=Rloadn value="\{330*rscale\}" m=1}
T {input attenuator halves the gate swing} 780 -250 0 0 0.2 0.2 {}
C {nfet.sym} -980 -160 0 1 {name=N1 model=nmos_slvt l=20n nfin=100}
T {bypasses the attenuator above 2 GHz} 430 -250 0 1 0.2 0.2 {}
N 760 -270 640 -270 {lab=inn}
N 640 -270 520 -270 {lab=inn}
N 640 -270 640 -320 {lab=inn}
C {lab_pin.sym} 640 -320 0 1 {name=l9 lab=inn}
N 760 -210 640 -210 {lab=gn}
N 640 -210 520 -210 {lab=gn}
N 640 -210 640 -160 {lab=gn}
C {lab_wire.sym} 820 -160 0 1 {name=l10 lab=gn}
N -960 -160 -640 -160 {lab=gp}
N -640 -160 -30 -160 {lab=gp}
N 960 -160 640 -160 {lab=gn}
N 640 -160 30 -160 {lab=gn}
C {nfet.sym} 980 -160 0 0 {name=N2 model=nmos_slvt l=20n nfin=100}
T {4k across the line, so the 100 ohm match holds} -122 -145 0 0 0.2 0.2 {}
N -1000 -130 -1000 0 {lab=sp}
N -1000 0 -1000 290 {lab=sp}
N -1000 0 -880 0 {lab=sp}
N -880 0 -600 0 {lab=sp}
N -600 0 -320 0 {lab=sp}
N -320 0 -100 0 {lab=sp}
N -100 0 -30 0 {lab=sp}
N -100 0 -100 80 {lab=sp}
N -100 80 -30 80 {lab=sp}
C {lab_wire.sym} -940 0 0 0 {name=l11 lab=sp}
N 1000 -130 1000 0 {lab=sn}
N 1000 0 1000 290 {lab=sn}
N 1000 0 880 0 {lab=sn}
N 880 0 600 0 {lab=sn}
N 600 0 320 0 {lab=sn}
N 320 0 100 0 {lab=sn}
N 100 0 30 0 {lab=sn}
N 100 0 100 80 {lab=sn}
N 100 80 30 80 {lab=sn}
C {lab_wire.sym} 940 0 0 1 {name=l12 lab=sn}
C {res.sym} 0 0 3 0 {name=Rs value="\{800*rscale\}" m=1}
T {sets the DC gain and the top boost} -90 -100 0 0 0.2 0.2 {}
C {capa.sym} 0 80 3 1 {name=Cfixed value="\{10f*cscale\}" m=1}
T {boost at code 0} -40 165 0 0 0.2 0.2 {}
N -880 0 -880 30 {lab=sp}
C {capa.sym} -880 60 0 0 {name=C0p value="\{32f*cscale\}" m=1}
T {16 fF differential per step} -775 50 0 0 0.2 0.2 {}
N -880 90 -880 140 {lab=m0p}
C {lab_wire.sym} -880 115 0 0 {name=l13 lab=m0p}
C {nfet.sym} -900 170 0 0 {name=N0p model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -920 170 0 0 {name=l14 lab=ctle0}
C {lab_pin.sym} -880 200 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -880 170 0 1 {name=l16 lab=vss}
T {switch well below 1/wC at 8 GHz} -855 200 0 0 0.2 0.2 {}
N -600 0 -600 30 {lab=sp}
C {capa.sym} 880 60 0 1 {name=C0n value="\{32f*cscale\}" m=1}
T {twice bit 0} -495 50 0 0 0.2 0.2 {}
N -600 90 -600 140 {lab=m1p}
C {lab_wire.sym} -600 115 0 0 {name=l17 lab=m1p}
C {nfet.sym} 900 170 0 1 {name=N0n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -640 170 0 0 {name=l18 lab=ctle1}
C {lab_pin.sym} -600 200 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -600 170 0 1 {name=l20 lab=vss}
T {twice bit 0} -575 200 0 0 0.2 0.2 {}
N -320 0 -320 30 {lab=sp}
C {capa.sym} -600 60 0 0 {name=C1p value="\{64f*cscale\}" m=1}
T {four times bit 0} -215 50 0 0 0.2 0.2 {}
N -320 90 -320 140 {lab=m2p}
C {lab_wire.sym} -320 115 0 0 {name=l21 lab=m2p}
C {nfet.sym} -620 170 0 0 {name=N1p model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} -360 170 0 0 {name=l22 lab=ctle2}
C {lab_pin.sym} -320 200 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -320 170 0 1 {name=l24 lab=vss}
T {four times bit 0} -295 200 0 0 0.2 0.2 {}
N 880 0 880 30 {lab=sn}
C {capa.sym} 600 60 0 1 {name=C1n value="\{64f*cscale\}" m=1}
T {16 fF differential per step} 775 50 0 1 0.2 0.2 {}
N 880 90 880 140 {lab=m0n}
C {lab_wire.sym} 880 115 0 1 {name=l25 lab=m0n}
C {nfet.sym} 620 170 0 1 {name=N1n model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 920 170 0 1 {name=l26 lab=ctle0}
C {lab_pin.sym} 880 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 880 170 0 0 {name=l28 lab=vss}
T {switch well below 1/wC at 8 GHz} 855 200 0 1 0.2 0.2 {}
N 600 0 600 30 {lab=sn}
C {capa.sym} -320 60 0 0 {name=C2p value="\{128f*cscale\}" m=1}
T {twice bit 0} 495 50 0 1 0.2 0.2 {}
N 600 90 600 140 {lab=m1n}
C {lab_wire.sym} 600 115 0 1 {name=l29 lab=m1n}
C {nfet.sym} -340 170 0 0 {name=N2p model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 640 170 0 1 {name=l30 lab=ctle1}
C {lab_pin.sym} 600 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 600 170 0 0 {name=l32 lab=vss}
T {twice bit 0} 575 200 0 1 0.2 0.2 {}
N 320 0 320 30 {lab=sn}
C {capa.sym} 320 60 0 1 {name=C2n value="\{128f*cscale\}" m=1}
T {four times bit 0} 215 50 0 1 0.2 0.2 {}
N 320 90 320 140 {lab=m2n}
C {lab_wire.sym} 320 115 0 1 {name=l33 lab=m2n}
C {nfet.sym} 340 170 0 1 {name=N2n model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 360 170 0 1 {name=l34 lab=ctle2}
C {lab_pin.sym} 320 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l36 lab=vss}
T {four times bit 0} 295 200 0 1 0.2 0.2 {}
C {nfet.sym} -980 320 0 1 {name=Ntailp model=nmos_slvt l=20n nfin=113}
C {lab_pin.sym} -1000 350 0 0 {name=l37 lab=vss}
C {lab_pin.sym} -1000 320 0 0 {name=l38 lab=vss}
T {0.75 mA split tail} -1120 310 0 1 0.2 0.2 {}
C {nfet.sym} 980 320 0 0 {name=Ntailn model=nmos_slvt l=20n nfin=113}
C {lab_pin.sym} 1000 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 320 0 1 {name=l40 lab=vss}
T {0.75 mA split tail} 1120 310 0 0 0.2 0.2 {}
N -960 320 -40 320 {lab=ibias}
N -40 320 0 320 {lab=ibias}
N 0 320 960 320 {lab=ibias}
N 0 320 0 360 {lab=ibias}
N -40 320 -40 390 {lab=ibias}
N 0 320 0 260 {lab=ibias}
C {lab_pin.sym} 0 260 0 0 {name=l41 lab=ibias}
C {nfet.sym} -20 390 0 0 {name=Nbias model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 0 420 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 0 390 0 1 {name=l43 lab=vss}
T {takes the 20 uA reference} 110 380 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckip}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckin}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ckqp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ckqn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 200 0 0 {name=p6 lab=ip}
C {opin.sym} -400 240 0 0 {name=p7 lab=in}
C {opin.sym} -400 280 0 0 {name=p8 lab=qp}
C {opin.sym} -400 320 0 0 {name=p9 lab=qn}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nbias model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {mirror diode, 10 uA a fin} 130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 500 0 0 0 {name=Ntaili model=nmos_slvt l=20n nfin=47}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=taili}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {I tail near 0.43 mA} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Ntailq model=nmos_slvt l=20n nfin=47}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=tailq}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {Q tail near 0.43 mA} 1130 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=Nipair model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=in}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ckip}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=taili}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {switches fully on 300 mV} 1630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Ninpair model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=ip}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ckin}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=taili}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {switches fully on 300 mV} 130 190 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=Nqpair model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=qn}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=ckqp}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=tailq}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vss}
T {matches the I pair} 630 190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 200 0 0 {name=Nqnpair model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=qp}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=ckqn}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=tailq}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
T {matches the I pair} 1130 190 0 0 0.2 0.2 {}
C {res.sym} 1500 200 0 0 {name=Rip value="\{800*rscale\}" m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1500 230 0 0 {name=l30 lab=ip}
T {0.33 V drop, 0.54 V common mode} 1630 190 0 0 0.2 0.2 {}
C {res.sym} 0 400 0 0 {name=Rin value="\{800*rscale\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l32 lab=in}
T {0.33 V drop, 0.54 V common mode} 130 390 0 0 0.2 0.2 {}
C {res.sym} 500 400 0 0 {name=Rqp value="\{800*rscale\}" m=1}
C {lab_pin.sym} 500 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 500 430 0 0 {name=l34 lab=qp}
T {0.33 V drop, 0.54 V common mode} 630 390 0 0 0.2 0.2 {}
C {res.sym} 1000 400 0 0 {name=Rqn value="\{800*rscale\}" m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1000 430 0 0 {name=l36 lab=qn}
T {0.33 V drop, 0.54 V common mode} 1130 390 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=Cip value="\{40f*cscale\}" m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l37 lab=ip}
C {lab_pin.sym} 1500 430 0 0 {name=l38 lab=vss}
T {with the pi mux load, 38 ps rise at ff} 1630 390 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cin value="\{40f*cscale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=in}
C {lab_pin.sym} 0 630 0 0 {name=l40 lab=vss}
T {with the pi mux load, 38 ps rise at ff} 130 590 0 0 0.2 0.2 {}
C {capa.sym} 500 600 0 0 {name=Cqp value="\{40f*cscale\}" m=1}
C {lab_pin.sym} 500 570 0 0 {name=l41 lab=qp}
C {lab_pin.sym} 500 630 0 0 {name=l42 lab=vss}
T {with the pi mux load, 38 ps rise at ff} 630 590 0 0 0.2 0.2 {}
C {capa.sym} 1000 600 0 0 {name=Cqn value="\{40f*cscale\}" m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l43 lab=qn}
C {lab_pin.sym} 1000 630 0 0 {name=l44 lab=vss}
T {with the pi mux load, 38 ps rise at ff} 1130 590 0 0 0.2 0.2 {}

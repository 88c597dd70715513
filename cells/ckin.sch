v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -140 0 0 {name=p1 lab=ckip}
C {ipin.sym} -1400 -100 0 0 {name=p2 lab=ckin}
C {ipin.sym} -1400 -60 0 0 {name=p3 lab=ckqp}
C {ipin.sym} -1400 -20 0 0 {name=p4 lab=ckqn}
C {ipin.sym} -1400 20 0 0 {name=p5 lab=ibias}
C {opin.sym} -1400 60 0 0 {name=p6 lab=ip}
C {opin.sym} -1400 100 0 0 {name=p7 lab=in}
C {opin.sym} -1400 140 0 0 {name=p8 lab=qp}
C {opin.sym} -1400 180 0 0 {name=p9 lab=qn}
C {iopin.sym} -1400 220 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1400 260 0 0 {name=p11 lab=vss}
C {nfet.sym} -20 160 0 0 {name=Nbias model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -730 -130 0 0 {name=l1 lab=vdd}
T {0.33 V drop, 0.54 V common mode} -750 -110 0 1 0.2 0.2 {}
N -730 -70 -730 -50 {lab=in}
N -730 -50 -730 -30 {lab=in}
N -730 -50 -920 -50 {lab=in}
N -920 -50 -1000 -50 {lab=in}
C {lab_pin.sym} -1000 -50 0 0 {name=l2 lab=in}
C {nfet.sym} -620 160 0 0 {name=Ntaili model=nmos_slvt l=20n nfin=47}
C {lab_pin.sym} -920 10 0 0 {name=l3 lab=vss}
T {with the pi mux load, 41 ps rise at ff} -940 -20 0 1 0.2 0.2 {}
C {nfet.sym} 580 160 0 0 {name=Ntailq model=nmos_slvt l=20n nfin=47}
C {lab_pin.sym} -770 0 0 0 {name=l4 lab=ckip}
C {lab_pin.sym} -730 0 0 1 {name=l5 lab=vss}
T {switches fully on 300 mV} -760 15 0 1 0.2 0.2 {}
C {nfet.sym} -750 0 0 0 {name=Nipair model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} -470 -130 0 1 {name=l6 lab=vdd}
T {0.33 V drop, 0.54 V common mode} -450 -110 0 0 0.2 0.2 {}
N -470 -70 -470 -50 {lab=ip}
N -470 -50 -470 -30 {lab=ip}
N -470 -50 -280 -50 {lab=ip}
N -280 -50 -200 -50 {lab=ip}
C {lab_pin.sym} -200 -50 0 1 {name=l7 lab=ip}
C {nfet.sym} -450 0 0 1 {name=Ninpair model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} -280 10 0 0 {name=l8 lab=vss}
T {with the pi mux load, 41 ps rise at ff} -265 15 0 0 0.2 0.2 {}
C {nfet.sym} 450 0 0 0 {name=Nqpair model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} -430 0 0 1 {name=l9 lab=ckin}
C {lab_pin.sym} -470 0 0 0 {name=l10 lab=vss}
T {switches fully on 300 mV} -440 15 0 0 0.2 0.2 {}
N -730 30 -730 80 {lab=taili}
N -730 80 -600 80 {lab=taili}
N -600 80 -470 80 {lab=taili}
N -470 80 -470 30 {lab=taili}
N -600 80 -600 130 {lab=taili}
C {lab_wire.sym} -650 80 0 0 {name=l11 lab=taili}
C {nfet.sym} 750 0 0 1 {name=Nqnpair model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} -600 190 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -600 160 0 1 {name=l13 lab=vss}
T {I tail near 0.43 mA} -490 150 0 0 0.2 0.2 {}
C {res.sym} -470 -100 0 1 {name=Rip value="\{800*rscale\}" m=1}
C {lab_pin.sym} 470 -130 0 0 {name=l14 lab=vdd}
T {0.33 V drop, 0.54 V common mode} 450 -110 0 1 0.2 0.2 {}
N 470 -70 470 -50 {lab=qn}
N 470 -50 470 -30 {lab=qn}
N 470 -50 280 -50 {lab=qn}
N 280 -50 200 -50 {lab=qn}
C {lab_pin.sym} 200 -50 0 0 {name=l15 lab=qn}
C {res.sym} -730 -100 0 0 {name=Rin value="\{800*rscale\}" m=1}
C {lab_pin.sym} 280 10 0 0 {name=l16 lab=vss}
T {with the pi mux load, 41 ps rise at ff} 260 -20 0 1 0.2 0.2 {}
C {res.sym} 730 -100 0 1 {name=Rqp value="\{800*rscale\}" m=1}
C {lab_pin.sym} 430 0 0 0 {name=l17 lab=ckqp}
C {lab_pin.sym} 470 0 0 1 {name=l18 lab=vss}
T {matches the I pair} 440 15 0 1 0.2 0.2 {}
C {res.sym} 470 -100 0 0 {name=Rqn value="\{800*rscale\}" m=1}
C {lab_pin.sym} 730 -130 0 1 {name=l19 lab=vdd}
T {0.33 V drop, 0.54 V common mode} 750 -110 0 0 0.2 0.2 {}
N 730 -70 730 -50 {lab=qp}
N 730 -50 730 -30 {lab=qp}
N 730 -50 920 -50 {lab=qp}
N 920 -50 1000 -50 {lab=qp}
C {lab_pin.sym} 1000 -50 0 1 {name=l20 lab=qp}
C {capa.sym} -280 -20 0 0 {name=Cip value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 920 10 0 0 {name=l21 lab=vss}
T {with the pi mux load, 41 ps rise at ff} 935 15 0 0 0.2 0.2 {}
C {capa.sym} -920 -20 0 0 {name=Cin value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 770 0 0 1 {name=l22 lab=ckqn}
C {lab_pin.sym} 730 0 0 0 {name=l23 lab=vss}
T {matches the I pair} 760 15 0 0 0.2 0.2 {}
N 470 30 470 80 {lab=tailq}
N 470 80 600 80 {lab=tailq}
N 600 80 730 80 {lab=tailq}
N 730 80 730 30 {lab=tailq}
N 600 80 600 130 {lab=tailq}
C {lab_wire.sym} 550 80 0 0 {name=l24 lab=tailq}
C {capa.sym} 920 -20 0 0 {name=Cqp value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 600 190 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 600 160 0 1 {name=l26 lab=vss}
T {Q tail near 0.43 mA} 710 150 0 0 0.2 0.2 {}
C {capa.sym} 280 -20 0 0 {name=Cqn value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 190 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 0 160 0 1 {name=l28 lab=vss}
T {mirror diode, 10 uA a fin} 105 150 0 0 0.2 0.2 {}
N 0 130 0 100 {lab=ibias}
N 0 100 -40 100 {lab=ibias}
N -40 100 -40 160 {lab=ibias}
N -40 100 -100 100 {lab=ibias}
C {lab_pin.sym} -100 100 0 0 {name=l29 lab=ibias}
N -40 160 -40 240 {lab=ibias}
N -640 160 -640 240 {lab=ibias}
N 560 160 560 240 {lab=ibias}
N -640 240 -40 240 {lab=ibias}
N -40 240 560 240 {lab=ibias}

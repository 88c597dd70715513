v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trkb}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Npassnp model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {with the PMOS, about 5 ps at ss for the shorter track} 130 -10 0 0 0.2 0.2 {}
C {pfet.sym} 500 0 0 0 {name=Npasspp model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=trkb}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {conducts at mid-supply at ss} 630 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Ndummynp model=nmos_slvt l=20n nfin=9}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=trkb}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {half size, cancels NMOS charge} 1130 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=Ndummypp model=pmos_slvt l=20n nfin=9}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=trk}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
T {half size, cancels PMOS charge} 1630 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=Choldp value="\{7f*cscale\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=vss}
T {10 fF with three slicer pairs} 130 190 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=Npassnn model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 520 170 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 480 200 0 0 {name=l20 lab=trk}
C {lab_pin.sym} 520 230 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 520 200 0 1 {name=l22 lab=vss}
T {matches Npassnp} 630 190 0 0 0.2 0.2 {}
C {pfet.sym} 1000 200 0 0 {name=Npasspn model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 1020 170 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 980 200 0 0 {name=l24 lab=trkb}
C {lab_pin.sym} 1020 230 0 1 {name=l25 lab=inn}
C {lab_pin.sym} 1020 200 0 1 {name=l26 lab=vdd}
T {matches Npasspp} 1130 190 0 0 0.2 0.2 {}
C {nfet.sym} 1500 200 0 0 {name=Ndummynn model=nmos_slvt l=20n nfin=9}
C {lab_pin.sym} 1520 170 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 1480 200 0 0 {name=l28 lab=trkb}
C {lab_pin.sym} 1520 230 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1520 200 0 1 {name=l30 lab=vss}
T {matches Ndummynp} 1630 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=Ndummypn model=pmos_slvt l=20n nfin=9}
C {lab_pin.sym} 20 370 0 1 {name=l31 lab=outn}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=trk}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=vdd}
T {matches Ndummypp} 130 390 0 0 0.2 0.2 {}
C {capa.sym} 500 400 0 0 {name=Choldn value="\{7f*cscale\}" m=1}
C {lab_pin.sym} 500 370 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 500 430 0 0 {name=l36 lab=vss}
T {matches Choldp} 630 390 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1300 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -1300 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -1300 -40 0 0 {name=p3 lab=trk}
C {ipin.sym} -1300 0 0 0 {name=p4 lab=trkb}
C {opin.sym} -1300 40 0 0 {name=p5 lab=outp}
C {opin.sym} -1300 80 0 0 {name=p6 lab=outn}
C {iopin.sym} -1300 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1300 160 0 0 {name=p8 lab=vss}
N -450 -80 -450 -130 {lab=inp}
C {lab_pin.sym} -450 -130 0 0 {name=l1 lab=inp}
N -600 -30 -600 -80 {lab=inp}
N -600 -80 -450 -80 {lab=inp}
N -450 -80 -300 -80 {lab=inp}
N -300 -80 -300 -30 {lab=inp}
C {nfet.sym} -620 0 2 1 {name=Npassnp model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} -640 0 0 0 {name=l2 lab=trk}
C {lab_pin.sym} -600 0 0 1 {name=l3 lab=vss}
T {with the PMOS, about 5 ps at ss for the shorter track} -650 -40 0 1 0.2 0.2 {}
C {pfet.sym} -280 0 2 0 {name=Npasspp model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} -260 0 0 1 {name=l4 lab=trkb}
C {lab_pin.sym} -300 0 0 0 {name=l5 lab=vdd}
T {conducts at mid-supply at ss} -210 -10 0 0 0.2 0.2 {}
N -600 30 -600 80 {lab=outp}
N -600 80 -450 80 {lab=outp}
N -450 80 -300 80 {lab=outp}
N -300 80 -300 30 {lab=outp}
N -450 80 -450 160 {lab=outp}
N -850 160 -750 160 {lab=outp}
N -750 160 -600 160 {lab=outp}
N -600 160 -450 160 {lab=outp}
N -450 160 -300 160 {lab=outp}
C {lab_pin.sym} -850 160 0 0 {name=l6 lab=outp}
N -600 160 -600 200 {lab=outp}
C {nfet.sym} -620 230 0 0 {name=Ndummynp model=nmos_slvt l=20n nfin=9}
C {lab_pin.sym} -640 230 0 0 {name=l7 lab=trkb}
C {lab_pin.sym} -600 260 0 0 {name=l8 lab=outp}
C {lab_pin.sym} -600 230 0 1 {name=l9 lab=vss}
T {half size, cancels NMOS charge} -595 275 0 0 0.2 0.2 {}
N -300 160 -300 200 {lab=outp}
C {pfet.sym} -280 230 0 1 {name=Ndummypp model=pmos_slvt l=20n nfin=9}
C {lab_pin.sym} -260 230 0 1 {name=l10 lab=trk}
C {lab_pin.sym} -300 260 0 1 {name=l11 lab=outp}
C {lab_pin.sym} -300 230 0 0 {name=l12 lab=vdd}
T {half size, cancels PMOS charge} -295 275 0 0 0.2 0.2 {}
C {capa.sym} -750 190 0 0 {name=Choldp value="\{7f*cscale\}" m=1}
C {lab_pin.sym} -750 220 0 0 {name=l13 lab=vss}
T {10 fF with three slicer pairs} -770 185 0 1 0.2 0.2 {}
N 450 -80 450 -130 {lab=inn}
C {lab_pin.sym} 450 -130 0 1 {name=l14 lab=inn}
N 600 -30 600 -80 {lab=inn}
N 600 -80 450 -80 {lab=inn}
N 450 -80 300 -80 {lab=inn}
N 300 -80 300 -30 {lab=inn}
C {nfet.sym} 620 0 2 0 {name=Npassnn model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 640 0 0 1 {name=l15 lab=trk}
C {lab_pin.sym} 600 0 0 0 {name=l16 lab=vss}
T {matches Npassnp} 650 -40 0 0 0.2 0.2 {}
C {pfet.sym} 280 0 2 1 {name=Npasspn model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 260 0 0 0 {name=l17 lab=trkb}
C {lab_pin.sym} 300 0 0 1 {name=l18 lab=vdd}
T {matches Npasspp} 210 -10 0 1 0.2 0.2 {}
N 600 30 600 80 {lab=outn}
N 600 80 450 80 {lab=outn}
N 450 80 300 80 {lab=outn}
N 300 80 300 30 {lab=outn}
N 450 80 450 160 {lab=outn}
N 850 160 750 160 {lab=outn}
N 750 160 600 160 {lab=outn}
N 600 160 450 160 {lab=outn}
N 450 160 300 160 {lab=outn}
C {lab_pin.sym} 850 160 0 1 {name=l19 lab=outn}
N 600 160 600 200 {lab=outn}
C {nfet.sym} 620 230 0 1 {name=Ndummynn model=nmos_slvt l=20n nfin=9}
C {lab_pin.sym} 640 230 0 1 {name=l20 lab=trkb}
C {lab_pin.sym} 600 260 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 600 230 0 0 {name=l22 lab=vss}
T {matches Ndummynp} 595 275 0 1 0.2 0.2 {}
N 300 160 300 200 {lab=outn}
C {pfet.sym} 280 230 0 0 {name=Ndummypn model=pmos_slvt l=20n nfin=9}
C {lab_pin.sym} 260 230 0 0 {name=l23 lab=trk}
C {lab_pin.sym} 300 260 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 300 230 0 1 {name=l25 lab=vdd}
T {matches Ndummypp} 295 275 0 1 0.2 0.2 {}
C {capa.sym} 750 190 0 1 {name=Choldn value="\{7f*cscale\}" m=1}
C {lab_pin.sym} 750 220 0 1 {name=l26 lab=vss}
T {matches Choldp} 770 185 0 0 0.2 0.2 {}

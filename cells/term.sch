v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=rxp}
C {ipin.sym} -400 -80 0 0 {name=p2 lab=rxn}
C {opin.sym} -400 -40 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p5 lab=vss}
C {res.sym} -100 0 3 0 {name=Rp value="\{50*rscale\}" m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l5 lab=vdd}
T {divider sets vcm at 5/7 of vdd} -20 -110 0 1 0.2 0.2 {}
C {res.sym} 100 0 1 1 {name=Rn value="\{50*rscale\}" m=1}
C {lab_pin.sym} -130 0 0 0 {name=l1 lab=rxp}
T {half of 100 ohm differential} -70 15 0 1 0.2 0.2 {}
C {res.sym} 0 -100 0 0 {name=Rtop value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 130 0 0 1 {name=l3 lab=rxn}
T {half of 100 ohm differential} 70 15 0 0 0.2 0.2 {}
C {res.sym} 0 100 0 0 {name=Rbottom value="\{25k*rscale\}" m=1}
C {lab_pin.sym} 0 130 0 0 {name=l8 lab=vss}
T {20 uA through the divider} -20 90 0 1 0.2 0.2 {}
C {capa.sym} 120 100 0 0 {name=Cdecap value="\{2p*cscale\}" m=1}
C {lab_pin.sym} 120 130 0 0 {name=l10 lab=vss}
T {holds vcm against the common mode} 220 90 0 0 0.2 0.2 {}
N 0 -70 0 0 {lab=vcm}
N -70 0 0 0 {lab=vcm}
N 0 0 70 0 {lab=vcm}
N 0 0 0 40 {lab=vcm}
N 0 40 0 70 {lab=vcm}
N 0 40 120 40 {lab=vcm}
N 120 40 120 70 {lab=vcm}
N 120 40 220 40 {lab=vcm}
C {lab_pin.sym} 220 40 0 1 {name=l2 lab=vcm}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rxp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rxn}
C {opin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {res.sym} 0 0 0 0 {name=Rp value="\{50*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rxp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
T {half of 100 ohm differential} 130 -10 0 0 0.2 0.2 {}
C {res.sym} 500 0 0 0 {name=Rn value="\{50*rscale\}" m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=rxn}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=vcm}
T {half of 100 ohm differential} 630 -10 0 0 0.2 0.2 {}
C {res.sym} 1000 0 0 0 {name=Rtop value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=vcm}
T {divider sets vcm at 5/7 of vdd} 1130 -10 0 0 0.2 0.2 {}
C {res.sym} 1500 0 0 0 {name=Rbottom value="\{25k*rscale\}" m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 1500 30 0 0 {name=l8 lab=vss}
T {20 uA through the divider} 1630 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=Cdecap value="\{2p*cscale\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=vss}
T {holds vcm against the common mode} 130 190 0 0 0.2 0.2 {}

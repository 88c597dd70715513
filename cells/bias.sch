v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ictle}
C {opin.sym} -400 40 0 0 {name=p2 lab=ivga}
C {opin.sym} -400 80 0 0 {name=p3 lab=irefdac}
C {opin.sym} -400 120 0 0 {name=p4 lab=ickin}
C {opin.sym} -400 160 0 0 {name=p5 lab=ipi}
C {opin.sym} -400 200 0 0 {name=p6 lab=ickbuf}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nref model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {diode sets 20 uA with Rref} 130 -10 0 0 0.2 0.2 {}
C {res.sym} 500 0 0 0 {name=Rref value="\{21k*rscale\}" m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=vss}
T {sets the reference current} 630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1000 0 0 0 {name=Nctle model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 lab=ictle}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vdd}
T {1:1 copy for ctle} 1130 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=Nvga model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1520 -30 0 1 {name=l11 lab=ivga}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=ref}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l14 lab=vdd}
T {1:1 copy for vga} 1630 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=Nrefdac model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=irefdac}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=ref}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=vdd}
T {1:1 copy for refdac} 130 190 0 0 0.2 0.2 {}
C {pfet.sym} 500 200 0 0 {name=Nckin model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 520 170 0 1 {name=l19 lab=ickin}
C {lab_pin.sym} 480 200 0 0 {name=l20 lab=ref}
C {lab_pin.sym} 520 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 520 200 0 1 {name=l22 lab=vdd}
T {1:1 copy for ckin} 630 190 0 0 0.2 0.2 {}
C {pfet.sym} 1000 200 0 0 {name=Npi model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1020 170 0 1 {name=l23 lab=ipi}
C {lab_pin.sym} 980 200 0 0 {name=l24 lab=ref}
C {lab_pin.sym} 1020 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l26 lab=vdd}
T {1:1 copy for pi} 1130 190 0 0 0.2 0.2 {}
C {pfet.sym} 1500 200 0 0 {name=Nckbuf model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1520 170 0 1 {name=l27 lab=ickbuf}
C {lab_pin.sym} 1480 200 0 0 {name=l28 lab=ref}
C {lab_pin.sym} 1520 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=l30 lab=vdd}
T {1:1 copy for ckbuf} 1630 190 0 0 0.2 0.2 {}

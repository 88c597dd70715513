v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -60 0 0 {name=p1 lab=ictle}
C {opin.sym} -400 -20 0 0 {name=p2 lab=ivga}
C {opin.sym} -400 20 0 0 {name=p3 lab=irefdac}
C {opin.sym} -400 60 0 0 {name=p4 lab=ickin}
C {opin.sym} -400 100 0 0 {name=p5 lab=ipi}
C {opin.sym} -400 140 0 0 {name=p6 lab=ickbuf}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 220 0 0 {name=p8 lab=vss}
C {pfet.sym} 20 0 2 0 {name=Nref model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 0 0 0 {name=l2 lab=vdd}
T {diode sets 20 uA with Rref} -130 -70 0 0 0.2 0.2 {}
N 0 30 0 80 {lab=ref}
N 0 80 0 130 {lab=ref}
N 40 0 40 80 {lab=ref}
N 0 80 40 80 {lab=ref}
C {lab_wire.sym} 150 80 0 0 {name=l3 lab=ref}
C {res.sym} 0 160 0 0 {name=Rref value="\{21k*rscale\}" m=1}
C {lab_pin.sym} 0 190 0 0 {name=l4 lab=vss}
T {sets the reference current} -20 150 0 1 0.2 0.2 {}
N 40 80 260 80 {lab=ref}
C {pfet.sym} 280 0 2 1 {name=Nctle model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l6 lab=vdd}
N 260 0 260 80 {lab=ref}
N 300 30 300 50 {lab=ictle}
N 300 50 380 50 {lab=ictle}
C {lab_pin.sym} 380 50 0 1 {name=l7 lab=ictle}
T {1:1 copy for ctle} 310 -70 0 0 0.2 0.2 {}
N 260 80 540 80 {lab=ref}
C {pfet.sym} 560 0 2 1 {name=Nvga model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 580 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=vdd}
N 540 0 540 80 {lab=ref}
N 580 30 580 50 {lab=ivga}
N 580 50 660 50 {lab=ivga}
C {lab_pin.sym} 660 50 0 1 {name=l10 lab=ivga}
T {1:1 copy for vga} 590 -70 0 0 0.2 0.2 {}
N 540 80 820 80 {lab=ref}
C {pfet.sym} 840 0 2 1 {name=Nrefdac model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
N 820 0 820 80 {lab=ref}
N 860 30 860 50 {lab=irefdac}
N 860 50 940 50 {lab=irefdac}
C {lab_pin.sym} 940 50 0 1 {name=l13 lab=irefdac}
T {1:1 copy for refdac} 870 -70 0 0 0.2 0.2 {}
N 820 80 1100 80 {lab=ref}
C {pfet.sym} 1120 0 2 1 {name=Nckin model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1140 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=l15 lab=vdd}
N 1100 0 1100 80 {lab=ref}
N 1140 30 1140 50 {lab=ickin}
N 1140 50 1220 50 {lab=ickin}
C {lab_pin.sym} 1220 50 0 1 {name=l16 lab=ickin}
T {1:1 copy for ckin} 1150 -70 0 0 0.2 0.2 {}
N 1100 80 1380 80 {lab=ref}
C {pfet.sym} 1400 0 2 1 {name=Npi model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l18 lab=vdd}
N 1380 0 1380 80 {lab=ref}
N 1420 30 1420 50 {lab=ipi}
N 1420 50 1500 50 {lab=ipi}
C {lab_pin.sym} 1500 50 0 1 {name=l19 lab=ipi}
T {1:1 copy for pi} 1430 -70 0 0 0.2 0.2 {}
N 1380 80 1660 80 {lab=ref}
C {pfet.sym} 1680 0 2 1 {name=Nckbuf model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1700 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l21 lab=vdd}
N 1660 0 1660 80 {lab=ref}
N 1700 30 1700 50 {lab=ickbuf}
N 1700 50 1780 50 {lab=ickbuf}
C {lab_pin.sym} 1780 50 0 1 {name=l22 lab=ickbuf}
T {1:1 copy for ckbuf} 1710 -70 0 0 0.2 0.2 {}

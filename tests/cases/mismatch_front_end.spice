* Behavioural front end with known offsets for the mismatch offset tests
* VGA output offset 9 mV plus 0.5 mV a gain code and 2.5 mV a trim code, none with the zero switch on;
* T/H pedestal +1.5 mV in phase A and -2 mV in phase B; each reference level p - n as listed

.model front_end_switch sw vt=0.35 vh=0 ron=50 roff=1e12

.subckt term rxp rxn vcm vdd vss
R1 rxp vcm 50
R2 rxn vcm 50
R3 vdd vcm 17.5k
R4 vcm vss 17.5k
.ends term

.subckt ctle inp inn outp outn ctle0 ctle1 ctle2 ibias vdd vss
Rbias ibias vss 15k
Bp outp vss V = 0.55 + 0.5 * (v(inp) - v(inn))
Bn outn vss V = 0.55 - 0.5 * (v(inp) - v(inn))
.ends ctle

.subckt vga inp inn outp outn vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero ibias vdd vss
Rbias ibias vss 15k
Bgain gain vss V = ((v(vga0) + 2 * v(vga1) + 4 * v(vga2) + 8 * v(vga3)) / v(vdd))
Btrim trim vss V = (v(vofs0) + 2 * v(vofs1) + 4 * v(vofs2) + 8 * v(vofs3) + 16 * v(vofs4) - 32 * v(vofs5)) / v(vdd)
Bdifference difference vss V = v(zero) > 0.35 ? 0 : 0.6 * (v(inp) - v(inn)) + 9m + 0.5m * v(gain) + 2.5m * v(trim)
Bp p vss V = 0.38 + 0.5 * v(difference)
Bn n vss V = 0.38 - 0.5 * v(difference)
Rp p outp 100
Rn n outn 100
Cp outp vss 20f
Cn outn vss 20f
.ends vga

.subckt bias ictle ivga irefdac ickin ipi ickbuf vdd vss
I1 vdd ictle 20u
I2 vdd ivga 20u
I3 vdd irefdac 20u
I4 vdd ickin 20u
I5 vdd ipi 20u
I6 vdd ickbuf 20u
.ends bias

.subckt refdac d0 d1 d2 d3 d4 d5 h0 h1 h2 h3 h4 h5 e0 e1 e2 e3 e4 e5 e6 ibias
+ region0p region0n region1p region1n region2p region2n
+ level00p level00n level01p level01n level02p level02n level03p level03n
+ level10p level10n level11p level11n level12p level12n level13p level13n
+ level20p level20n level21p level21n level22p level22n level23p level23n
+ errorp errorn vdd vss
Rbias ibias vss 15k
V0p region0p cm 1m
V0n region0n cm 0
V1p region1p cm 0
V1n region1n cm 2m
V2p region2p cm 3m
V2n region2n cm 0
V00p level00p cm 1m
V00n level00n cm 0
V01p level01p cm 2m
V01n level01n cm 0
V02p level02p cm 3m
V02n level02n cm 0
V03p level03p cm 4m
V03n level03n cm 0
V10p level10p cm 5m
V10n level10n cm 0
V11p level11p cm 6m
V11n level11n cm 0
V12p level12p cm 7m
V12n level12n cm 0
V13p level13p cm 8m
V13n level13n cm 0
V20p level20p cm 0
V20n level20n cm 1m
V21p level21p cm 0
V21n level21n cm 3m
V22p level22p cm 0
V22n level22n cm 5m
V23p level23p cm 0
V23n level23n cm 7m
Verrorp errorp cm 0
Verrorn errorn cm 4m
Vcm cm vss 0.36
.ends refdac

.subckt th_a inp inn trk trkb outp outn vdd vss
S1 inp sp trk vss front_end_switch
S2 inn sn trk vss front_end_switch
C1 sp vss 10f
C2 sn vss 10f
Bp outp vss V = v(sp) + 1.5m
Bn outn vss V = v(sn)
.ends th_a

.subckt th_b inp inn trk trkb outp outn vdd vss
S1 inp sp trk vss front_end_switch
S2 inn sn trk vss front_end_switch
C1 sp vss 10f
C2 sn vss 10f
Bp outp vss V = v(sp)
Bn outn vss V = v(sn) + 2m
.ends th_b

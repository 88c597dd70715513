* Behavioural cells for the lane bench's own test
* Each subcircuit has the ports of the leaf cell of the same name, with B-sources, ideal switches and RC in
* place of transistors. They serve only the fast end-to-end test of the lane bench (tests/test_lane.py); the
* lane itself runs the transistor cells.

.model behavioural_switch sw vt=0.35 vh=0 ron=50 roff=1e12

* reference currents
.subckt bias ictle ivga irefdac ickin ipi ickbuf vdd vss
I1 vdd ictle 20u
I2 vdd ivga 20u
I3 vdd irefdac 20u
I4 vdd ickin 20u
I5 vdd ipi 20u
I6 vdd ickbuf 20u
* a known supply load of 1 mA for the energy figure
Rsupply vdd vss 700
.ends bias

* termination
.subckt term rxp rxn vcm vdd vss
R1 rxp vcm 50
R2 rxn vcm 50
R3 vdd vcm 17.5k
R4 vcm vss 17.5k
C1 vcm vss 2p
.ends term

* equaliser: a shelf of 8 dB from a zero at 2 GHz
.subckt ctle inp inn outp outn ctle0 ctle1 ctle2 ibias vdd vss
Rbias ibias vss 15k
Ediff x vss inp inn 1
R1 x y 1.8k
C1 x y 44f
R2 y vss 1.2k
Ep op vss vss vss 1
Bp p vss V = 0.55 + 1.0*v(y)
Bn n vss V = 0.55 - 1.0*v(y)
Rp p outp 100
Cp outp vss 60f
Rn n outn 100
Cn outn vss 60f
.ends ctle

* gain stage with its output at mid-supply
.subckt vga inp inn outp outn vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero ibias vdd vss
Rbias ibias vss 15k
Bp p vss V = 0.375 + (v(zero) > 0.35 ? 0 : 0.5*0.6*(v(inp)-v(inn)))
Bn n vss V = 0.375 - (v(zero) > 0.35 ? 0 : 0.5*0.6*(v(inp)-v(inn)))
Rp p outp 100
Cp outp vss 80f
Rn n outn 100
Cn outn vss 80f
.ends vga

* track and hold
.subckt th inp inn trk trkb outp outn vdd vss
S1 inp outp trk vss behavioural_switch
S2 inn outn trk vss behavioural_switch
C1 outp vss 10f
C2 outn vss 10f
* a known supply load of 10 uA in each phase for the energy by block
Rsupply vdd vss 70k
.ends th

* clocked comparator with an output latch
.subckt slicer inp inn refp refn ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
Bd d vss V = (v(inp)-v(inn)-v(refp)+v(refn)) > 0 ? 0.7 : 0
Rdelay ck ckslow 1k
Cdelay ckslow vss 3f
Bpulse pulse vss V = (v(ck) > 0.35 && v(ckslow) < 0.35) ? 0.7 : 0
S1 d hold pulse vss behavioural_switch
C1 hold vss 5f
Bq q vss V = v(hold) > 0.35 ? 0.7 : 0
Bqb qb vss V = v(hold) > 0.35 ? 0 : 0.7
.ends slicer

.subckt slicer_candidate inp inn refp0 refn0 refp1 refn1 refp2 refn2 en0 en1 en2 ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
Bref ref vss V = (v(en0) > 0.35 ? v(refp0)-v(refn0) : 0) + (v(en1) > 0.35 ? v(refp1)-v(refn1) : 0) + (v(en2) > 0.35 ? v(refp2)-v(refn2) : 0)
Bd d vss V = (v(inp)-v(inn)-v(ref)) > 0 ? 0.7 : 0
Rdelay ck ckslow 1k
Cdelay ckslow vss 3f
Bpulse pulse vss V = (v(ck) > 0.35 && v(ckslow) < 0.35) ? 0.7 : 0
S1 d hold pulse vss behavioural_switch
C1 hold vss 5f
Bq q vss V = v(hold) > 0.35 ? 0.7 : 0
Bqb qb vss V = v(hold) > 0.35 ? 0 : 0.7
.ends slicer_candidate

* reference levels: d 2 mV, h1 1 mV, error 2 mV a step
.subckt refdac d0 d1 d2 d3 d4 d5 h0 h1 h2 h3 h4 h5 e0 e1 e2 e3 e4 e5 e6 ibias
+ region0p region0n region1p region1n region2p region2n
+ level00p level00n level01p level01n level02p level02n level03p level03n
+ level10p level10n level11p level11n level12p level12n level13p level13n
+ level20p level20n level21p level21n level22p level22n level23p level23n
+ errorp errorn vdd vss
Rbias ibias vss 15k
Bd dv vss V = 2m*((v(d0)>0.35)+2*(v(d1)>0.35)+4*(v(d2)>0.35)+8*(v(d3)>0.35)+16*(v(d4)>0.35)+32*(v(d5)>0.35))
Bh hv vss V = 1m*((v(h0)>0.35)+2*(v(h1)>0.35)+4*(v(h2)>0.35)+8*(v(h3)>0.35)+16*(v(h4)>0.35)+32*(v(h5)>0.35))
Be ev vss V = 2m*((v(e0)>0.35)+2*(v(e1)>0.35)+4*(v(e2)>0.35)+8*(v(e3)>0.35)+16*(v(e4)>0.35)+32*(v(e5)>0.35)-64*(v(e6)>0.35))
Br0p region0p vss V = 0.375 - v(dv)
Br0n region0n vss V = 0.375 + v(dv)
Br1p region1p vss V = 0.375
Br1n region1n vss V = 0.375
Br2p region2p vss V = 0.375 + v(dv)
Br2n region2n vss V = 0.375 - v(dv)
B00p level00p vss V = 0.375 + 0.5*(-2*v(dv) - 3*v(hv))
B00n level00n vss V = 0.375 - 0.5*(-2*v(dv) - 3*v(hv))
B01p level01p vss V = 0.375 + 0.5*(-2*v(dv) - 1*v(hv))
B01n level01n vss V = 0.375 - 0.5*(-2*v(dv) - 1*v(hv))
B02p level02p vss V = 0.375 + 0.5*(-2*v(dv) + 1*v(hv))
B02n level02n vss V = 0.375 - 0.5*(-2*v(dv) + 1*v(hv))
B03p level03p vss V = 0.375 + 0.5*(-2*v(dv) + 3*v(hv))
B03n level03n vss V = 0.375 - 0.5*(-2*v(dv) + 3*v(hv))
B10p level10p vss V = 0.375 + 0.5*(-3*v(hv))
B10n level10n vss V = 0.375 - 0.5*(-3*v(hv))
B11p level11p vss V = 0.375 + 0.5*(-1*v(hv))
B11n level11n vss V = 0.375 - 0.5*(-1*v(hv))
B12p level12p vss V = 0.375 + 0.5*(1*v(hv))
B12n level12n vss V = 0.375 - 0.5*(1*v(hv))
B13p level13p vss V = 0.375 + 0.5*(3*v(hv))
B13n level13n vss V = 0.375 - 0.5*(3*v(hv))
B20p level20p vss V = 0.375 + 0.5*(2*v(dv) - 3*v(hv))
B20n level20n vss V = 0.375 - 0.5*(2*v(dv) - 3*v(hv))
B21p level21p vss V = 0.375 + 0.5*(2*v(dv) - 1*v(hv))
B21n level21n vss V = 0.375 - 0.5*(2*v(dv) - 1*v(hv))
B22p level22p vss V = 0.375 + 0.5*(2*v(dv) + 1*v(hv))
B22n level22n vss V = 0.375 - 0.5*(2*v(dv) + 1*v(hv))
B23p level23p vss V = 0.375 + 0.5*(2*v(dv) + 3*v(hv))
B23n level23n vss V = 0.375 - 0.5*(2*v(dv) + 3*v(hv))
Berp errorp vss V = 0.375 + 0.5*v(ev)
Bern errorn vss V = 0.375 - 0.5*v(ev)
.ends refdac

* level choice and boundary enables
.subckt refsel in00p in00n in01p in01n in02p in02n in10p in10n in11p in11n in12p in12n
+ in20p in20n in21p in21n in22p in22n sel0 sel1 sel2 sel0b sel1b sel2b pos posb t0 t1 t2
+ refp0 refn0 refp1 refn1 refp2 refn2 en0 en1 en2 vdd vss
Bp0 refp0 vss V = v(sel0)>0.35 ? v(in00p) : (v(sel1)>0.35 ? v(in01p) : v(in02p))
Bn0 refn0 vss V = v(sel0)>0.35 ? v(in00n) : (v(sel1)>0.35 ? v(in01n) : v(in02n))
Bp1 refp1 vss V = v(sel0)>0.35 ? v(in10p) : (v(sel1)>0.35 ? v(in11p) : v(in12p))
Bn1 refn1 vss V = v(sel0)>0.35 ? v(in10n) : (v(sel1)>0.35 ? v(in11n) : v(in12n))
Bp2 refp2 vss V = v(sel0)>0.35 ? v(in20p) : (v(sel1)>0.35 ? v(in21p) : v(in22p))
Bn2 refn2 vss V = v(sel0)>0.35 ? v(in20n) : (v(sel1)>0.35 ? v(in21n) : v(in22n))
Be0 en0 vss V = (v(pos)>0.35 ? v(t1)<0.35 : v(t0)<0.35) ? 0.7 : 0
Be1 en1 vss V = (v(pos)>0.35 ? (v(t1)>0.35 && v(t2)<0.35) : (v(t0)>0.35 && v(t1)<0.35)) ? 0.7 : 0
Be2 en2 vss V = (v(pos)>0.35 ? v(t2)>0.35 : v(t1)>0.35) ? 0.7 : 0
.ends refsel

* candidate mux, hand-over latches and Gray output
.subckt decode q0 q0b q1 q1b e00 e01 e02 e10 e11 e12 s sb ckd ckdb qs qsb p0 p1 p2 p0b p1b p2b msb lsb vdd vss
Bq qm vss V = v(s)>0.35 ? v(q1) : v(q0)
Bm0 m0 vss V = v(s)>0.35 ? v(e10) : v(e00)
Bm1 m1 vss V = v(s)>0.35 ? v(e11) : v(e01)
Bm2 m2 vss V = v(s)>0.35 ? v(e12) : v(e02)
Sq qm lq ckd vss behavioural_switch
S0 m0 l0 ckd vss behavioural_switch
S1 m1 l1 ckd vss behavioural_switch
S2 m2 l2 ckd vss behavioural_switch
Cq lq vss 5f
C0 l0 vss 5f
C1 l1 vss 5f
C2 l2 vss 5f
Bqs qs vss V = v(lq)>0.35 ? 0.7 : 0
Bqsb qsb vss V = v(lq)>0.35 ? 0 : 0.7
Bp0 p0 vss V = v(l0)>0.35 ? 0.7 : 0
Bp1 p1 vss V = v(l1)>0.35 ? 0.7 : 0
Bp2 p2 vss V = v(l2)>0.35 ? 0.7 : 0
Bp0b p0b vss V = v(l0)>0.35 ? 0 : 0.7
Bp1b p1b vss V = v(l1)>0.35 ? 0 : 0.7
Bp2b p2b vss V = v(l2)>0.35 ? 0 : 0.7
Bmsb msb vss V = ((v(l1)>0.35 && v(lq)>0.35) || v(l2)>0.35) ? 0.7 : 0
Blsb lsb vss V = ((v(l0)>0.35 && v(lq)>0.35) || v(l1)>0.35 || (v(l2)>0.35 && v(lq)<0.35)) ? 0.7 : 0
.ends decode

* one master-slave stage: captures d on the rise of ck
.subckt behavioural_flop d ck q vss
Bckb ckb vss V = v(ck)>0.35 ? 0 : 0.7
Bd dd vss V = v(d)>0.35 ? 0.7 : 0
Sm dd m ckb vss behavioural_switch
Cm m vss 2f
Bm mb vss V = v(m)>0.35 ? 0.7 : 0
Ss mb s ck vss behavioural_switch
Cs s vss 2f
Bq q vss V = v(s)>0.35 ? 0.7 : 0
.ends behavioural_flop

* shift on ckd fall, load the word on clk2g rise
.subckt demux msb lsb err ckd ckdb clk2g msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 err0 err1 err2 err3 vdd vss
Xm3 msb ckdb sm3 vss behavioural_flop
Xm2 sm3 ckdb sm2 vss behavioural_flop
Xm1 sm2 ckdb sm1 vss behavioural_flop
Xm0 sm1 ckdb sm0 vss behavioural_flop
Xl3 lsb ckdb sl3 vss behavioural_flop
Xl2 sl3 ckdb sl2 vss behavioural_flop
Xl1 sl2 ckdb sl1 vss behavioural_flop
Xl0 sl1 ckdb sl0 vss behavioural_flop
Xe3 err ckdb se3 vss behavioural_flop
Xe2 se3 ckdb se2 vss behavioural_flop
Xe1 se2 ckdb se1 vss behavioural_flop
Xe0 se1 ckdb se0 vss behavioural_flop
Xpm0 sm0 clk2g msb0 vss behavioural_flop
Xpm1 sm1 clk2g msb1 vss behavioural_flop
Xpm2 sm2 clk2g msb2 vss behavioural_flop
Xpm3 sm3 clk2g msb3 vss behavioural_flop
Xpl0 sl0 clk2g lsb0 vss behavioural_flop
Xpl1 sl1 clk2g lsb1 vss behavioural_flop
Xpl2 sl2 clk2g lsb2 vss behavioural_flop
Xpl3 sl3 clk2g lsb3 vss behavioural_flop
Xpe0 se0 clk2g err0 vss behavioural_flop
Xpe1 se1 clk2g err1 vss behavioural_flop
Xpe2 se2 clk2g err2 vss behavioural_flop
Xpe3 se3 clk2g err3 vss behavioural_flop
.ends demux

* clock input buffers with slowed edges
.subckt ckin ckip ckin ckqp ckqn ibias ip in qp qn vdd vss
Rbias ibias vss 15k
Bi i vss V = 0.2*tanh(8*(v(ckip)-v(ckin)))
Bq q vss V = 0.2*tanh(8*(v(ckqp)-v(ckqn)))
Ri i is 1k
Ci is vss 12f
Rq q qs 1k
Cq qs vss 12f
Bip ip vss V = 0.5 + v(is)
Bin in vss V = 0.5 - v(is)
Bqp qp vss V = 0.5 + v(qs)
Bqn qn vss V = 0.5 - v(qs)
.ends ckin

* interpolator: (16-f) A + f B over the quadrant's pair
.subckt pi ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 ibias outp outn vdd vss
Rbias ibias vss 15k
Bf f vss V = (v(pi0)>0.35)+2*(v(pi1)>0.35)+4*(v(pi2)>0.35)+8*(v(pi3)>0.35)
Bquad quad vss V = (v(pi4)>0.35)+2*(v(pi5)>0.35)
Bi i vss V = v(ip)-v(in)
Bq q vss V = v(qp)-v(qn)
Ba a vss V = v(quad)<0.5 ? v(i) : (v(quad)<1.5 ? v(q) : (v(quad)<2.5 ? -v(i) : -v(q)))
Bb b vss V = v(quad)<0.5 ? v(q) : (v(quad)<1.5 ? -v(i) : (v(quad)<2.5 ? -v(q) : v(i)))
Bp outp vss V = 0.5 + 0.5*((16-v(f))*v(a) + v(f)*v(b))/16
Bn outn vss V = 0.5 - 0.5*((16-v(f))*v(a) + v(f)*v(b))/16
.ends pi

* clocks of both phases
.subckt ckbuf inp inn ibias ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b clk2g_a clk2g_b clk1g vdd vss
Rbias ibias vss 15k
Bcka cka0 vss V = v(inp) > v(inn) ? 0.7 : 0
Rcka cka0 ck_a 100
Ccka ck_a vss 20f
Bckb ck_b vss V = 0.7 - v(ck_a)
Bsrc dsrc vss V = v(ck_a)
Rsrc dsrc dline 50
Tdelay dline vss dout vss z0=50 td=30p
Bckda ckd_a vss V = v(dout) > 0.35 ? 0.7 : 0
Bckdba ckdb_a vss V = v(dout) > 0.35 ? 0 : 0.7
Bckdb ckd_b vss V = v(dout) > 0.35 ? 0 : 0.7
Bckdbb ckdb_b vss V = v(dout) > 0.35 ? 0.7 : 0
Rtsrc tsrc_in tsrc 50
Btsrc tsrc_in vss V = v(ck_a)
Thold tsrc vss tout vss z0=50 td=20p
Btrka trk_a vss V = (v(ck_a) > 0.35 || v(tout) > 0.35) ? 0 : 0.7
Btrkba trkb_a vss V = 0.7 - v(trk_a)
Btrkb trk_b vss V = (v(ck_a) < 0.35 || v(tout) < 0.35) ? 0 : 0.7
Btrkbb trkb_b vss V = 0.7 - v(trk_b)
* dividers: two toggles to 2 GHz, one more to 1 GHz
Xt1 t1b ckd_a t1 vss behavioural_flop
Bt1b t1b vss V = 0.7 - v(t1)
Xt2 t2b t1 t2 vss behavioural_flop
Bt2b t2b vss V = 0.7 - v(t2)
Bc2a clk2g_a vss V = v(t2)
Xc2b t2 ckd_b clk2g_b vss behavioural_flop
Xt3 t3b t2 clk1g vss behavioural_flop
Bt3b t3b vss V = 0.7 - v(clk1g)
.ends ckbuf

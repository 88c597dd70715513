track-and-hold time constant, pedestal and droop
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param level=0.075
.include $ROOT/build/th.spice
.include $ROOT/build/slicer.spice

* supplies; hold from 300 ps to 400 ps with 10 ps edges
* The supply ramps over the first 40 ps because the unclocked slicer latches have no operating point at slow and cold
vdd vdd 0 pwl(0 0 40p {vdd})
vss vss 0 0
vtrk trk 0 pwl(0 {vdd} 295p {vdd} 305p 0 395p 0 405p {vdd})
vtrkb trkb 0 pwl(0 0 295p 0 305p {vdd} 395p {vdd} 405p 0)

* input steps by 2 level at 100 ps, then stays at level through the hold
vcm cm 0 0.375
vdiff diff 0 pwl(0 {-level} 100p {-level} 101p {level})
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
X1 inp inn trk trkb outp outn vdd vss th

* three slicer input pairs load each held node, clocks low
vlow low 0 0
X2 outp outn cm cm low low low low low low low q2 qb2 vdd vss slicer
X3 outp outn cm cm low low low low low low low q3 qb3 vdd vss slicer
X4 outp outn cm cm low low low low low low low q4 qb4 vdd vss slicer

.control
tran 0.2p 400p
let held = v(outp) - v(outn)

* time constant from the midpoint of the symmetric step
meas tran tcross when held=0 cross=1 td=100p
let tau = (tcross - 100.5p) * 1e12 / ln(2)
echo tracking_tau_ps = $&tau

* pedestal and droop against the held input of +75 mV
meas tran begin find held at=310p
meas tran finish find held at=390p
meas tran side find v(outp) at=310p
meas tran source find v(inp) at=310p
let pedestal = (begin - 0.075) * 1000
let droop = (finish - begin) * 1000
let single = (side - source) * 1000
echo pedestal_differential_mv = $&pedestal
echo pedestal_single_side_mv = $&single
echo droop_mv_80ps = $&droop
.endc
.end

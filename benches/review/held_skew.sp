held against live skew of the track-and-hold
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param slope=2e9
.include $ROOT/build/th.spice
.include $ROOT/build/slicer.spice

* supplies; trk falls through its midpoint at 300 ps with a 10 ps edge
vdd vdd 0 {vdd}
vss vss 0 0
vtrk trk 0 pwl(0 {vdd} 295p {vdd} 305p 0)
vtrkb trkb 0 pwl(0 0 295p 0 305p {vdd})

* differential ramp of 2 mV/ps that crosses zero at the hold edge, up in one copy and down in the other
vcm cm 0 0.375
vup up 0 pwl(0 -0.1 250p -0.1 350p 0.1)
vdown down 0 pwl(0 0.1 250p 0.1 350p -0.1)
Einpu inpu cm up 0 0.5
Einnu innu cm up 0 -0.5
Einpd inpd cm down 0 0.5
Einnd innd cm down 0 -0.5
X1 inpu innu trk trkb outpu outnu vdd vss th
X2 inpd innd trk trkb outpd outnd vdd vss th

* three slicer input pairs on each held pair, clocks low
vlow low 0 0
X3 outpu outnu cm cm low low low low low low low q3 qb3 vdd vss slicer
X4 outpu outnu cm cm low low low low low low low q4 qb4 vdd vss slicer
X5 outpu outnu cm cm low low low low low low low q5 qb5 vdd vss slicer
X6 outpd outnd cm cm low low low low low low low q6 qb6 vdd vss slicer
X7 outpd outnd cm cm low low low low low low low q7 qb7 vdd vss slicer
X8 outpd outnd cm cm low low low low low low low q8 qb8 vdd vss slicer

.control
tran 0.2p 340p

* the pedestal cancels between the two ramps
let rising = v(outpu) - v(outnu)
let falling = v(outpd) - v(outnd)
meas tran heldup find rising at=330p
meas tran helddown find falling at=330p
let skew = (helddown - heldup) / (2 * 2e9) * 1e12
let unit = skew / 62.5
echo held_skew_ps = $&skew
echo held_skew_ui = $&unit
.endc
.end

CTLE boost through the termination into the VGA
.include ../build/term.spice
.include ../build/ctle.spice
.include ../build/vga.spice
.include ../build/bias.spice
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f

* Supply and reference
vdd vdd 0 {vdd}
Xbias ictle ivga irefdac ickin ipi ickbuf vdd 0 bias
Nrefdac irefdac irefdac 0 0 nmos_slvt l=20n nfin=3
Nckin ickin ickin 0 0 nmos_slvt l=20n nfin=3
Npi ipi ipi 0 0 nmos_slvt l=20n nfin=3
Nckbuf ickbuf ickbuf 0 0 nmos_slvt l=20n nfin=3

* Matched differential source
vsource sourcep sourcen dc 0 ac 1
Rsourcep sourcep rxp 50
Rsourcen sourcen rxn 50

* Front end
Xterm rxp rxn vcm vdd 0 term
Xctle rxp rxn ctlep ctlen ctle0 ctle1 ctle2 ictle vdd 0 ctle
Xvga ctlep ctlen vgap vgan vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero ivga vdd 0 vga

* Sampler load of both phases
Cloadp vgap 0 25f
Cloadn vgan 0 25f

* CTLE code 5
vctle0 ctle0 0 {vdd}
vctle1 ctle1 0 0
vctle2 ctle2 0 {vdd}

* VGA code 8, trim 0, zero off
vvga0 vga0 0 0
vvga1 vga1 0 0
vvga2 vga2 0 0
vvga3 vga3 0 {vdd}
vvofs0 vofs0 0 0
vvofs1 vofs1 0 0
vvofs2 vofs2 0 0
vvofs3 vofs3 0 0
vvofs4 vofs4 0 0
vvofs5 vofs5 0 0
vzero zero 0 0

.control
echo ctle bench: operating point
op
let ctle_cm = (v(ctlep) + v(ctlen)) / 2
echo ctle_cm_v = $&ctle_cm

echo ctle bench: ac sweep 10 MHz to 100 GHz
ac dec 50 10meg 100g
let gain = db((v(ctlep) - v(ctlen)) / (v(rxp) - v(rxn)))

* Preset each measure, because a failed one keeps its old value
let dc_gain = 1e99
let gain_8g = 1e99
let peak_gain = 1e99
let peak_hz = 1e99
meas ac dc_gain find gain at=10meg
meas ac gain_8g find gain at=8g
meas ac peak_gain max gain
meas ac peak_hz max_at gain
if dc_gain > 1e90 | gain_8g > 1e90 | peak_gain > 1e90 | peak_hz > 1e90
  echo ctle bench: a measure failed
  quit 1
end

let boost = gain_8g - dc_gain
let peak_ghz = peak_hz / 1e9
echo dc_gain_db = $&dc_gain
echo boost_db = $&boost
echo peak_ghz = $&peak_ghz
echo ctle bench: done
.endc
.end

Front end code sweep, trim, zero switch and levels
.include ../build/term.spice
.include ../build/ctle.spice
.include ../build/vga.spice
.include ../build/bias.spice
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f

* Separate supplies for block power
vddterm vddterm 0 {vdd}
vddctle vddctle 0 {vdd}
vddvga vddvga 0 {vdd}
vddbias vddbias 0 {vdd}

* Reference and the four outputs for other blocks
Xbias ictle ivga irefdac ickin ipi ickbuf vddbias 0 bias
vrefdac irefdac refdac 0
Nrefdac refdac refdac 0 0 nmos_slvt l=20n nfin=3
vckin ickin ckin 0
Nckin ckin ckin 0 0 nmos_slvt l=20n nfin=3
vpi ipi pi 0
Npi pi pi 0 0 nmos_slvt l=20n nfin=3
vckbuf ickbuf ckbuf 0
Nckbuf ckbuf ckbuf 0 0 nmos_slvt l=20n nfin=3

* Matched differential source
vsource sourcep sourcen dc 0 ac 1
Rsourcep sourcep rxp 50
Rsourcen sourcen rxn 50

* Front end with the sampler load
Xterm rxp rxn vcm vddterm 0 term
Xctle rxp rxn ctlep ctlen ctle0 ctle1 ctle2 ictle vddctle 0 ctle
Xvga ctlep ctlen vgap vgan vga0 vga1 vga2 vga3 vofs0 vofs1 vofs2 vofs3 vofs4 vofs5 zero ivga vddvga 0 vga
Cloadp vgap 0 25f
Cloadn vgan 0 25f

* Codes, changed by alter below
vctle0 ctle0 0 0
vctle1 ctle1 0 0
vctle2 ctle2 0 0
vvga0 vga0 0 0
vvga1 vga1 0 0
vvga2 vga2 0 0
vvga3 vga3 0 0
vvofs0 vofs0 0 0
vvofs1 vofs1 0 0
vvofs2 vofs2 0 0
vvofs3 vofs3 0 0
vvofs4 vofs4 0 0
vvofs5 vofs5 0 0
vzero zero 0 0

.control
echo frontend sweep: operating point
op
let vcm_v = v(vcm)
let ctle_cm_v = (v(ctlep) + v(ctlen)) / 2
let vga_cm_v = (v(vgap) + v(vgan)) / 2
let term_uw = -i(vddterm) * v(vddterm) * 1e6
let ctle_uw = -i(vddctle) * v(vddctle) * 1e6
let vga_uw = -i(vddvga) * v(vddvga) * 1e6
let bias_uw = -i(vddbias) * v(vddbias) * 1e6
let refdac_ua = i(vrefdac) * 1e6
let ckin_ua = i(vckin) * 1e6
let pi_ua = i(vpi) * 1e6
let ckbuf_ua = i(vckbuf) * 1e6
echo vcm_v = $&vcm_v
echo ctle_cm_v = $&ctle_cm_v
echo vga_cm_v = $&vga_cm_v
echo term_uw = $&term_uw
echo ctle_uw = $&ctle_uw
echo vga_uw = $&vga_uw
echo bias_uw = $&bias_uw
echo bias_refdac_ua = $&refdac_ua
echo bias_ckin_ua = $&ckin_ua
echo bias_pi_ua = $&pi_ua
echo bias_ckbuf_ua = $&ckbuf_ua
let failed = 0

* Sweep the CTLE codes
echo frontend sweep: ctle code 0
alter vctle0 dc = 0
alter vctle1 dc = 0
alter vctle2 dc = 0
ac dec 50 10meg 200g
let gain = db((v(ctlep) - v(ctlen)) / (v(rxp) - v(rxn)))
let dc_gain = 1e99
let gain_8g = 1e99
let peak_gain = 1e99
let peak_hz = 1e99
meas ac dc_gain find gain at=10meg
meas ac gain_8g find gain at=8g
meas ac peak_gain max gain
meas ac peak_hz max_at gain
if dc_gain > 1e90 | gain_8g > 1e90 | peak_gain > 1e90 | peak_hz > 1e90
  let failed = failed + 1
end
let boost = gain_8g - dc_gain
let peak_ghz = peak_hz / 1e9
echo ctle0_dc_gain_db = $&dc_gain
echo ctle0_boost_db = $&boost
echo ctle0_peak_ghz = $&peak_ghz

echo frontend sweep: ctle code 1
alter vctle0 dc = 0.7
alter vctle1 dc = 0
alter vctle2 dc = 0
ac dec 50 10meg 200g
let gain = db((v(ctlep) - v(ctlen)) / (v(rxp) - v(rxn)))
let dc_gain = 1e99
let gain_8g = 1e99
let peak_gain = 1e99
let peak_hz = 1e99
meas ac dc_gain find gain at=10meg
meas ac gain_8g find gain at=8g
meas ac peak_gain max gain
meas ac peak_hz max_at gain
if dc_gain > 1e90 | gain_8g > 1e90 | peak_gain > 1e90 | peak_hz > 1e90
  let failed = failed + 1
end
let boost = gain_8g - dc_gain
let peak_ghz = peak_hz / 1e9
echo ctle1_dc_gain_db = $&dc_gain
echo ctle1_boost_db = $&boost
echo ctle1_peak_ghz = $&peak_ghz

echo frontend sweep: ctle code 2
alter vctle0 dc = 0
alter vctle1 dc = 0.7
alter vctle2 dc = 0
ac dec 50 10meg 200g
let gain = db((v(ctlep) - v(ctlen)) / (v(rxp) - v(rxn)))
let dc_gain = 1e99
let gain_8g = 1e99
let peak_gain = 1e99
let peak_hz = 1e99
meas ac dc_gain find gain at=10meg
meas ac gain_8g find gain at=8g
meas ac peak_gain max gain
meas ac peak_hz max_at gain
if dc_gain > 1e90 | gain_8g > 1e90 | peak_gain > 1e90 | peak_hz > 1e90
  let failed = failed + 1
end
let boost = gain_8g - dc_gain
let peak_ghz = peak_hz / 1e9
echo ctle2_dc_gain_db = $&dc_gain
echo ctle2_boost_db = $&boost
echo ctle2_peak_ghz = $&peak_ghz

echo frontend sweep: ctle code 3
alter vctle0 dc = 0.7
alter vctle1 dc = 0.7
alter vctle2 dc = 0
ac dec 50 10meg 200g
let gain = db((v(ctlep) - v(ctlen)) / (v(rxp) - v(rxn)))
let dc_gain = 1e99
let gain_8g = 1e99
let peak_gain = 1e99
let peak_hz = 1e99
meas ac dc_gain find gain at=10meg
meas ac gain_8g find gain at=8g
meas ac peak_gain max gain
meas ac peak_hz max_at gain
if dc_gain > 1e90 | gain_8g > 1e90 | peak_gain > 1e90 | peak_hz > 1e90
  let failed = failed + 1
end
let boost = gain_8g - dc_gain
let peak_ghz = peak_hz / 1e9
echo ctle3_dc_gain_db = $&dc_gain
echo ctle3_boost_db = $&boost
echo ctle3_peak_ghz = $&peak_ghz

echo frontend sweep: ctle code 4
alter vctle0 dc = 0
alter vctle1 dc = 0
alter vctle2 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(ctlep) - v(ctlen)) / (v(rxp) - v(rxn)))
let dc_gain = 1e99
let gain_8g = 1e99
let peak_gain = 1e99
let peak_hz = 1e99
meas ac dc_gain find gain at=10meg
meas ac gain_8g find gain at=8g
meas ac peak_gain max gain
meas ac peak_hz max_at gain
if dc_gain > 1e90 | gain_8g > 1e90 | peak_gain > 1e90 | peak_hz > 1e90
  let failed = failed + 1
end
let boost = gain_8g - dc_gain
let peak_ghz = peak_hz / 1e9
echo ctle4_dc_gain_db = $&dc_gain
echo ctle4_boost_db = $&boost
echo ctle4_peak_ghz = $&peak_ghz

echo frontend sweep: ctle code 5
alter vctle0 dc = 0.7
alter vctle1 dc = 0
alter vctle2 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(ctlep) - v(ctlen)) / (v(rxp) - v(rxn)))
let dc_gain = 1e99
let gain_8g = 1e99
let peak_gain = 1e99
let peak_hz = 1e99
meas ac dc_gain find gain at=10meg
meas ac gain_8g find gain at=8g
meas ac peak_gain max gain
meas ac peak_hz max_at gain
if dc_gain > 1e90 | gain_8g > 1e90 | peak_gain > 1e90 | peak_hz > 1e90
  let failed = failed + 1
end
let boost = gain_8g - dc_gain
let peak_ghz = peak_hz / 1e9
echo ctle5_dc_gain_db = $&dc_gain
echo ctle5_boost_db = $&boost
echo ctle5_peak_ghz = $&peak_ghz

echo frontend sweep: ctle code 6
alter vctle0 dc = 0
alter vctle1 dc = 0.7
alter vctle2 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(ctlep) - v(ctlen)) / (v(rxp) - v(rxn)))
let dc_gain = 1e99
let gain_8g = 1e99
let peak_gain = 1e99
let peak_hz = 1e99
meas ac dc_gain find gain at=10meg
meas ac gain_8g find gain at=8g
meas ac peak_gain max gain
meas ac peak_hz max_at gain
if dc_gain > 1e90 | gain_8g > 1e90 | peak_gain > 1e90 | peak_hz > 1e90
  let failed = failed + 1
end
let boost = gain_8g - dc_gain
let peak_ghz = peak_hz / 1e9
echo ctle6_dc_gain_db = $&dc_gain
echo ctle6_boost_db = $&boost
echo ctle6_peak_ghz = $&peak_ghz

echo frontend sweep: ctle code 7
alter vctle0 dc = 0.7
alter vctle1 dc = 0.7
alter vctle2 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(ctlep) - v(ctlen)) / (v(rxp) - v(rxn)))
let dc_gain = 1e99
let gain_8g = 1e99
let peak_gain = 1e99
let peak_hz = 1e99
meas ac dc_gain find gain at=10meg
meas ac gain_8g find gain at=8g
meas ac peak_gain max gain
meas ac peak_hz max_at gain
if dc_gain > 1e90 | gain_8g > 1e90 | peak_gain > 1e90 | peak_hz > 1e90
  let failed = failed + 1
end
let boost = gain_8g - dc_gain
let peak_ghz = peak_hz / 1e9
echo ctle7_dc_gain_db = $&dc_gain
echo ctle7_boost_db = $&boost
echo ctle7_peak_ghz = $&peak_ghz

* Sweep the VGA codes at CTLE code 5
alter vctle0 dc = 0.7
alter vctle1 dc = 0
alter vctle2 dc = 0.7
echo frontend sweep: vga code 0
alter vvga0 dc = 0
alter vvga1 dc = 0
alter vvga2 dc = 0
alter vvga3 dc = 0
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga0_gain_db = $&vga_gain
echo vga0_pad_to_output_db = $&path_gain
echo vga0_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 1
alter vvga0 dc = 0.7
alter vvga1 dc = 0
alter vvga2 dc = 0
alter vvga3 dc = 0
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga1_gain_db = $&vga_gain
echo vga1_pad_to_output_db = $&path_gain
echo vga1_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 2
alter vvga0 dc = 0
alter vvga1 dc = 0.7
alter vvga2 dc = 0
alter vvga3 dc = 0
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga2_gain_db = $&vga_gain
echo vga2_pad_to_output_db = $&path_gain
echo vga2_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 3
alter vvga0 dc = 0.7
alter vvga1 dc = 0.7
alter vvga2 dc = 0
alter vvga3 dc = 0
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga3_gain_db = $&vga_gain
echo vga3_pad_to_output_db = $&path_gain
echo vga3_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 4
alter vvga0 dc = 0
alter vvga1 dc = 0
alter vvga2 dc = 0.7
alter vvga3 dc = 0
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga4_gain_db = $&vga_gain
echo vga4_pad_to_output_db = $&path_gain
echo vga4_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 5
alter vvga0 dc = 0.7
alter vvga1 dc = 0
alter vvga2 dc = 0.7
alter vvga3 dc = 0
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga5_gain_db = $&vga_gain
echo vga5_pad_to_output_db = $&path_gain
echo vga5_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 6
alter vvga0 dc = 0
alter vvga1 dc = 0.7
alter vvga2 dc = 0.7
alter vvga3 dc = 0
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga6_gain_db = $&vga_gain
echo vga6_pad_to_output_db = $&path_gain
echo vga6_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 7
alter vvga0 dc = 0.7
alter vvga1 dc = 0.7
alter vvga2 dc = 0.7
alter vvga3 dc = 0
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga7_gain_db = $&vga_gain
echo vga7_pad_to_output_db = $&path_gain
echo vga7_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 8
alter vvga0 dc = 0
alter vvga1 dc = 0
alter vvga2 dc = 0
alter vvga3 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga8_gain_db = $&vga_gain
echo vga8_pad_to_output_db = $&path_gain
echo vga8_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 9
alter vvga0 dc = 0.7
alter vvga1 dc = 0
alter vvga2 dc = 0
alter vvga3 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga9_gain_db = $&vga_gain
echo vga9_pad_to_output_db = $&path_gain
echo vga9_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 10
alter vvga0 dc = 0
alter vvga1 dc = 0.7
alter vvga2 dc = 0
alter vvga3 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga10_gain_db = $&vga_gain
echo vga10_pad_to_output_db = $&path_gain
echo vga10_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 11
alter vvga0 dc = 0.7
alter vvga1 dc = 0.7
alter vvga2 dc = 0
alter vvga3 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga11_gain_db = $&vga_gain
echo vga11_pad_to_output_db = $&path_gain
echo vga11_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 12
alter vvga0 dc = 0
alter vvga1 dc = 0
alter vvga2 dc = 0.7
alter vvga3 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga12_gain_db = $&vga_gain
echo vga12_pad_to_output_db = $&path_gain
echo vga12_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 13
alter vvga0 dc = 0.7
alter vvga1 dc = 0
alter vvga2 dc = 0.7
alter vvga3 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga13_gain_db = $&vga_gain
echo vga13_pad_to_output_db = $&path_gain
echo vga13_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 14
alter vvga0 dc = 0
alter vvga1 dc = 0.7
alter vvga2 dc = 0.7
alter vvga3 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga14_gain_db = $&vga_gain
echo vga14_pad_to_output_db = $&path_gain
echo vga14_bandwidth_ghz = $&bandwidth_ghz

echo frontend sweep: vga code 15
alter vvga0 dc = 0.7
alter vvga1 dc = 0.7
alter vvga2 dc = 0.7
alter vvga3 dc = 0.7
ac dec 50 10meg 200g
let gain = db((v(vgap) - v(vgan)) / (v(ctlep) - v(ctlen)))
let path = db((v(vgap) - v(vgan)) / (v(rxp) - v(rxn)))
let vga_gain = 1e99
let path_gain = 1e99
let bandwidth = 1e99
meas ac vga_gain find gain at=10meg
meas ac path_gain find path at=10meg
let corner_gain = vga_gain - 3
meas ac bandwidth when gain=corner_gain fall=1
if vga_gain > 1e90 | path_gain > 1e90 | bandwidth > 1e90
  let failed = failed + 1
end
let bandwidth_ghz = bandwidth / 1e9
echo vga15_gain_db = $&vga_gain
echo vga15_pad_to_output_db = $&path_gain
echo vga15_bandwidth_ghz = $&bandwidth_ghz

* Step the offset trim at VGA code 7
alter vvga0 dc = 0.7
alter vvga1 dc = 0.7
alter vvga2 dc = 0.7
alter vvga3 dc = 0
echo frontend sweep: trim code -32
alter vvofs0 dc = 0
alter vvofs1 dc = 0
alter vvofs2 dc = 0
alter vvofs3 dc = 0
alter vvofs4 dc = 0
alter vvofs5 dc = 0.7
op
let offset_mv = (v(vgap) - v(vgan)) * 1e3
let trim_cm = (v(vgap) + v(vgan)) / 2
echo trimm32_mv = $&offset_mv
echo trimm32_cm_v = $&trim_cm
echo frontend sweep: trim code -1
alter vvofs0 dc = 0.7
alter vvofs1 dc = 0.7
alter vvofs2 dc = 0.7
alter vvofs3 dc = 0.7
alter vvofs4 dc = 0.7
alter vvofs5 dc = 0.7
op
let offset_mv = (v(vgap) - v(vgan)) * 1e3
let trim_cm = (v(vgap) + v(vgan)) / 2
echo trimm1_mv = $&offset_mv
echo trimm1_cm_v = $&trim_cm
echo frontend sweep: trim code 0
alter vvofs0 dc = 0
alter vvofs1 dc = 0
alter vvofs2 dc = 0
alter vvofs3 dc = 0
alter vvofs4 dc = 0
alter vvofs5 dc = 0
op
let offset_mv = (v(vgap) - v(vgan)) * 1e3
let trim_cm = (v(vgap) + v(vgan)) / 2
echo trim0_mv = $&offset_mv
echo trim0_cm_v = $&trim_cm
echo frontend sweep: trim code 1
alter vvofs0 dc = 0.7
alter vvofs1 dc = 0
alter vvofs2 dc = 0
alter vvofs3 dc = 0
alter vvofs4 dc = 0
alter vvofs5 dc = 0
op
let offset_mv = (v(vgap) - v(vgan)) * 1e3
let trim_cm = (v(vgap) + v(vgan)) / 2
echo trim1_mv = $&offset_mv
echo trim1_cm_v = $&trim_cm
echo frontend sweep: trim code 31
alter vvofs0 dc = 0.7
alter vvofs1 dc = 0.7
alter vvofs2 dc = 0.7
alter vvofs3 dc = 0.7
alter vvofs4 dc = 0.7
alter vvofs5 dc = 0
op
let offset_mv = (v(vgap) - v(vgan)) * 1e3
let trim_cm = (v(vgap) + v(vgan)) / 2
echo trim31_mv = $&offset_mv
echo trim31_cm_v = $&trim_cm
alter vvofs0 dc = 0
alter vvofs1 dc = 0
alter vvofs2 dc = 0
alter vvofs3 dc = 0
alter vvofs4 dc = 0
alter vvofs5 dc = 0

* Zero switch against a full outer level
echo frontend sweep: zero switch
alter vsource dc = 0.8
op
let open_mv = (v(vgap) - v(vgan)) * 1e3
echo zero_open_mv = $&open_mv
alter vzero dc = 0.7
op
let zero_mv = (v(vgap) - v(vgan)) * 1e3
echo zero_residual_mv = $&zero_mv
alter vsource dc = 0
alter vvofs0 dc = 0.7
alter vvofs1 dc = 0.7
alter vvofs2 dc = 0.7
alter vvofs3 dc = 0.7
alter vvofs4 dc = 0.7
alter vvofs5 dc = 0
op
let zero_trim_mv = (v(vgap) - v(vgan)) * 1e3
echo zero_residual_trim31_mv = $&zero_trim_mv
alter vzero dc = 0
alter vvofs0 dc = 0
alter vvofs1 dc = 0
alter vvofs2 dc = 0
alter vvofs3 dc = 0
alter vvofs4 dc = 0
alter vvofs5 dc = 0

* Transfer of the PAM4 levels at VGA code 7
echo frontend sweep: level transfer
dc vsource -0.8 0.8 0.01333333333
let output = v(vgap) - v(vgan)
let inner = 1e99
let outer = 1e99
meas dc inner find output at=-0.2666666667
meas dc outer find output at=-0.8
if inner > 1e90 | outer > 1e90
  let failed = failed + 1
end
let level_ratio = outer / inner
let outer_mv = -outer * 1e3
echo outer_level_mv = $&outer_mv
echo level_ratio = $&level_ratio

if failed > 0
  echo frontend sweep: $&failed measures failed
  quit 1
end
echo frontend sweep: done
.endc
.end

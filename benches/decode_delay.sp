decode delays with the latch open and on the clock
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/decode.spice

* supplies and clock
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vckd ckd 0 pwl(0 0 20p 0 35p {vdd} 1050p {vdd} 1065p 0 1200p 0 1215p {vdd})
Vckdb ckdb 0 pwl(0 {vdd} 20p {vdd} 35p 0 1050p 0 1065p {vdd} 1200p {vdd} 1215p 0)

* select and candidate bits
Vs s 0 pwl(0 0 300p 0 315p {vdd} 400p {vdd} 415p 0 500p 0 515p {vdd})
Vsb sb 0 pwl(0 {vdd} 300p {vdd} 315p 0 400p 0 415p {vdd} 500p {vdd} 515p 0)
Vq0 q0 0 pwl(0 0 100p 0 115p {vdd} 200p {vdd} 215p 0)
Vq0b q0b 0 pwl(0 {vdd} 100p {vdd} 115p 0 200p 0 215p {vdd})
Vq1 q1 0 pwl(0 0 250p 0 265p {vdd} 450p {vdd} 465p 0 600p 0 615p {vdd} 700p {vdd} 715p 0 850p 0 865p {vdd} 950p {vdd} 965p 0 1100p 0 1115p {vdd})
Vq1b q1b 0 pwl(0 {vdd} 250p {vdd} 265p 0 450p 0 465p {vdd} 600p {vdd} 615p 0 700p 0 715p {vdd} 850p {vdd} 865p 0 950p 0 965p {vdd} 1100p {vdd} 1115p 0)

* enables, candidate 0 on pair 0, candidate 1 on pair 1 then pair 2
Ve00 e00 0 {vdd}
Ve01 e01 0 0
Ve02 e02 0 0
Ve10 e10 0 0
Ve11 e11 0 pwl(0 {vdd} 750p {vdd} 765p 0)
Ve12 e12 0 pwl(0 0 750p 0 765p {vdd})

* cell and loads
Xdecode q0 q0b q1 q1b e00 e01 e02 e10 e11 e12 s sb ckd ckdb qs qsb p0 p1 p2 p0b p1b p2b msb lsb vdd vss decode
Cqs qs 0 2.5f
Cqsb qsb 0 2.5f
Cp0 p0 0 2f
Cp1 p1 0 2f
Cp2 p2 0 2f
Cp0b p0b 0 2f
Cp1b p1b 0 2f
Cp2b p2b 0 2f
Cmsb msb 0 0.5f
Clsb lsb 0 0.5f

.control
echo running the delay sequence
tran 1p 1400p 0 1p
let half = v(vdd)[0]/2
let failures = 0

* measure each path from the input's mid-swing to the output's
echo measuring delays in ps
meas tran q_to_qs trig v(q0) val=$&half rise=1 td=90p targ v(qs) val=$&half rise=1 td=90p
meas tran q_to_lsb_rise trig v(q0) val=$&half rise=1 td=90p targ v(lsb) val=$&half rise=1 td=90p
meas tran q_to_lsb_fall trig v(q0) val=$&half fall=1 td=190p targ v(lsb) val=$&half fall=1 td=190p
meas tran s_to_msb_rise trig v(s) val=$&half rise=1 td=290p targ v(msb) val=$&half rise=1 td=290p
meas tran s_to_msb_fall trig v(s) val=$&half fall=1 td=390p targ v(msb) val=$&half fall=1 td=390p
meas tran q_to_msb_rise trig v(q1) val=$&half rise=1 td=590p targ v(msb) val=$&half rise=1 td=590p
meas tran q_to_msb_fall trig v(q1) val=$&half fall=1 td=690p targ v(msb) val=$&half fall=1 td=690p
meas tran enable_to_msb trig v(e12) val=$&half rise=1 td=740p targ v(msb) val=$&half rise=1 td=740p
meas tran q_to_lsb_pair2 trig v(q1) val=$&half rise=1 td=840p targ v(lsb) val=$&half fall=1 td=840p
meas tran ckd_to_lsb trig v(ckd) val=$&half rise=1 td=1190p targ v(lsb) val=$&half fall=1 td=1190p
meas tran ckd_to_qs trig v(ckd) val=$&half rise=1 td=1190p targ v(qs) val=$&half rise=1 td=1190p

* check each one, because a failed measure leaves no value
foreach name q_to_qs q_to_lsb_rise q_to_lsb_fall s_to_msb_rise s_to_msb_fall q_to_msb_rise q_to_msb_fall enable_to_msb q_to_lsb_pair2 ckd_to_lsb ckd_to_qs
  if length($name) eq 1
    let value = $name*1e12
    echo delay $name $&value ps
  else
    echo delay $name FAILED
    let failures = failures + 1
  end
end

* check that the closed latch held through the candidate change
meas tran lsb_held find v(lsb) at=1180p
let held = lsb_held/v(vdd)[0]
echo lsb with the latch closed after q1 rose $&held of vdd, expected 1
if held lt 0.9
  let failures = failures + 1
end
if failures eq 0
  echo decode delay PASS
else
  echo decode delay FAIL $&failures checks
end
.endc
.end

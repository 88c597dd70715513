reference levels against codes
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/refdac.spice

* Supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 20u

* Code bits
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vh0 h0 0 0
vh1 h1 0 0
vh2 h2 0 0
vh3 h3 0 0
vh4 h4 0 0
vh5 h5 0 0
ve0 e0 0 0
ve1 e1 0 0
ve2 e2 0 0
ve3 e3 0 0
ve4 e4 0 0
ve5 e5 0 0
ve6 e6 0 0

xreference d0 d1 d2 d3 d4 d5 h0 h1 h2 h3 h4 h5 e0 e1 e2 e3 e4 e5 e6 ibias
+ region0p region0n region1p region1n region2p region2n
+ level00p level00n level01p level01n level02p level02n level03p level03n
+ level10p level10n level11p level11n level12p level12n level13p level13n
+ level20p level20n level21p level21n level22p level22n level23p level23n
+ errorp errorn vdd vss refdac

.control
* Read the supply of this corner
op
let supply = v(vdd)
set supply = "$&supply"
setplot const

* Nominal steps and codes
let dstep = 2m
let hstep = 1m
let estep = 4.4m
let dcode = 25
let hcode = 10
let ecode = 34

* Apply the nominal codes
let i = 0
while i lt 6
  let bit = floor(dcode/2^i) - 2*floor(dcode/2^(i+1))
  alter vd$&i dc = $supply*bit
  let bit = floor(hcode/2^i) - 2*floor(hcode/2^(i+1))
  alter vh$&i dc = $supply*bit
  let i = i + 1
end
let unsigned = ecode + 128*(ecode lt 0)
let i = 0
while i lt 7
  let bit = floor(unsigned/2^i) - 2*floor(unsigned/2^(i+1))
  alter ve$&i dc = $supply*bit
  let i = i + 1
end

echo levels at d = 25, h1 = 10, e = 34
op
let power = -i(vsupply)*v(vdd)
let bias = v(ibias)
let dvalue = (v(region2p) - v(region2n))/2
let hvalue = (v(level13p) - v(level13n) - v(level10p) + v(level10n))/6
let worst = 0
let cmlow = 1
let cmhigh = 0
echo d measured $&dvalue V, nominal 50 mV
echo h1 measured $&hvalue V, nominal 10 mV
echo ibias pin at $&bias V
foreach b 0 1 2
  let level = v(region{$b}p) - v(region{$b}n)
  let formula = (2*$b - 2)*dvalue
  let common = (v(region{$b}p) + v(region{$b}n))/2
  let error = level - formula
  let worst = (abs(error) gt worst)*abs(error) + (abs(error) le worst)*worst
  let cmlow = (common lt cmlow)*common + (common ge cmlow)*cmlow
  let cmhigh = (common gt cmhigh)*common + (common le cmhigh)*cmhigh
  echo region$b level $&level formula $&formula error $&error common $&common
end
foreach b 0 1 2
  foreach c 0 1 2 3
    let level = v(level{$b}{$c}p) - v(level{$b}{$c}n)
    let formula = (2*$b - 2)*dvalue + (2*$c - 3)*hvalue
    let nominal = (2*$b - 2)*dcode*dstep + (2*$c - 3)*hcode*hstep
    let common = (v(level{$b}{$c}p) + v(level{$b}{$c}n))/2
    let error = level - formula
    let worst = (abs(error) gt worst)*abs(error) + (abs(error) le worst)*worst
    let cmlow = (common lt cmlow)*common + (common ge cmlow)*cmlow
    let cmhigh = (common gt cmhigh)*common + (common le cmhigh)*cmhigh
    echo level$b$c level $&level formula $&formula nominal $&nominal error $&error common $&common
  end
end
let level = v(errorp) - v(errorn)
let common = (v(errorp) + v(errorn))/2
let nominal = ecode*estep
echo error_level $&level nominal $&nominal common $&common
echo result worst_formula_error $&worst V
echo result common_low $&cmlow V common_high $&cmhigh V
echo result power $&power W
set worst = "$&worst"
set power = "$&power"
setplot const
let worst = $worst
let power = $power

* Sweep d with h1 at zero
echo sweeping d
let dvalues = vector(64)
let i = 0
while i lt 6
  alter vh$&i dc = 0
  let i = i + 1
end
let code = 0
while code lt 64
  let i = 0
  while i lt 6
    let bit = floor(code/2^i) - 2*floor(code/2^(i+1))
    alter vd$&i dc = $supply*bit
    let i = i + 1
  end
  op
  let value = (v(region2p) - v(region2n))/2
  set value = "$&value"
  destroy
  setplot const
  let dvalues[code] = $value
  let code = code + 1
end

* Sweep h1 with d at 25
echo sweeping h1
let hvalues = vector(64)
let i = 0
while i lt 6
  let bit = floor(dcode/2^i) - 2*floor(dcode/2^(i+1))
  alter vd$&i dc = $supply*bit
  let i = i + 1
end
let code = 0
while code lt 64
  let i = 0
  while i lt 6
    let bit = floor(code/2^i) - 2*floor(code/2^(i+1))
    alter vh$&i dc = $supply*bit
    let i = i + 1
  end
  op
  let value = (v(level13p) - v(level13n) - v(level10p) + v(level10n))/6
  set value = "$&value"
  destroy
  setplot const
  let hvalues[code] = $value
  let code = code + 1
end

* Sweep the error code
echo sweeping e
let evalues = vector(128)
let code = -64
while code lt 64
  let unsigned = code + 128*(code lt 0)
  let i = 0
  while i lt 7
    let bit = floor(unsigned/2^i) - 2*floor(unsigned/2^(i+1))
    alter ve$&i dc = $supply*bit
    let i = i + 1
  end
  op
  let value = v(errorp) - v(errorn)
  set value = "$&value"
  destroy
  setplot const
  let evalues[code + 64] = $value
  let code = code + 1
end

* Steps and differential nonlinearity
let dlsb = (dvalues[63] - dvalues[0])/63
let dsteps = dvalues[1,63] - dvalues[0,62]
let ddnl = vecmax(abs(dsteps/dlsb - 1))
let hlsb = (hvalues[63] - hvalues[0])/63
let hsteps = hvalues[1,63] - hvalues[0,62]
let hdnl = vecmax(abs(hsteps/hlsb - 1))
let elsb = (evalues[127] - evalues[0])/127
let esteps = evalues[1,127] - evalues[0,126]
let ednl = vecmax(abs(esteps/elsb - 1))
let dzero = dvalues[0]
let hzero = hvalues[0]
let ezero = evalues[64]
let elow = evalues[0]
let ehigh = evalues[127]
echo result d_step $&dlsb V d_dnl $&ddnl LSB d_at_zero $&dzero V
echo result h1_step $&hlsb V h1_dnl $&hdnl LSB h1_at_zero $&hzero V
echo result error_step $&elsb V error_dnl $&ednl LSB error_at_zero $&ezero V range $&elow to $&ehigh V
echo reference levels: done
.endc
.end

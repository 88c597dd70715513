slicer offset against trim code
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/slicer.spice

* supplies, clock and a differential input about the reference
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 0.375
vdiff diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
vrefp refp 0 0.375
vrefn refn 0 0.375
vck ck 0 pulse(0 {vdd} 40p 10p 10p 52.5p 200p)

* trim bits
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

X1 inp inn refp refn ck t0 t1 t2 t3 t4 t5 q qb vdd vss slicer
Cq q 0 0.5f
Cqb qb 0 0.5f
.control
op
let value = v(vdd)
set supply = $&value
destroy $curplot
let supply = $supply
let codes = vector(9)
compose codes values (-32) (-16) (-8) (-1) 0 1 8 16 31
let n = 0
while n < length(codes)
  let code = codes[n]
  let word = code
  if code < 0
    let word = code + 64
  end

  * set the bits of the two's complement code
  let bit = 0
  while bit < 6
    let level = supply * (word - 2 * floor(word / 2))
    let word = floor(word / 2)
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end

  * bisect the input that flips the decision
  let low = -0.15
  let high = 0.15
  let step = 0
  while step < 11
    let middle = (low + high) / 2
    alter vdiff dc = $&middle
    tran 0.5p 100p
    meas tran decision find v(q) at=95p
    set decision = $&decision
    destroy $curplot
    if $decision < 0
      echo measure failed
      quit 1
    end
    if $decision > supply / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset = 1000 * (low + high) / 2
  echo offset_mv_at_code_$&code = $&offset
  if code = 0
    let offsetzero = offset
  end
  if code = 31
    let offsettop = offset
  end
  if code = -32
    let offsetbottom = offset
  end
  let n = n + 1
end
let stepsize = (offsettop - offsetbottom) / 63
echo offset_mv_trim_zero = $&offsetzero
echo trim_step_mv = $&stepsize
echo trim_range_low_mv = $&offsetbottom
echo trim_range_high_mv = $&offsettop
.endc
.end

slicer offset against trim code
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
vck ck 0 pulse(0 {vdd} 20p 10p 10p 52.5p 125p)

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
let code = -32
let previous = 0
let stepmax = -1
let stepmin = 1000
let edges = 0
while code < 32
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

  * bisect the flipping input, near the last code's after the first
  * Read the fourth decision, because the trim bias takes three cycles to settle after the operating point.
  let low = -0.15
  let high = 0.15
  let count = 11
  if code > -32
    let low = previous - 0.01
    let high = previous + 0.025
    let count = 8
  end
  let bottom = low
  let top = high
  let step = 0
  while step < count
    let middle = (low + high) / 2
    alter vdiff dc = $&middle
    tran 0.5p 510p
    meas tran decision find v(q) at=505p
    set decision = $&decision
    destroy $curplot
    if $decision < -0.1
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
  let offset = (low + high) / 2

  * flag a result at the window edge, which hides a larger step
  if high - bottom < 0.0005
    let edges = edges + 1
  end
  if top - low < 0.0005
    let edges = edges + 1
  end
  let millivolts = 1000 * offset
  echo offset_mv_at_code_$&code = $&millivolts
  if code > -32
    let change = 1000 * (offset - previous)
    if change > stepmax
      let stepmax = change
    end
    if change < stepmin
      let stepmin = change
    end
  else
    let offsetbottom = millivolts
  end
  if code = 0
    let offsetzero = millivolts
  end
  let previous = offset
  let code = code + 1
end
let offsettop = 1000 * previous
let stepsize = (offsettop - offsetbottom) / 63
echo offset_mv_trim_zero = $&offsetzero
echo trim_step_mv = $&stepsize
echo trim_step_max_mv = $&stepmax
echo trim_step_min_mv = $&stepmin
echo trim_window_edges = $&edges
echo trim_range_low_mv = $&offsetbottom
echo trim_range_high_mv = $&offsettop
.endc
.end

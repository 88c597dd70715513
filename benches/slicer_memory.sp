slicer threshold after a run of decisions
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/slicer.spice

* drive supplies and the clock through 50 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vcksource cksource 0 pulse(0 {vdd} 20p 10p 10p 52.5p 125p)
rck cksource ck 50

* drive the test value plus a 50 mV history for the third to fifth decisions
* The first two decisions see the test value alone, because the trim bias takes a few cycles to settle after the operating point.
vcm cm 0 0.375
vtest test 0 0
vpolarity polarity 0 -1
vshape shape 0 pwl(0 0 225p 0 240p 1 605p 1 620p 0)
bsign sign 0 v = v(test) + 0.05 * v(polarity) * v(shape)
einp inpsource cm sign 0 0.5
einn innsource cm sign 0 -0.5
rinp inpsource inp 50
rinn innsource inn 50
vrefp refp 0 0.375
vrefn refn 0 0.375

* hold trim at code 0
vtrim trim 0 0
X1 inp inn refp refn ck trim trim trim trim trim trim q qb vdd vss slicer
Cq q 0 1f
Cqb qb 0 1f
.nodeset v(q)=0 v(qb)={vdd}

.control
op
let supply = v(vdd)
set supply = $&supply
destroy $curplot
let supply = $supply
let failures = 0
let lowhistory = 0
let highhistory = 0

* bisect the flipping test value after each history
foreach sense -1 1
  alter vpolarity dc = $sense
  set history = highs
  if $sense < 0
    set history = lows
  end
  let low = -0.03
  let high = 0.03
  let step = 0
  while step < 12
    let middle = (low + high) / 2
    alter vtest dc = $&middle
    tran 0.5p 755p
    let last = -1
    let decision = -1
    let split = -1
    let splitn = -1
    meas tran last find v(q) at=630p
    meas tran decision find v(q) at=755p
    meas tran split find v(x1.outp) at=640p
    meas tran splitn find v(x1.outn) at=640p
    set lastdecision = $&last
    set nowdecision = $&decision
    let imbalance = 1000 * (split - splitn)
    set imbalance = $&imbalance
    if split < -0.1
      set imbalance = unread
    end
    if splitn < -0.1
      set imbalance = unread
    end
    destroy $curplot

    * stop when a read fails or the history did not decide as meant
    if $nowdecision < -0.1
      echo after $history step $&step: decision not read
      let failures = failures + 1
      break
    end
    if $lastdecision < -0.1
      echo after $history step $&step: history decision not read
      let failures = failures + 1
      break
    end
    if $sense < 0
      if $lastdecision > supply / 2
        echo after $history step $&step: history decided high
        let failures = failures + 1
      end
    else
      if $lastdecision < supply / 2
        echo after $history step $&step: history decided low
        let failures = failures + 1
      end
    end

    if $nowdecision > supply / 2
      let high = middle
    else
      let low = middle
    end
    let millivolts = 1000 * middle
    echo after $history step $&step of 12: input $&millivolts mV, q $nowdecision V, outp - outn $imbalance mV 5 ps before ck
    let step = step + 1
  end

  * flag a flip at the window edge
  if high > 0.0299
    let failures = failures + 1
  end
  if low < -0.0299
    let failures = failures + 1
  end
  let threshold = 500 * (low + high)
  if $sense < 0
    let lowhistory = threshold
  else
    let highhistory = threshold
  end
end

let memory = lowhistory - highhistory
echo threshold_mv_after_lows = $&lowhistory
echo threshold_mv_after_highs = $&highhistory
echo memory_mv = $&memory
echo memory_failures = $&failures
.endc
.end

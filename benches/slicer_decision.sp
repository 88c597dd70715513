slicer decision and clock-to-q
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param reference=0.1 overdrive=0.02
.include $ROOT/build/slicer.spice

* supplies and clock
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 125p 10p 10p 52.5p 125p)

* input swings about the reference and changes sign while ck is low
vcm cm 0 0.375
vsign sign 0 pulse({reference+overdrive} {reference-overdrive} 100p 5p 5p 120p 250p)
Einp inp cm sign 0 0.5
Einn inn cm sign 0 -0.5
vrefp refp 0 {0.375+reference/2}
vrefn refn 0 {0.375-reference/2}

* trim at code 0
vtrim trim 0 0
X1 inp inn refp refn ck trim trim trim trim trim trim q qb vdd vss slicer
Cq q 0 1f
Cqb qb 0 1f

.control
let wrong = 0
foreach millivolts 20 5
  let drive = $millivolts / 1000
  alterparam overdrive = $&drive
  reset
  tran 0.5p 900p
  let half = v(vdd)[0] / 2

  * measure cycles 3 to 6, where the sign is negative on odd cycles
  let cycle = 3
  while cycle < 7
    let edge = 125p * cycle + 5p
    let later = edge + 110p
    meas tran qnow find v(q) at=$&later
    let positive = 1 - (cycle - 2 * floor(cycle / 2))
    if positive > 0.5
      if qnow < half
        let wrong = wrong + 1
      end
    else
      if qnow > half
        let wrong = wrong + 1
      end
    end
    let tq = -1
    let tqb = -1
    meas tran tq when v(q)=$&half td=$&edge cross=1
    meas tran tqb when v(qb)=$&half td=$&edge cross=1
    let delay = (tq - edge) * 1e12
    let delayqb = (tqb - edge) * 1e12
    if delayqb > delay
      let delay = delayqb
    end
    if tq < 0
      let delay = 999
    end
    if tqb < 0
      let delay = 999
    end
    if cycle < 5
      if positive > 0.5
        echo clock_to_q_ps_rise_mv_$millivolts = $&delay
      else
        echo clock_to_q_ps_fall_mv_$millivolts = $&delay
      end
    end
    let cycle = cycle + 1
  end
end
echo decisions_wrong = $&wrong
.endc
.end

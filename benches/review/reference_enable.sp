reference selection at the candidate slicer
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/refdac.spice
.include $ROOT/build/refsel.spice
.include $ROOT/build/slicer_candidate.spice

* Timing, stretched 1.4 times at the slow supply
.param stretch = {vdd < 0.69 ? 1.4 : 1}
.param symbol = 125p
.param start = 500p
.param first = {start-3*symbol}
.param resolve = {15p*stretch}
.param strobe = {30p*stretch}
.param lead = 40p
.param edge = 5p
.param half = 62.5p

* Timing readback for the control block, in ps
vstretch stretch 0 {stretch}
vstart start 0 {start*1e12}
vresolve resolve 0 {resolve*1e12}
vstrobe strobe 0 {strobe*1e12}

* Supply, bias and codes (d = 25, h1 = 10, e = 34)
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 20u
vhigh high 0 {vdd}
vlow low 0 0

xreference high low low high high low low high low high low low low high low low low high low ibias
+ region0p region0n region1p region1n region2p region2n
+ level00p level00n level01p level01n level02p level02n level03p level03n
+ level10p level10n level11p level11n level12p level12n level13p level13n
+ level20p level20n level21p level21n level22p level22n level23p level23n
+ errorp errorn vdd vss refdac

* Region thermometer, 000 and 111 in turn
vta ta 0 pulse(0 {vdd} {start+resolve} {edge} {edge} {symbol-edge} {2*symbol})
vtb tb 0 pulse(0 {vdd} {start+half+resolve} {edge} {edge} {symbol-edge} {2*symbol})

* Previous pair 0, 2, 1 in turn, switching ahead of ckd, pair 1 at the start
vsela0 sela0 0 pulse(0 {vdd} {first+strobe-lead} {edge} {edge} {symbol-edge} {3*symbol})
vsela2 sela2 0 pulse(0 {vdd} {first+symbol+strobe-lead} {edge} {edge} {symbol-edge} {3*symbol})
vsela1 sela1 0 pulse({vdd} 0 {first+strobe-lead} {edge} {edge} {2*symbol-edge} {3*symbol})
vsela0b sela0b 0 pulse({vdd} 0 {first+strobe-lead} {edge} {edge} {symbol-edge} {3*symbol})
vsela2b sela2b 0 pulse({vdd} 0 {first+symbol+strobe-lead} {edge} {edge} {symbol-edge} {3*symbol})
vsela1b sela1b 0 pulse(0 {vdd} {first+strobe-lead} {edge} {edge} {2*symbol-edge} {3*symbol})
vselb0 selb0 0 pulse(0 {vdd} {first+half+strobe-lead} {edge} {edge} {symbol-edge} {3*symbol})
vselb2 selb2 0 pulse(0 {vdd} {first+half+symbol+strobe-lead} {edge} {edge} {symbol-edge} {3*symbol})
vselb1 selb1 0 pulse({vdd} 0 {first+half+strobe-lead} {edge} {edge} {2*symbol-edge} {3*symbol})
vselb0b selb0b 0 pulse({vdd} 0 {first+half+strobe-lead} {edge} {edge} {symbol-edge} {3*symbol})
vselb2b selb2b 0 pulse({vdd} 0 {first+half+symbol+strobe-lead} {edge} {edge} {symbol-edge} {3*symbol})
vselb1b selb1b 0 pulse(0 {vdd} {first+half+strobe-lead} {edge} {edge} {2*symbol-edge} {3*symbol})

* Four selectors, two candidates a phase
xa0 level00p level00n level01p level01n level02p level02n level10p level10n level11p level11n level12p level12n
+ level20p level20n level21p level21n level22p level22n sela0 sela1 sela2 sela0b sela1b sela2b sela2 sela2b ta ta ta
+ a0refp0 a0refn0 a0refp1 a0refn1 a0refp2 a0refn2 a0en0 a0en1 a0en2 vdd vss refsel
xa1 level01p level01n level02p level02n level03p level03n level11p level11n level12p level12n level13p level13n
+ level21p level21n level22p level22n level23p level23n sela0 sela1 sela2 sela0b sela1b sela2b sela0b sela0 ta ta ta
+ a1refp0 a1refn0 a1refp1 a1refn1 a1refp2 a1refn2 a1en0 a1en1 a1en2 vdd vss refsel
xb0 level00p level00n level01p level01n level02p level02n level10p level10n level11p level11n level12p level12n
+ level20p level20n level21p level21n level22p level22n selb0 selb1 selb2 selb0b selb1b selb2b selb2 selb2b tb tb tb
+ b0refp0 b0refn0 b0refp1 b0refn1 b0refp2 b0refn2 b0en0 b0en1 b0en2 vdd vss refsel
xb1 level01p level01n level02p level02n level03p level03n level11p level11n level12p level12n level13p level13n
+ level21p level21n level22p level22n level23p level23n selb0 selb1 selb2 selb0b selb1b selb2b selb0b selb0 tb tb tb
+ b1refp0 b1refn0 b1refp1 b1refn1 b1refp2 b1refn2 b1en0 b1en1 b1en2 vdd vss refsel

* Held sample and candidate clocks
vheldp heldp 0 {0.375 + 0.01}
vheldn heldn 0 {0.375 - 0.01}
vckda ckda 0 pulse(0 {vdd} {start+strobe-edge/2} {edge} {edge} {half-edge} {symbol})
vckdb ckdb 0 pulse(0 {vdd} {start+half+strobe-edge/2} {edge} {edge} {half-edge} {symbol})

* Candidate slicers, trim at zero, and the decode load on each enable
xslicera0 heldp heldn a0refp0 a0refn0 a0refp1 a0refn1 a0refp2 a0refn2 a0en0 a0en1 a0en2 ckda
+ vss vss vss vss vss vss a0q a0qb vdd vss slicer_candidate
xslicera1 heldp heldn a1refp0 a1refn0 a1refp1 a1refn1 a1refp2 a1refn2 a1en0 a1en1 a1en2 ckda
+ vss vss vss vss vss vss a1q a1qb vdd vss slicer_candidate
xslicerb0 heldp heldn b0refp0 b0refn0 b0refp1 b0refn1 b0refp2 b0refn2 b0en0 b0en1 b0en2 ckdb
+ vss vss vss vss vss vss b0q b0qb vdd vss slicer_candidate
xslicerb1 heldp heldn b1refp0 b1refn0 b1refp1 b1refn1 b1refp2 b1refn2 b1en0 b1en1 b1en2 ckdb
+ vss vss vss vss vss vss b1q b1qb vdd vss slicer_candidate
.subckt decodeload en0 en1 en2
c0 en0 0 0.3f
c1 en1 0 0.3f
c2 en2 0 0.3f
.ends decodeload
xdecodea0 a0en0 a0en1 a0en2 decodeload
xdecodea1 a1en0 a1en1 a1en2 decodeload
xdecodeb0 b0en0 b0en1 b0en2 decodeload
xdecodeb1 b1en0 b1en1 b1en2 decodeload

.control
* Read the static levels and the timing
op
let supply = v(vdd)
let stretch = v(stretch)
let start = v(start)*1p
let resolve = v(resolve)*1p
let strobe = v(strobe)*1p
set supply = "$&supply"
set stretch = "$&stretch"
set start = "$&start"
set resolve = "$&resolve"
set strobe = "$&strobe"
let power = -i(vsupply)*v(vdd)
set power = "$&power"
set staticplot = $curplot
setplot const
let statics = vector(12)
foreach b 0 1 2
  foreach c 0 1 2 3
    setplot $staticplot
    let static = v(level{$b}{$c}p) - v(level{$b}{$c}n)
    set static = "$&static"
    setplot const
    let statics[4*$b + $c] = $static
  end
end
echo reference selection: supply $supply V, timing stretch $stretch

* Run 28 symbols a phase
echo reference selection: transient
tran 1p 4.1n 0 1p
linearize
let step = time[1] - time[0]
let midway = $supply/2
let upper = 0.9*$supply
let lower = 0.1*$supply
let worst = 0
let worstsettle = 0
let worstdelay = 0
let wrong = 0
let count = 0

* Check every candidate at every ckd edge
let number = 0
foreach name a0 a1 b0 b1
  let candidate = number - 2*floor(number/2)
  let phase = 62.5p*floor(number/2)
  let number = number + 1
  let worstname = 0

  * Skip three symbols while the pair pattern starts
  let k = 3
  while k lt 28
    let boundary = 2*(k - 2*floor(k/2) eq 0)
    let remainder = k - 3*floor(k/3)
    let previous = 2*(remainder eq 1) + (remainder eq 2)
    let level = previous + candidate
    let other = 2 - boundary

    * Threshold at the ckd edge
    let index = floor(($start + phase + k*125p + $strobe)/step + 0.5)
    let actual = v({$name}refp$&boundary)[index] - v({$name}refn$&boundary)[index]
    let expected = statics[4*boundary + level]
    let error = actual - expected
    let worstname = (abs(error) gt worstname)*abs(error) + (abs(error) le worstname)*worstname
    let enabled = v({$name}en$&boundary)[index]
    let middle = v({$name}en1)[index]
    let opposite = v({$name}en$&other)[index]
    let wrong = wrong + (enabled lt midway) + (middle gt midway) + (opposite gt midway)

    * Enable settling after the thermometer edge
    let index = floor(($start + phase + k*125p + $resolve + 2.5p)/step + 0.5)
    let first = index
    let crossed = 0
    while crossed eq 0
      let enabled = v({$name}en$&boundary)[index]
      let middle = v({$name}en1)[index]
      let opposite = v({$name}en$&other)[index]
      let crossed = (enabled gt midway)*(middle lt midway)*(opposite lt midway) + (index - first gt 100)
      let index = index + 1
    end
    let delay = (index - 1 - first)*step
    let worstdelay = (delay gt worstdelay)*delay + (delay le worstdelay)*worstdelay
    let index = first
    let settled = 0
    while settled eq 0
      let enabled = v({$name}en$&boundary)[index]
      let middle = v({$name}en1)[index]
      let opposite = v({$name}en$&other)[index]
      let settled = (enabled gt upper)*(middle lt lower)*(opposite lt lower) + (index - first gt 100)
      let index = index + 1
    end
    let settle = (index - 1 - first)*step
    let worstsettle = (settle gt worstsettle)*settle + (settle le worstsettle)*worstsettle
    let count = count + 1
    let k = k + 1
  end
  let worst = (worstname gt worst)*worstname + (worstname le worst)*worst
  echo candidate $name worst threshold error $&worstname V
end
let within = worst le 3m
echo result threshold_error $&worst V over $&count edges, limit 3 mV, within $&within
echo result enable_delay $&worstdelay s from the thermometer edge to half the supply
echo result enable_settle $&worstsettle s from the thermometer edge to 10 and 90 percent
echo result enable_errors $&wrong at the ckd edge, judged at half the supply
echo result supply_power $power W for the reference, four selectors and four slicers
echo reference selection: done
.endc
.end

reference settling after a selection step
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/refdac.spice
.include $ROOT/build/refsel.spice

* Timing, previous pair 0 to 2 at the first step and back at the second
.param first = 300p
.param second = 700p
.param edge = 5p
vfirst firstnode 0 {first*1e12}
vsecond secondnode 0 {second*1e12}

* Supply, bias and codes (d = 25, e = 34, h1 set below)
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 20u
vhigh high 0 {vdd}
vlow low 0 0
vh0 h0 0 0
vh1 h1 0 0
vh2 h2 0 0
vh3 h3 0 0
vh4 h4 0 0
vh5 h5 0 0

xreference high low low high high low h0 h1 h2 h3 h4 h5 low high low low low high low ibias
+ region0p region0n region1p region1n region2p region2n
+ level00p level00n level01p level01n level02p level02n level03p level03n
+ level10p level10n level11p level11n level12p level12n level13p level13n
+ level20p level20n level21p level21n level22p level22n level23p level23n
+ errorp errorn vdd vss refdac

* Pair selection and region thermometer at 000
vsel0 sel0 0 pulse({vdd} 0 {first} {edge} {edge} {second-first-edge} 10n)
vsel0b sel0b 0 pulse(0 {vdd} {first} {edge} {edge} {second-first-edge} 10n)
vsel2 sel2 0 pulse(0 {vdd} {first} {edge} {edge} {second-first-edge} 10n)
vsel2b sel2b 0 pulse({vdd} 0 {first} {edge} {edge} {second-first-edge} 10n)
vsel1 sel1 0 0
vsel1b sel1b 0 {vdd}

* Candidate 0 selector with slicer inputs and enable loads
xselect level00p level00n level01p level01n level02p level02n level10p level10n level11p level11n level12p level12n
+ level20p level20n level21p level21n level22p level22n sel0 sel1 sel2 sel0b sel1b sel2b sel2 sel2b vss vss vss
+ refp0 refn0 refp1 refn1 refp2 refn2 en0 en1 en2 vdd vss refsel
cp0 refp0 0 1f
cn0 refn0 0 1f
cp1 refp1 0 1f
cn1 refn1 0 1f
cp2 refp2 0 1f
cn2 refn2 0 1f
ce0 en0 0 0.6f
ce1 en1 0 0.6f
ce2 en2 0 0.6f

.control
op
let supply = v(vdd)
let first = v(firstnode)*1p
let second = v(secondnode)*1p
set supply = "$&supply"
set first = "$&first"
set second = "$&second"
setplot const
let worst = 0

* Step the pair at two values of h1
foreach hcode 10 40
  let i = 0
  while i lt 6
    let bit = floor($hcode/2^i) - 2*floor($hcode/2^(i+1))
    alter vh$&i dc = $supply*bit
    let i = i + 1
  end
  echo settling: h1 code $hcode
  tran 0.5p 1.1n 0 0.5p
  linearize
  let step = time[1] - time[0]
  foreach b 0 1 2
    foreach which 0 1
      let start = $first*(1 - $which) + $second*$which
      let target = 2*(1 - $which)
      let final = v(level{$b}2p)[0] - v(level{$b}2n)[0]
      if $which eq 1
        let final = v(level{$b}0p)[0] - v(level{$b}0n)[0]
      end

      * Scan back from the end of the window
      let begin = floor((start + 2.5p)/step + 0.5)
      let index = floor((start + 250p)/step + 0.5)
      let outside = 0
      while outside eq 0
        let value = v(refp$b)[index] - v(refn$b)[index]
        let outside = (abs(value - final) gt 2m) + (index le begin)
        let index = index - 1
      end
      let settle = (index + 1 - begin)*step
      let worst = (settle gt worst)*settle + (settle le worst)*worst
      echo boundary $b step to pair $&target settles within 2 mV after $&settle s
    end
  end
  set worst = "$&worst"
  destroy
  setplot const
  let worst = $worst
end
echo result settle_2mv $&worst s, limit 40 ps at ss
echo settling: done
.endc
.end

reference selector truth table
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/refsel.spice

* Supply and a distinct level on every input, around 0.375 V
vsupply vdd 0 {vdd}
vground vss 0 0
vin00p in00p 0 0.300
vin00n in00n 0 0.450
vin01p in01p 0 0.310
vin01n in01n 0 0.440
vin02p in02p 0 0.320
vin02n in02n 0 0.430
vin10p in10p 0 0.330
vin10n in10n 0 0.420
vin11p in11p 0 0.340
vin11n in11n 0 0.410
vin12p in12p 0 0.350
vin12n in12n 0 0.400
vin20p in20p 0 0.360
vin20n in20n 0 0.390
vin21p in21p 0 0.370
vin21n in21n 0 0.380
vin22p in22p 0 0.455
vin22n in22n 0 0.295

* Controls, set by the control block
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel0b sel0b 0 0
vsel1b sel1b 0 0
vsel2b sel2b 0 0
vpos pos 0 0
vposb posb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0

xselect in00p in00n in01p in01n in02p in02n in10p in10n in11p in11n in12p in12n in20p in20n in21p in21n in22p in22n
+ sel0 sel1 sel2 sel0b sel1b sel2b pos posb t0 t1 t2 refp0 refn0 refp1 refn1 refp2 refn2 en0 en1 en2 vdd vss refsel

.control
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let failures = 0
let cases = 0

* Every pair choice with both signs and every thermometer code
foreach pair 0 1 2
  foreach sign 0 1
    foreach region 0 1 2 3
      foreach j 0 1 2
        alter vsel{$j} dc = $supply*($j eq $pair)
        alter vsel{$j}b dc = $supply*($j ne $pair)
      end
      alter vpos dc = $supply*$sign
      alter vposb dc = $supply*(1 - $sign)
      alter vt0 dc = $supply*($region ge 1)
      alter vt1 dc = $supply*($region ge 2)
      alter vt2 dc = $supply*($region ge 3)
      op

      * Expected enables from the region and the sign
      let t0 = $region ge 1
      let t1 = $region ge 2
      let t2 = $region ge 3
      let want0 = $sign*(1 - t1) + (1 - $sign)*(1 - t0)
      let want1 = $sign*t1*(1 - t2) + (1 - $sign)*t0*(1 - t1)
      let want2 = $sign*t2 + (1 - $sign)*t1
      let bad = (abs(v(en0) - want0*$supply) gt 0.05) + (abs(v(en1) - want1*$supply) gt 0.05) + (abs(v(en2) - want2*$supply) gt 0.05)

      * Selected pair on every boundary
      foreach b 0 1 2
        let bad = bad + (abs(v(refp{$b}) - v(in{$b}{$pair}p)) gt 0.5m) + (abs(v(refn{$b}) - v(in{$b}{$pair}n)) gt 0.5m)
      end
      let en0 = v(en0)
      let en1 = v(en1)
      let en2 = v(en2)
      echo pair $pair positive $sign region $region enables $&en0 $&en1 $&en2 faults $&bad
      set bad = "$&bad"
      destroy
      setplot const
      let failures = failures + $bad
      let cases = cases + 1
    end
  end
end
echo result logic_faults $&failures over $&cases cases
echo reference selector: done
.endc
.end

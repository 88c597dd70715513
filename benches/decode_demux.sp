demux shift and load with a known sequence
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/demux.spice

* supplies and clocks at 8 GHz and 2 GHz
* The supply ramps over the first 40 ps because the closed latches have no operating point at slow and cold
Vvdd vdd 0 pwl(0 0 40p {vdd})
Vvss vss 0 0
Vckd ckd 0 pulse(0 {vdd} 22.5p 15p 15p 47.5p 125p)
Vckdb ckdb 0 pulse({vdd} 0 22.5p 15p 15p 47.5p 125p)
Vclk2g clk2g 0 pulse(0 {vdd} 567.5p 15p 15p 235p 500p)

* symbols, each valid 30 ps after its ckd rise
Vmsb msb 0 pwl(0 {vdd} 185p {vdd} 200p 0 310p 0 325p {vdd} 435p {vdd} 450p 0 810p 0 825p {vdd} 935p {vdd} 950p 0 1435p 0 1450p {vdd} 1685p {vdd} 1700p 0 2060p 0 2075p {vdd} 2185p {vdd} 2200p 0 2685p 0 2700p {vdd} 2810p {vdd} 2825p 0 3310p 0 3325p {vdd} 3560p {vdd} 3575p 0)
Vlsb lsb 0 pwl(0 {vdd} 185p {vdd} 200p 0 560p 0 575p {vdd} 685p {vdd} 700p 0 1185p 0 1200p {vdd} 2060p {vdd} 2075p 0 2560p 0 2575p {vdd} 3185p {vdd} 3200p 0 3435p 0 3450p {vdd} 3560p {vdd} 3575p 0 3685p 0 3700p {vdd})
Verr err 0 pwl(0 0 185p 0 200p {vdd} 435p {vdd} 450p 0 685p 0 700p {vdd} 1310p {vdd} 1325p 0 1560p 0 1575p {vdd} 1810p {vdd} 1825p 0 2060p 0 2075p {vdd} 2685p {vdd} 2700p 0 2810p 0 2825p {vdd} 3060p {vdd} 3075p 0 3310p 0 3325p {vdd} 3435p {vdd} 3450p 0 3685p 0 3700p {vdd})

* expected words, in units of vdd
Vexpect_msb0 expect_msb0 0 pwl(0 1 1075p 1 1090p 0 2075p 0 2090p 1 3075p 1 3090p 0)
Vexpect_msb1 expect_msb1 0 pwl(0 0 3075p 0 3090p 1 3575p 1 3590p 0)
Vexpect_msb2 expect_msb2 0 pwl(0 1 1575p 1 1590p 0 3575p 0 3590p 1)
Vexpect_msb3 expect_msb3 0 pwl(0 0 1575p 0 1590p 1 2075p 1 2090p 0 3575p 0 3590p 1)
Vexpect_lsb0 expect_lsb0 0 pwl(0 1 1575p 1 1590p 0 2075p 0 2090p 1 2575p 1 2590p 0 3075p 0 3090p 1)
Vexpect_lsb1 expect_lsb1 0 pwl(0 0 1575p 0 1590p 1 2575p 1 2590p 0 3075p 0 3090p 1 3575p 1 3590p 0)
Vexpect_lsb2 expect_lsb2 0 pwl(0 0 1575p 0 1590p 1 2575p 1 2590p 0 3075p 0 3090p 1 3575p 1 3590p 0)
Vexpect_lsb3 expect_lsb3 0 pwl(0 0 1575p 0 1590p 1 2575p 1 2590p 0 3075p 0 3090p 1)
Vexpect_err0 expect_err0 0 pwl(0 0 1575p 0 1590p 1 3575p 1 3590p 0)
Vexpect_err1 expect_err1 0 pwl(0 1 3075p 1 3090p 0)
Vexpect_err2 expect_err2 0 pwl(0 1 1575p 1 1590p 0 2575p 0 2590p 1)
Vexpect_err3 expect_err3 0 pwl(0 0 1075p 0 1090p 1 1575p 1 1590p 0 2575p 0 2590p 1 3575p 1 3590p 0)

* cell and logic loads
Xdemux msb lsb err ckd ckdb clk2g msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 err0 err1 err2 err3 vdd vss demux
Cmsb0 msb0 0 1f
Cmsb1 msb1 0 1f
Cmsb2 msb2 0 1f
Cmsb3 msb3 0 1f
Clsb0 lsb0 0 1f
Clsb1 lsb1 0 1f
Clsb2 lsb2 0 1f
Clsb3 lsb3 0 1f
Cerr0 err0 0 1f
Cerr1 err1 0 1f
Cerr2 err2 0 1f
Cerr3 err3 0 1f

.control
echo shifting 30 symbols and loading 7 words
tran 5p 4075p 0 1p
linearize
let last = length(time) - 1
let vsupply = v(vdd)[last]
let phase = time - 500p*floor((time - 575p)/500p + 1e-6) - 575p
let sample = (abs(phase - 250p) lt 1p) * (time gt 575p)
let samples = mean(sample)*length(sample)
echo checking $&samples words
let failures = 0
let wrong = mean((abs(v(msb0)/vsupply - v(expect_msb0)) gt 0.5)*sample)*length(sample)
echo msb0 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(msb1)/vsupply - v(expect_msb1)) gt 0.5)*sample)*length(sample)
echo msb1 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(msb2)/vsupply - v(expect_msb2)) gt 0.5)*sample)*length(sample)
echo msb2 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(msb3)/vsupply - v(expect_msb3)) gt 0.5)*sample)*length(sample)
echo msb3 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(lsb0)/vsupply - v(expect_lsb0)) gt 0.5)*sample)*length(sample)
echo lsb0 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(lsb1)/vsupply - v(expect_lsb1)) gt 0.5)*sample)*length(sample)
echo lsb1 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(lsb2)/vsupply - v(expect_lsb2)) gt 0.5)*sample)*length(sample)
echo lsb2 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(lsb3)/vsupply - v(expect_lsb3)) gt 0.5)*sample)*length(sample)
echo lsb3 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(err0)/vsupply - v(expect_err0)) gt 0.5)*sample)*length(sample)
echo err0 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(err1)/vsupply - v(expect_err1)) gt 0.5)*sample)*length(sample)
echo err1 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(err2)/vsupply - v(expect_err2)) gt 0.5)*sample)*length(sample)
echo err2 wrong words $&wrong
let failures = failures + wrong
let wrong = mean((abs(v(err3)/vsupply - v(expect_err3)) gt 0.5)*sample)*length(sample)
echo err3 wrong words $&wrong
let failures = failures + wrong
if samples lt 7
  echo demux FAIL only $&samples of 7 words checked
else
  if failures eq 0
    echo demux PASS
  else
    echo demux FAIL $&failures wrong outputs
  end
end
.endc
.end

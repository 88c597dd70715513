pi phase step bench
.include ../build/bias.spice
.include ../build/ckin.spice
.include ../build/pi.spice
.include ../build/ckbuf.spice
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param edge=15p

* Supply the cells
vdd vdd 0 {vdd}

* Bias the clock path from the bias cell, as the lane does
* The other bias outputs are left open, so their mirrors sit in triode at the supply.
xbias ib_ctle ib_vga ib_refdac ib_ckin ib_pi ib_ckbuf vdd 0 bias

* Drive quadrature clocks through 50 ohm, Q lagging by 31.25 ps
vip srcip 0 pulse(0.3 0.6 0 {edge} {edge} {62.5p-edge} 125p)
vin srcin 0 pulse(0.6 0.3 0 {edge} {edge} {62.5p-edge} 125p)
vqp srcqp 0 pulse(0.3 0.6 31.25p {edge} {edge} {62.5p-edge} 125p)
vqn srcqn 0 pulse(0.6 0.3 31.25p {edge} {edge} {62.5p-edge} 125p)
rip srcip ckip 50
rin srcin ckin 50
rqp srcqp ckqp 50
rqn srcqn ckqn 50

* Hold the code bits, set per run
vpi0 pi0 0 0
vpi1 pi1 0 0
vpi2 pi2 0 0
vpi3 pi3 0 0
vpi4 pi4 0 0
vpi5 pi5 0 0

* Place the clock path as in the lane
xckin ckip ckin ckqp ckqn ib_ckin clock_ip clock_in clock_qp clock_qn vdd 0 ckin
xpi clock_ip clock_in clock_qp clock_qn pi0 pi1 pi2 pi3 pi4 pi5 ib_pi outp outn vdd 0 pi
xckbuf outp outn ib_ckbuf ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b
+ clk2g_a clk2g_b clk1g vdd 0 ckbuf

* Wire loads between the cells
cwire_ib_ckin ib_ckin 0 {cwire*cscale}
cwire_ib_pi ib_pi 0 {cwire*cscale}
cwire_ib_ckbuf ib_ckbuf 0 {cwire*cscale}
cwire_clock_ip clock_ip 0 {cwire*cscale}
cwire_clock_in clock_in 0 {cwire*cscale}
cwire_clock_qp clock_qp 0 {cwire*cscale}
cwire_clock_qn clock_qn 0 {cwire*cscale}
cwire_outp outp 0 {cwire*cscale}
cwire_outn outn 0 {cwire*cscale}

* Clock buffer output loads
cload_ck_a ck_a 0 5f
cload_ck_b ck_b 0 5f
cload_ckd_a ckd_a 0 5f
cload_ckdb_a ckdb_a 0 5f
cload_ckd_b ckd_b 0 5f
cload_ckdb_b ckdb_b 0 5f
cload_trk_a trk_a 0 5f
cload_trkb_a trkb_a 0 5f
cload_trk_b trk_b 0 5f
cload_trkb_b trkb_b 0 5f
cload_clk2g_a clk2g_a 0 5f
cload_clk2g_b clk2g_b 0 5f
cload_clk1g clk1g 0 5f

.control
* Hold code 0 for 2 ns, then set each code for three periods. The window tap of the cell settles over about
* 2 ns, so a run from an operating point would read some crossings up to 0.6 ps early at ss. Each code is set
* 5 ps after a clock period begins, because a stop on a clock source's corner can be missed.
let settle = 2n
let span = 375p
let code = 1
while code < 64
  let start = settle + span*code + 5p
  stop when time = $&start
  let code = code + 1
end
let finish = settle + span*64

* Run at 1 ps, which reads every phase within 0.01 ps of a 0.5 ps run at tt and ff in about half the time
tran 1p $&finish

* Read the supply for the code levels
let supply = v(vdd)[0]
let phase = vector(64)
let count = 0
let failures = 0

* Step the code at each stop
let code = 1
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = supply * (rest - 2*floor(rest/2))
    alter vpi$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  resume
  let code = code + 1
end

* Measure the output phase at every code, from 250 ps into the period in which the code was set
let reference = v(srcip) - v(srcin)
let output = v(outp) - v(outn)
let code = 0
while code < 64
  let from = settle + span*code + 250p
  let tref = -1
  let tout = -1
  meas tran tref when reference=0 rise=1 td=$&from
  meas tran tout when output=0 rise=1 td=$&from

  * Read the code back from the pins
  let found = 0
  let bit = 0
  while bit < 6
    let level = -1
    meas tran level find v(pi$&bit) at=$&from
    if level > supply/2
      let found = found + 2^bit
    end
    let bit = bit + 1
  end
  if found <> code
    echo Error: code $&found on the pins where $&code was set
    let failures = failures + 1
  end
  if tref < 0 or tout < 0
    echo Error: no output crossing at code $&code
    let failures = failures + 1
  else
    let delay = 1e12*(tout - tref)
    let value = delay - 125*floor(delay/125)
    let phase[code] = value
    let count = count + 1
    echo code $&code phase_ps $&value
  end
  let code = code + 1
end

* Step through adjacent codes, 63 wrapping to 0
let largest = 0
let reversals = 0
let total = 0
let index = 0
while index < 64
  let next = index + 1 - 64*floor((index + 1)/64)
  let difference = phase[next] - phase[index]
  let step = difference - 125*floor((difference + 62.5)/125)
  let total = total + step
  if step > largest
    let largest = step
  end
  if step < 0
    let reversals = reversals + 1
    if -step > largest
      let largest = -step
    end
  end
  let index = index + 1
end

* Reject a sweep with a missing code or a phase that does not wrap once
echo codes = $&count
if failures > 0
  echo Error: $&failures codes were not measured
  quit 1
end
if abs(total - 125) > 1
  echo Error: the phase moved $&total ps over the 64 codes, not 125
  quit 1
end
echo max_step_ps = $&largest
echo reversals = $&reversals
quit 0
.endc
.end

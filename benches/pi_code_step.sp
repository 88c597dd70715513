pi code step edge count
.include ../build/ckin.spice
.include ../build/pi.spice
.include ../build/ckbuf.spice
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param edge=15p code_edge=20p first_step=2n step=500p

* Supply the cells and their bias
vdd vdd 0 {vdd}
iclock vdd ibias_clock 20u
iinterp vdd ibias_interp 20u
ibuffer 0 ibias_buffer 20u

* Drive quadrature clocks through 50 ohm, Q lagging by 31.25 ps
vip srcip 0 pulse(0.3 0.6 0 {edge} {edge} {62.5p-edge} 125p)
vin srcin 0 pulse(0.6 0.3 0 {edge} {edge} {62.5p-edge} 125p)
vqp srcqp 0 pulse(0.3 0.6 31.25p {edge} {edge} {62.5p-edge} 125p)
vqn srcqn 0 pulse(0.6 0.3 31.25p {edge} {edge} {62.5p-edge} 125p)
rip srcip ckip 50
rin srcin ckin 50
rqp srcqp ckqp 50
rqn srcqn ckqn 50

* Count the code up one step every 500 ps from code 0, wrapping 63 to 0
vpi0 pi0 0 pulse(0 {vdd} {first_step} {code_edge} {code_edge} {step-code_edge} {2*step})
vpi1 pi1 0 pulse(0 {vdd} {first_step+step} {code_edge} {code_edge} {2*step-code_edge} {4*step})
vpi2 pi2 0 pulse(0 {vdd} {first_step+3*step} {code_edge} {code_edge} {4*step-code_edge} {8*step})
vpi3 pi3 0 pulse(0 {vdd} {first_step+7*step} {code_edge} {code_edge} {8*step-code_edge} {16*step})
vpi4 pi4 0 pulse(0 {vdd} {first_step+15*step} {code_edge} {code_edge} {16*step-code_edge} {32*step})
vpi5 pi5 0 pulse(0 {vdd} {first_step+31*step} {code_edge} {code_edge} {32*step-code_edge} {64*step})

* Place the clock path
xckin ckip ckin ckqp ckqn ibias_clock ip in qp qn vdd 0 ckin
xpi ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 ibias_interp outp outn vdd 0 pi
xckbuf outp outn ibias_buffer ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b clk2g_a clk2g_b clk1g
+ vdd 0 ckbuf

* Load the ckbuf outputs as in the ckbuf bench
cck_a ck_a 0 4.5f
cck_b ck_b 0 4.5f
cckd_a ckd_a 0 12.5f
cckd_b ckd_b 0 12.5f
cckdb_a ckdb_a 0 8f
cckdb_b ckdb_b 0 8f
ctrk_a trk_a 0 3f
ctrkb_a trkb_a 0 3f
ctrk_b trk_b 0 3f
ctrkb_b trkb_b 0 3f
cclk2g_a clk2g_a 0 6f
cclk2g_b clk2g_b 0 6f
cclk1g clk1g 0 2f

.control
set noaskquit
let first_step = 2n
let step = 500p
let period = 125p
let steps = 64
let finish = first_step + steps*step
let start = first_step - step
save v(vdd) v(srcip) v(srcin) v(outp) v(outn) v(ck_a) v(ck_b) v(clk2g_a) v(clk2g_b) v(clk1g)

* Pause every 4 ns to report progress
let pause = 4n
while pause < finish
  stop when time = $&pause
  let pause = pause + 4n
end
echo "pi_code_step: 64 code steps of 500 ps from 2 ns, transient to $&finish s"
tran 1p $&finish 0 1.5p
let reached = 4n
while reached < finish
  let code = floor((reached - first_step)/step) + 1
  let code = code - 64*floor(code/64)
  echo "pi_code_step: $&reached s reached, code $&code"
  resume
  let reached = reached + 4n
end
let points = 0
let ended = 0
let points = length(time)
if points > 1
  let ended = time[points - 1]
end
if ended < finish - 1p
  echo "Error: the transient stopped at $&ended s"
  echo FAIL
  quit 1
end
echo "pi_code_step: transient done, counting edges"
let supply = v(vdd)[0]
let half = supply/2
let failures = 0

* Phase of the output against the input clock in the last two cycles of every step
let reference = v(srcip) - v(srcin)
let output = v(outp) - v(outn)
let phase = vector(steps + 1)
let settle = 0
let window = 0
while window <= steps
  let window_end = first_step + window*step
  let from = window_end - 275p
  let tref1 = -1
  let tref2 = -1
  let tout1 = -1
  let tout2 = -1
  meas tran tref1 when reference=0 rise=1 td=$&from
  meas tran tref2 when reference=0 rise=2 td=$&from
  if tref1 > 0 and tref2 > 0
    meas tran tout1 when output=0 rise=1 td=$&tref1
    meas tran tout2 when output=0 rise=1 td=$&tref2
  end
  if tref1 < 0 or tref2 < 0 or tout1 < 0 or tout2 < 0
    echo "Error: no output crossing at the end of step $&window"
    let failures = failures + 1
  else
    let early = 1e12*(tout1 - tref1)
    let late = 1e12*(tout2 - tref2)
    let early = early - 125*floor(early/125)
    let late = late - 125*floor(late/125)
    let drift = abs(late - early)
    if drift > 62.5
      let drift = 125 - drift
    end
    if drift > settle
      let settle = drift
    end
    let phase[window] = late
    let code = window - 64*floor(window/64)
    echo "step $&window code $&code phase_ps $&late"
  end
  let window = window + 1
end

* Step sizes and direction in this run
let largest = 0
let reversals = 0
let total = 0
let window = 1
while window <= steps
  let difference = phase[window] - phase[window - 1]
  let change = difference - 125*floor((difference + 62.5)/125)
  let total = total + change
  if abs(change) > largest
    let largest = abs(change)
  end
  if change < 0
    let reversals = reversals + 1
  end
  let window = window + 1
end

* Count rising edges from 500 ps before the first step to the end
let samples = length(time)
let later = time[1, samples - 1]
let inside = (later ge start) and (later le finish)
set names = ( ck_a ck_b clk2g_a clk2g_b clk1g )
set periods = ( 125e-12 125e-12 500e-12 500e-12 1e-9 )
let missing_or_extra = 0
let index = 1
while index <= 5
  set signal = $names[$&index]
  let clock_period = $periods[$&index]
  let above = v($signal) gt half
  let rises = above[1, samples - 1] * (1 - above[0, samples - 2]) * inside
  let edges = mean(rises)*length(rises)
  let first = -1
  let last = -1
  meas tran first when v($signal)=$&half rise=1 td=$&start
  let last_sample = vecmax(rises*later)
  let from = last_sample - 20p
  meas tran last when v($signal)=$&half rise=1 td=$&from
  if edges < 2 or first < 0 or last < 0
    echo "Error: no edges of $signal"
    let failures = failures + 1
  else

    * The phase moved by one 8 GHz period over the 64 steps, which delays the last edge by as much
    let expected = (last - first - period)/clock_period + 1
    let slip = (edges - expected)*clock_period/period
    let missed = abs(floor(slip + 0.5))
    let missing_or_extra = missing_or_extra + missed
    echo edges_$signal = $&edges
    echo expected_$signal = $&expected
    echo slip_cycles_$signal = $&slip
    if abs(slip) > 0.25
      echo "Error: $signal is $&slip periods of 8 GHz away from its expected edges"
      let failures = failures + 1
    end
  end
  let index = index + 1
end

* Report
echo steps = $&steps
echo missing_or_extra_cycles = $&missing_or_extra
echo phase_turn_ps = $&total
echo run_max_step_ps = $&largest
echo run_reversals = $&reversals
echo settle_ps = $&settle
if abs(total - 125) > 1
  echo "Error: the phase moved $&total ps over the 64 steps, not 125"
  let failures = failures + 1
end
if settle > 0.5
  echo "Error: the phase moved $&settle ps between the last two cycles of a step"
  let failures = failures + 1
end
echo failures = $&failures
if failures > 0
  echo FAIL
  quit 1
end
echo PASS
quit 0
.endc
.end

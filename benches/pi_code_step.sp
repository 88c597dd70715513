pi code step edge count
.include ../build/ckin.spice
.include ../build/pi.spice
.include ../build/ckbuf.spice
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param edge=15p code_edge=20p launch=70p skew=20p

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

* Launch the code from clk2g_a as the logic launches it from its divided clock, the MSB earliest
venable enable 0 pwl(0 0 1.9n 0 1.91n {vdd})
abridgein [clk2g_a enable] [clock_digital enable_digital] bridge_in
.model bridge_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

* Count up 64 steps, so the code turns once and ends on 0 after 63
acounting [enable_digital done_bar] counting gate
acarry1 [counting count0] carry1 gate
acarry2 [carry1 count1] carry2 gate
acarry3 [carry2 count2] carry3 gate
acarry4 [carry3 count3] carry4 gate
acarry5 [carry4 count4] carry5 gate
acarry6 [carry5 count5] carry6 gate
acount0 counting clock_digital NULL NULL count0 NULL toggle
acount1 carry1 clock_digital NULL NULL count1 NULL toggle
acount2 carry2 clock_digital NULL NULL count2 NULL toggle
acount3 carry3 clock_digital NULL NULL count3 NULL toggle
acount4 carry4 clock_digital NULL NULL count4 NULL toggle
acount5 carry5 clock_digital NULL NULL count5 NULL toggle
adone carry6 clock_digital NULL NULL done done_bar toggle
.model gate d_and(rise_delay=1p fall_delay=1p)
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

* Skew the bits, pi5 first and pi0 to pi3 last
alaunch0 count0 late0 launch_late
alaunch1 count1 late1 launch_late
alaunch2 count2 late2 launch_late
alaunch3 count3 late3 launch_late
alaunch4 count4 middle4 launch_middle
alaunch5 count5 early5 launch_early
.model launch_early d_buffer(rise_delay={launch} fall_delay={launch})
.model launch_middle d_buffer(rise_delay={launch+skew/2} fall_delay={launch+skew/2})
.model launch_late d_buffer(rise_delay={launch+skew} fall_delay={launch+skew})
abridgeout [late0 late1 late2 late3 middle4 early5] [pi0 pi1 pi2 pi3 pi4 pi5] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise={code_edge} t_fall={code_edge})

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
let period = 125p
let steps = 64
let finish_run = 35.5n
let skew = 20p
let code_edge = 20p
save v(vdd) v(srcip) v(srcin) v(outp) v(outn) v(ck_a) v(ck_b) v(clk2g_a) v(clk2g_b) v(clk1g) v(pi0) v(pi5) v(xpi.capture)

* Pause every 4 ns to report progress
let pause = 4n
while pause < finish_run
  stop when time = $&pause
  let pause = pause + 4n
end
echo "pi_code_step: 64 code steps launched from clk2g_a, transient to $&finish_run s"
tran 1p $&finish_run 0 1.5p
let reached = 4n
while reached < finish_run
  echo "pi_code_step: $&reached s reached"
  resume
  let reached = reached + 4n
end
let points = 0
let ended = 0
let points = length(time)
if points > 1
  let ended = time[points - 1]
end
if ended < finish_run - 1p
  echo "Error: the transient stopped at $&ended s"
  echo FAIL
  quit 1
end
echo "pi_code_step: transient done, counting edges"
let supply = v(vdd)[0]
let half = supply/2
let failures = 0

* Step instants from pi0, which changes at every step
let change = vector(steps + 1)
let index = 1
while index <= steps
  let instant = -1
  meas tran instant when v(pi0)=$&half cross=$&index
  if instant < 0
    echo "Error: code step $&index never came"
    echo FAIL
    quit 1
  end
  let change[index] = instant
  let index = index + 1
end
let start = change[1] - 500p
let finish = change[steps] + 500p
if finish > finish_run
  echo "Error: the last step came too late for the run"
  echo FAIL
  quit 1
end

* Capture window against the code: from the last bit's settling to the next opening, and from the closing one
* period before that opening to the first bit's start
let setup = 1
let hold = 1
let index = 1
while index <= steps
  let instant = change[index]
  let opened = -1
  let closed = -1
  meas tran opened when v(xpi.capture)=$&half rise=1 td=$&instant
  if opened > 0
    meas tran closed when v(xpi.capture)=$&half fall=1 td=$&opened
  end
  if opened < 0 or closed < 0
    echo "Error: no capture window after step $&index"
    let failures = failures + 1
  else
    let margin = opened - instant - code_edge/2
    if margin < setup
      let setup = margin
    end
    let margin = instant - skew - code_edge/2 - (closed - period)
    if margin < hold
      let hold = margin
    end
  end
  let index = index + 1
end
let setup_ps = 1e12*setup
let hold_ps = 1e12*hold

* Phase of the output against the input clock in the last two cycles of every code
let reference = v(srcip) - v(srcin)
let output = v(outp) - v(outn)
let phase = vector(steps + 1)
let settle = 0
let window = 0
while window <= steps
  if window < steps
    let window_end = change[window + 1]
  else
    let window_end = finish
  end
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
  let change_ps = difference - 125*floor((difference + 62.5)/125)
  let total = total + change_ps
  if abs(change_ps) > largest
    let largest = abs(change_ps)
  end
  if change_ps < 0
    let reversals = reversals + 1
  end
  let window = window + 1
end

* Count rising edges and sort every gap between them: a gap under half a period holds an extra edge,
* one over one and a half periods misses edges, and a divider gap that is whole 8 GHz periods off has slipped
set names = ( ck_a ck_b clk2g_a clk2g_b clk1g )
set periods = ( 125e-12 125e-12 500e-12 500e-12 1e-9 )
let missing_total = 0
let extra_total = 0
let slipped_total = 0
let index = 1
while index <= 5
  set signal = $names[$&index]
  let clock_period = $periods[$&index]
  let edges = 0
  let missing = 0
  let extra = 0
  let slipped = 0
  let previous = -1
  let edge_time = 0
  let count = 1
  while edge_time >= 0
    let edge_time = -1
    meas tran edge_time when v($signal)=$&half rise=$&count td=$&start
    if edge_time > finish
      let edge_time = -1
    end
    if edge_time >= 0
      let edges = edges + 1
      if previous >= 0
        let ratio = (edge_time - previous)/clock_period
        if ratio < 0.5
          let extra = extra + 1
        end
        if ratio > 1.5
          let missing = missing + floor(ratio + 0.5) - 1
        end
        if ratio >= 0.5 and ratio <= 1.5
          let slipped = slipped + abs(floor((edge_time - previous - clock_period)/period + 0.5))
        end
      end
      let previous = edge_time
    end
    let count = count + 1
  end
  if edges < 2
    echo "Error: no edges of $signal"
    let failures = failures + 1
  end
  echo edges_$signal = $&edges
  echo missing_edges_$signal = $&missing
  echo extra_edges_$signal = $&extra
  echo slipped_cycles_$signal = $&slipped
  let missing_total = missing_total + missing
  let extra_total = extra_total + extra
  let slipped_total = slipped_total + slipped
  let index = index + 1
end

* Report
echo steps = $&steps
echo missing_edges = $&missing_total
echo extra_edges = $&extra_total
echo slipped_cycles = $&slipped_total
echo max_step_ps = $&largest
echo reversals = $&reversals
echo phase_turn_ps = $&total
echo settle_ps = $&settle
echo code_setup_ps = $&setup_ps
echo code_hold_ps = $&hold_ps
if missing_total > 0 or extra_total > 0 or slipped_total > 0
  echo "Error: the clocks lost, gained or slipped edges over the code steps"
  let failures = failures + 1
end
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

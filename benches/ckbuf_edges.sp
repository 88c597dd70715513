ckbuf edges, duty cycle, skew, dividers and power
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/ckbuf.spice

* supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias 0 ibias 20u

* CML-like clock, 150 mV a side through 50 ohm
Vsourcep sourcep 0 SIN(0.5 0.15 8G 0 0 0)
Vsourcen sourcen 0 SIN(0.5 0.15 8G 0 0 180)
Rsourcep sourcep inp 50
Rsourcen sourcen inn 50
Ediff diff 0 inp inn 1

Xckbuf inp inn ibias ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b clk2g_a clk2g_b clk1g vdd vss ckbuf

* loads
Cck_a ck_a 0 4.5f
Cck_b ck_b 0 4.5f
Cckd_a ckd_a 0 12.5f
Cckd_b ckd_b 0 12.5f
Cckdb_a ckdb_a 0 8f
Cckdb_b ckdb_b 0 8f
Ctrk_a trk_a 0 3f
Ctrkb_a trkb_a 0 3f
Ctrk_b trk_b 0 3f
Ctrkb_b trkb_b 0 3f
Cclk2g_a clk2g_a 0 6f
Cclk2g_b clk2g_b 0 6f
Cclk1g clk1g 0 2f

.control
set noaskquit
echo "ckbuf_edges: transient to 7.5 ns"
tran 0.5p 7.5n 0 0.5p
let failures = 0
let vsupply = v(vdd)[0]
let half = vsupply / 2
let low = 0.2 * vsupply
let high = 0.8 * vsupply

* reference crossing
let t_in = -1
let t_next = -1
meas tran t_in when v(diff)=0 rise=1 td=2.99n
meas tran t_next when v(diff)=0 rise=2 td=2.99n
if t_in < 0 or t_next < 0
  echo "FAIL: no input crossing"
  let failures = failures + 1
  let t_in = 3n
  let t_next = 3.125n
end
let period = t_next - t_in

* edges, duty cycle and transition times
echo "edges after the input's rising crossing at 3 ns (ps), duty cycle (%), 20 to 80 % transitions (ps)"
foreach signal ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b clk2g_a clk2g_b clk1g
  let edge_rise = -1
  let edge_fall = -1
  let next_rise = -1
  let rise_time = -1
  let fall_time = -1
  meas tran edge_rise when v($signal)=$&half rise=1 td=$&t_in
  meas tran edge_fall when v($signal)=$&half fall=1 td=$&edge_rise
  meas tran next_rise when v($signal)=$&half rise=2 td=$&t_in
  let start = edge_rise - 30p
  meas tran rise_time trig v($signal) val=$&low rise=1 td=$&start targ v($signal) val=$&high rise=1 td=$&start
  let start = edge_fall - 30p
  meas tran fall_time trig v($signal) val=$&high fall=1 td=$&start targ v($signal) val=$&low fall=1 td=$&start
  if edge_rise < 0 or edge_fall < 0 or next_rise < 0 or rise_time < 0 or fall_time < 0
    echo "FAIL: $signal edges not found"
    let failures = failures + 1
  else
    let rise_ps = (edge_rise - t_in) * 1e12
    let fall_ps = (edge_fall - t_in) * 1e12
    let duty = (edge_fall - edge_rise) / (next_rise - edge_rise) * 100
    let rise_time_ps = rise_time * 1e12
    let fall_time_ps = fall_time * 1e12
    echo "edge $signal rise $&rise_ps fall $&fall_ps duty $&duty transitions $&rise_time_ps $&fall_time_ps"
  end
end

* complementary pairs
echo "skew of complementary pairs (ps): first signal's edge minus the second's opposite edge"
set firsts = ( ck_a ckd_a ckd_b trk_a trk_b )
set seconds = ( ck_b ckdb_a ckdb_b trkb_a trkb_b )
let index = 1
while index <= 5
  set first = $firsts[$&index]
  set second = $seconds[$&index]
  let first_rise = -1
  let second_fall = -1
  let first_fall = -1
  let second_rise = -1
  meas tran first_rise when v($first)=$&half rise=1 td=$&t_in
  let start = first_rise - 50p
  meas tran second_fall when v($second)=$&half fall=1 td=$&start
  meas tran first_fall when v($first)=$&half fall=1 td=$&t_in
  let start = first_fall - 50p
  meas tran second_rise when v($second)=$&half rise=1 td=$&start
  if first_rise < 0 or second_fall < 0 or first_fall < 0 or second_rise < 0
    echo "FAIL: pair $first $second not found"
    let failures = failures + 1
  else
    let skew_rise = (first_rise - second_fall) * 1e12
    let skew_fall = (first_fall - second_rise) * 1e12
    echo "skew $first $second rising $&skew_rise falling $&skew_fall"
  end
  let index = index + 1
end

* delays against ck_a and ck_b
echo "delays against the phase clock (ps)"
foreach side a b
  let clock_rise = -1
  let clock_fall = -1
  let delayed_rise = -1
  let delayed_fall = -1
  let hold_start = -1
  let hold_start_b = -1
  let track_start = -1
  meas tran clock_rise when v(ck_$side)=$&half rise=1 td=$&t_in
  meas tran clock_fall when v(ck_$side)=$&half fall=1 td=$&clock_rise
  meas tran delayed_rise when v(ckd_$side)=$&half rise=1 td=$&clock_rise
  meas tran delayed_fall when v(ckd_$side)=$&half fall=1 td=$&clock_fall
  let start = clock_rise - 30p
  meas tran hold_start when v(trk_$side)=$&half fall=1 td=$&start
  meas tran hold_start_b when v(trkb_$side)=$&half rise=1 td=$&start
  meas tran track_start when v(trk_$side)=$&half rise=1 td=$&clock_fall
  if clock_rise < 0 or clock_fall < 0 or delayed_rise < 0 or delayed_fall < 0 or hold_start < 0 or hold_start_b < 0 or track_start < 0
    echo "FAIL: delays of phase $side not found"
    let failures = failures + 1
  else
    let ckd_rise_ps = (delayed_rise - clock_rise) * 1e12
    let ckd_fall_ps = (delayed_fall - clock_fall) * 1e12
    let hold_ps = (hold_start - clock_rise) * 1e12
    let hold_b_ps = (hold_start_b - clock_rise) * 1e12
    let track_ps = (track_start - clock_fall) * 1e12
    echo "delay $side ckd rise $&ckd_rise_ps ckd fall $&ckd_fall_ps hold start $&hold_ps trkb $&hold_b_ps track start $&track_ps"
  end
end

* divider ratios and edges
echo "divider periods in input periods, over four slow cycles from 2 ns"
foreach signal clk2g_a clk2g_b clk1g
  let count = 1
  while count <= 4
    let earlier = -1
    let later = -1
    let next = count + 1
    meas tran earlier when v($signal)=$&half rise=$&count td=2n
    meas tran later when v($signal)=$&half rise=$&next td=2n
    if earlier < 0 or later < 0
      echo "FAIL: $signal cycle $&count not found"
      let failures = failures + 1
    else
      let ratio = (later - earlier) / period
      echo "divider $signal cycle $&count ratio $&ratio"
    end
    let count = count + 1
  end
end
foreach side a b
  let slow_edge = -1
  let clock_edge = -1
  meas tran slow_edge when v(clk2g_$side)=$&half rise=1 td=3n
  let start = slow_edge - 100p
  meas tran clock_edge when v(ckd_$side)=$&half rise=1 td=$&start
  if slow_edge < 0 or clock_edge < 0 or clock_edge > slow_edge
    echo "FAIL: clk2g_$side edge not found"
    let failures = failures + 1
  else
    let lag_ps = (slow_edge - clock_edge) * 1e12
    echo "divider clk2g_$side after ckd_$side $&lag_ps"
  end
end

* word clocks against each other and the logic clock
echo "word clocks (ps): clk2g_b after clk2g_a, the next clk1g edge after clk2g_a, count1_a against the ckd_b rises"
let a_rise = -1
let b_rise = -1
let logic_edge = -1
let count_edge = -1
let launch = -1
let capture = -1
let before = -1
meas tran a_rise when v(clk2g_a)=$&half rise=1 td=3n
meas tran b_rise when v(clk2g_b)=$&half rise=1 td=$&a_rise
meas tran logic_edge when v(clk1g)=$&half cross=1 td=$&a_rise
let start = a_rise - 100p
meas tran count_edge when v(xckbuf.count1_a)=$&half rise=1 td=$&start
let start = count_edge - period
meas tran launch when v(ckd_a)=$&half rise=1 td=$&start
meas tran before when v(ckd_b)=$&half rise=1 td=$&start
meas tran capture when v(ckd_b)=$&half rise=1 td=$&count_edge
if a_rise < 0 or b_rise < 0 or logic_edge < 0 or count_edge < 0 or launch < 0 or capture < 0 or before < 0
  echo "FAIL: word clock edges not found"
  let failures = failures + 1
else
  let lag_ps = (b_rise - a_rise) * 1e12
  let logic_ps = (logic_edge - a_rise) * 1e12
  let count_ps = (count_edge - launch) * 1e12
  let setup_ps = (capture - count_edge) * 1e12
  let hold_ps = (count_edge - before) * 1e12
  echo "word clock b after a $&lag_ps clk1g after a $&logic_ps"
  echo "retime count1_a after ckd_a $&count_ps before the next ckd_b rise $&setup_ps after the one before $&hold_ps"
  * b's word clock must trail a's by half an input period, as the demux and rx_deser expect
  if lag_ps < 0.25 * period * 1e12 or lag_ps > 0.75 * period * 1e12
    echo "FAIL: clk2g_b is $&lag_ps ps after clk2g_a, not half an input period"
    let failures = failures + 1
  end
end

* supply power
let supply_current = 1
meas tran supply_current avg i(Vsupply) from=3n to=7n
if supply_current > 0
  echo "FAIL: supply current not measured"
  let failures = failures + 1
end
let power_mw = -supply_current * vsupply * 1e3
echo "power $&power_mw mW"
echo "ckbuf_edges: failures $&failures"
.endc
.end

held against live skew of the track-and-hold on the ckbuf clocks
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/ckbuf.spice
.include $ROOT/build/th.spice
.include $ROOT/build/slicer.spice
.include $ROOT/build/slicer_candidate.spice

* Supply the cells and their bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias 0 ibias 20u

* Drive ckbuf with an 8 GHz sine, 150 mV a side through 50 ohm
Vsourcep sourcep 0 SIN(0.5 0.15 8G 0 0 0)
Vsourcen sourcen 0 SIN(0.5 0.15 8G 0 0 180)
Rsourcep sourcep clockp 50
Rsourcen sourcen clockn 50
Xckbuf clockp clockn ibias ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b clk2g_a clk2g_b clk1g vdd vss ckbuf

* Load the outputs that drive no cell here
Cck_b ck_b 0 4.5f
Cckd_a ckd_a 0 12.5f
Cckd_b ckd_b 0 12.5f
Cckdb_a ckdb_a 0 8f
Cckdb_b ckdb_b 0 8f
Ctrk_b trk_b 0 3f
Ctrkb_b trkb_b 0 3f
Cclk2g_a clk2g_a 0 6f
Cclk2g_b clk2g_b 0 6f
Cclk1g clk1g 0 2f

* Ramp the live node at 2 mV/ps through zero at the ck_a edge, clipped at 150 mV
Vcenter center 0 1e-9
Bramp ramp 0 v = max(-0.15, min(0.15, 2e9*(time - v(center))))
Vcommon common 0 0.375
Elivep livep common ramp 0 0.5
Eliven liven common ramp 0 -0.5

* Place three region slicers on ck_a: one on the ramp, one on the inverted ramp, one idle
Vthreshold_up threshold_up 0 0
Vthreshold_down threshold_down 0 0
Erefp_up refp_up common threshold_up 0 0.5
Erefn_up refn_up common threshold_up 0 -0.5
Erefp_down refp_down common threshold_down 0 0.5
Erefn_down refn_down common threshold_down 0 -0.5
Xregion_up livep liven refp_up refn_up ck_a vss vss vss vss vss vss q_up qb_up vdd vss slicer
Xregion_down liven livep refp_down refn_down ck_a vss vss vss vss vss vss q_down qb_down vdd vss slicer
Xregion_idle livep liven common common ck_a vss vss vss vss vss vss q_idle qb_idle vdd vss slicer

* Hold the ramp, loaded by two candidates and the error slicer with their clocks low
Xhold livep liven trk_a trkb_a heldp heldn vdd vss th
Xcandidate0 heldp heldn common common common common common common vdd vss vss vss vss vss vss vss vss vss q0 qb0 vdd vss slicer_candidate
Xcandidate1 heldp heldn common common common common common common vdd vss vss vss vss vss vss vss vss vss q1 qb1 vdd vss slicer_candidate
Xerror heldp heldn common common vss vss vss vss vss vss vss qe qbe vdd vss slicer

.control
set noaskquit

* Find the ck_a edge near 1 ns
* Start every run from the supply at full value with uic, so that no run depends on an operating point of the ckbuf latches.
echo held_skew: locating the ck_a edge
tran 0.5p 1.1n 0 0.5p uic
let supply = v(vdd)[0]
let half = supply/2
let edge = -1
let earlier = -1
meas tran edge when v(ck_a)=$&half rise=1 td=0.94n
meas tran earlier when v(ck_a)=$&half rise=1 td=0.815n
if edge < 0 or earlier < 0
  echo Error: no ck_a edge near 1 ns
  quit 1
end
let period_error = (edge - earlier - 125p)*1e12
echo ck_period_error_ps = $&period_error
if abs(period_error) > 0.2
  echo Error: ckbuf has not settled by 1 ns
  quit 1
end
set edgev = "$&edge"
set halfv = "$&half"
set finished = $curplot
setplot new
set resultplot = $curplot
destroy $finished
let edge = $edgev
let half = $halfv
let slope = 2e9
let span = 0.03
let finish = edge + 110p
let held_time = edge + 40p
let decision_time = edge + 100p
set finishv = "$&finish"
set sampletimev = "$&held_time"
set decisionv = "$&decision_time"
alter vcenter dc = $&edge

* Bisect each region slicer's threshold for its flip point on the ramp
let low_up = -span
let high_up = span
let low_down = -span
let high_down = span
let step = 0
while step < 7
  let middle_up = (low_up + high_up)/2
  let middle_down = (low_down + high_down)/2
  alter vthreshold_up dc = $&middle_up
  alter vthreshold_down dc = $&middle_down
  tran 0.5p $finishv 0 0.5p uic
  let decision_up = -1
  let decision_down = -1
  let held = 1
  meas tran decision_up find v(q_up) at=$decisionv
  meas tran decision_down find v(q_down) at=$decisionv
  let held_difference = v(heldp) - v(heldn)
  meas tran held find held_difference at=$sampletimev
  set upv = "$&decision_up"
  set downv = "$&decision_down"
  set heldv = "$&held"
  set finished = $curplot
  setplot $resultplot
  destroy $finished
  let decision_up = $upv
  let decision_down = $downv
  let held = $heldv
  if decision_up < -0.5 or decision_down < -0.5 or held > 0.5
    echo Error: a region slicer decision or the held value was not measured at step $&step
    quit 1
  end
  if decision_up > half
    let low_up = middle_up
  else
    let high_up = middle_up
  end
  if decision_down > half
    let low_down = middle_down
  else
    let high_down = middle_down
  end
  let step_mv_up = middle_up*1000
  let step_mv_down = middle_down*1000
  echo step $&step thresholds $&step_mv_up $&step_mv_down mV decisions $&decision_up $&decision_down
  let step = step + 1
end

* Reject a flip point at the edge of the search range
if low_up = -span or high_up = span or low_down = -span or high_down = span
  echo Error: a region slicer flip point lies outside 15 ps of the ck_a edge
  quit 1
end

* Convert the flip points and the held value to times after the ck_a edge
* The slicer offset cancels between the two ramps. A positive skew means that the held sample is older
* than the region slicers' sample.
let flip_up = (low_up + high_up)/2
let flip_down = (low_down + high_down)/2
let aperture_ps = (flip_up - flip_down)/(2*slope)*1e12
let offset_mv = -(flip_up + flip_down)/2*1000
let held_ps = held/slope*1e12
let held_skew_ps = aperture_ps - held_ps
let held_skew_ui = held_skew_ps/62.5
echo region_aperture_ps = $&aperture_ps
echo region_offset_mv = $&offset_mv
echo held_instant_ps = $&held_ps
echo held_skew_ps = $&held_skew_ps
echo held_skew_ui = $&held_skew_ui
quit 0
.endc
.end

hold window of the track-and-hold against candidate decisions and the reconnect
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include $ROOT/build/ckbuf.spice
.include $ROOT/build/th.spice
.include $ROOT/build/slicer.spice
.include $ROOT/build/slicer_candidate.spice

* Supply the cells and their bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ibias 0 ibias 20u

* Drive ckbuf with an 8 GHz sine, 150 mV a side through 50 ohm, and load its other outputs
Vsourcep sourcep 0 SIN(0.5 0.15 8G 0 0 0)
Vsourcen sourcen 0 SIN(0.5 0.15 8G 0 0 180)
Rsourcep sourcep clockp 50
Rsourcen sourcen clockn 50
Xckbuf clockp clockn ibias ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b clk2g_a clk2g_b clk1g vdd vss ckbuf
Cckd_a ckd_a 0 8f
Cckd_b ckd_b 0 12.5f
Cckdb_a ckdb_a 0 8f
Cckdb_b ckdb_b 0 8f
Cclk2g_a clk2g_a 0 6f
Cclk2g_b clk2g_b 0 6f
Cclk1g clk1g 0 2f

* Send +3d to phase A and -3d to phase B with 15 ps edges, symbols centered on the clock edges
Vcenter center 0 1.0257e-9
Bsymbols symbols 0 v = 0.15*max(-1, min(1, 2.1*cos(2*pi*8e9*(time - v(center)))))
Vcommon common 0 0.375
Esourcep livesourcep common symbols 0 0.5
Esourcen livesourcen common symbols 0 -0.5

* Set candidate thresholds 20 mV below and above the held value, and the region thresholds at 2d
Vthreshold_low threshold_low 0 0.13
Vthreshold_high threshold_high 0 0.17
Erefp_low refp_low common threshold_low 0 0.5
Erefn_low refn_low common threshold_low 0 -0.5
Erefp_high refp_high common threshold_high 0 0.5
Erefn_high refn_high common threshold_high 0 -0.5
Vregion_high region_high 0 0.1
Erefp_region refp_region common region_high 0 0.5
Erefn_region refn_region common region_high 0 -0.5

* Copy the clocks for a reference lane whose phase A T/H never reconnects after the cut time
Vcut cut 0 1.0657e-9
Bck_a ck_a_copy 0 v = v(ck_a)
Bck_b ck_b_copy 0 v = v(ck_b)
Bckd_a ckd_a_copy 0 v = v(ckd_a)
Btrk_a trk_a_copy 0 v = v(trk_a)*u(v(cut) - time)
Btrkb_a trkb_a_copy 0 v = v(trkb_a)*u(v(cut) - time) + v(vdd)*u(time - v(cut))
Btrk_b trk_b_copy 0 v = v(trk_b)
Btrkb_b trkb_b_copy 0 v = v(trkb_b)

* Build the front end: VGA output resistance, both T/Hs and six region slicers on the live node
.subckt front sourcep sourcen livep liven ck_a ck_b ckd_a trk_a trkb_a trk_b trkb_b common refp_low refn_low refp_high refn_high refp_region refn_region q_low q_high vdd vss
Rlivep sourcep livep 180
Rliven sourcen liven 180
Xregion0_a livep liven refn_region refp_region ck_a vss vss vss vss vss vss t0_a t0b_a vdd vss slicer
Xregion1_a livep liven common common ck_a vss vss vss vss vss vss t1_a t1b_a vdd vss slicer
Xregion2_a livep liven refp_region refn_region ck_a vss vss vss vss vss vss t2_a t2b_a vdd vss slicer
Xregion0_b livep liven refn_region refp_region ck_b vss vss vss vss vss vss t0_b t0b_b vdd vss slicer
Xregion1_b livep liven common common ck_b vss vss vss vss vss vss t1_b t1b_b vdd vss slicer
Xregion2_b livep liven refp_region refn_region ck_b vss vss vss vss vss vss t2_b t2b_b vdd vss slicer
Xhold_a livep liven trk_a trkb_a heldp_a heldn_a vdd vss th
Xhold_b livep liven trk_b trkb_b heldp_b heldn_b vdd vss th
Xcandidate_low heldp_a heldn_a refp_low refn_low common common common common vdd vss vss ckd_a vss vss vss vss vss vss q_low qb_low vdd vss slicer_candidate
Xcandidate_high heldp_a heldn_a refp_high refn_high common common common common vdd vss vss ckd_a vss vss vss vss vss vss q_high qb_high vdd vss slicer_candidate
Xerror heldp_a heldn_a refp_region refn_region ckd_a vss vss vss vss vss vss qe qbe vdd vss slicer
Cheldp_b heldp_b vss 3f
Cheldn_b heldn_b vss 3f
.ends front

Xlane livesourcep livesourcen livep liven ck_a ck_b ckd_a trk_a trkb_a trk_b trkb_b common refp_low refn_low refp_high refn_high refp_region refn_region q_low q_high vdd vss front
Xreference livesourcep livesourcen reference_livep reference_liven ck_a_copy ck_b_copy ckd_a_copy trk_a_copy trkb_a_copy trk_b_copy trkb_b_copy common refp_low refn_low refp_high refn_high refp_region refn_region reference_q_low reference_q_high vdd vss front

.control
set noaskquit

* Run past the ckd_a edge near 1 ns twice, first to align the symbols and measure the held value
* Start every run from the supply at full value with uic, so that no run depends on an operating point of the ckbuf latches.
foreach run 1 2
  echo hold_window: run $run of 2 to 1.25 ns
  tran 0.5p 1.25n 0 0.5p uic
  let supply = v(vdd)[0]
  let half = supply/2
  let edge = -1
  let edge_b = -1
  let strobe = -1
  let reconnect = -1
  let hold_start = -1
  meas tran edge when v(ck_a)=$&half rise=1 td=0.97n
  meas tran edge_b when v(ck_b)=$&half rise=1 td=$&edge
  meas tran strobe when v(ckd_a)=$&half rise=1 td=$&edge
  meas tran hold_start when v(trk_a)=$&half fall=1 td=0.97n
  meas tran reconnect when v(trk_a)=$&half rise=1 td=$&edge_b
  if edge < 0 or edge_b < 0 or strobe < 0 or reconnect < 0 or hold_start < 0
    echo Error: a clock edge near 1 ns was not found
    quit 1
  end
  let held = 1
  let held_difference = v(xlane.heldp_a) - v(xlane.heldn_a)
  meas tran held find held_difference at=$&strobe
  if held > 0.5
    echo Error: the held value at ckd_a was not measured
    quit 1
  end
  if $run = 1
    let low = held - 0.02
    let high = held + 0.02
    let cut = edge + 40p
    alter vcenter dc = $&edge
    alter vcut dc = $&cut
    alter vthreshold_low dc = $&low
    alter vthreshold_high dc = $&high
  end
end

* Check the overdrive and both decisions
let threshold_low = v(threshold_low)[0]
let threshold_high = v(threshold_high)[0]
let overdrive_low_mv = (held - threshold_low)*1000
let overdrive_high_mv = (held - threshold_high)*1000
echo overdrive_positive_mv = $&overdrive_low_mv
echo overdrive_negative_mv = $&overdrive_high_mv
if abs(overdrive_low_mv - 20) > 2 or abs(overdrive_high_mv + 20) > 2
  echo Error: the held value moved between runs, overdrive not 20 mV
  quit 1
end
let readout = reconnect - 5p
let decision_low = -1
let decision_high = -1
meas tran decision_low find v(q_low) at=$&readout
meas tran decision_high find v(q_high) at=$&readout
if decision_low < -0.5 or decision_high < -0.5
  echo Error: the candidate outputs were not measured
  quit 1
end
let wrong = 0
if decision_low < half
  let wrong = wrong + 1
end
if decision_high > half
  let wrong = wrong + 1
end

* Time both latch decisions and keep the later
let split_low = abs(v(xlane.xcandidate_low.outp) - v(xlane.xcandidate_low.outn))
let split_high = abs(v(xlane.xcandidate_high.outp) - v(xlane.xcandidate_high.outn))
let decided_low = -1
let decided_high = -1
meas tran decided_low when split_low=$&half rise=1 td=$&strobe
meas tran decided_high when split_high=$&half rise=1 td=$&strobe
if decided_low < 0 or decided_high < 0
  echo Error: a candidate latch did not resolve
  quit 1
end
let decided = max(decided_low, decided_high)
let settled = 1
meas tran settled find held_difference at=$&decided
if settled > 0.5
  echo Error: the held value at the decision was not measured
  quit 1
end
let held_change_mv = (settled - held)*1000
let strobe_ps = (strobe - edge)*1e12
let decision_positive_ps = (decided_low - edge)*1e12
let decision_negative_ps = (decided_high - edge)*1e12
let decision_ps = (decided - edge)*1e12
let hold_start_ps = (hold_start - edge)*1e12
let reconnect_ps = (reconnect - edge)*1e12
let margin_ps = reconnect_ps - decision_ps
echo ckd_a_ps = $&strobe_ps
echo decision_positive_ps = $&decision_positive_ps
echo decision_negative_ps = $&decision_negative_ps
echo decision_ps = $&decision_ps
echo held_change_mv = $&held_change_mv
echo hold_start_ps = $&hold_start_ps
echo reconnect_ps = $&reconnect_ps
let reconnect_pmos = -1
meas tran reconnect_pmos when v(trkb_a)=$&half fall=1 td=$&edge_b
if reconnect_pmos < 0
  echo Error: the trkb_a reconnect was not found
  quit 1
end
let reconnect_pmos_ps = (reconnect_pmos - edge)*1e12
echo reconnect_pmos_ps = $&reconnect_pmos_ps
echo decision_margin_ps = $&margin_ps

* Compare the live node with the reference lane at the ck_b edge
let live = 1
let reference = 1
let live_difference = v(livep) - v(liven)
let reference_difference = v(reference_livep) - v(reference_liven)
meas tran live find live_difference at=$&edge_b
meas tran reference find reference_difference at=$&edge_b
if live > -0.05 or reference > -0.05
  echo Error: the live node does not carry the phase B symbol at the ck_b edge
  quit 1
end
let ck_b_ps = (edge_b - edge)*1e12
let disturbance_mv = (live - reference)*1000
echo ck_b_ps = $&ck_b_ps
let reconnect_after_ck_b_ps = reconnect_ps - ck_b_ps
echo reconnect_after_ck_b_ps = $&reconnect_after_ck_b_ps
echo disturbance_mv = $&disturbance_mv

* Fail after the report if either candidate decided wrongly
echo wrong_decisions = $&wrong
if wrong > 0
  echo Error: a candidate decided wrongly at 20 mV overdrive
  quit 1
end
quit 0
.endc
.end

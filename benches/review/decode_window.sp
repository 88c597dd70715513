decode latch window of both phases on the real clocks, candidates at 20 mV overdrive
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f wires=1
.include $ROOT/build/cells.spice
.include $ROOT/spice/rx_phase.sp

* For doubled wire loads, run a copy that includes build/wires2/cells.spice and a copy of rx_phase.sp
* whose wire loads read {2*cwire*cscale}, with wires=2.

.global
+ region0p region0n region1p region1n region2p region2n level00p level00n
+ level01p level01n level02p level02n level03p level03n level10p level10n
+ level11p level11n level12p level12n level13p level13n level20p level20n
+ level21p level21n level22p level22n level23p level23n errorp errorn

* Supply the cells and their bias
Vsupply vdd 0 {vdd}
Xbias ib_ctle ib_vga ib_refdac ib_ckin ib_pi ib_ckbuf vdd 0 bias

* Drive ckbuf with an 8 GHz sine, 150 mV a side through 50 ohm
Vsourcep sourcep 0 SIN(0.5 0.15 8G 0 0 0)
Vsourcen sourcen 0 SIN(0.5 0.15 8G 0 0 180)
Rsourcep sourcep clockp 50
Rsourcen sourcen clockn 50
Xckbuf clockp clockn ib_ckbuf ck_a ck_b ckd_a ckdb_a ckd_b ckdb_b trk_a trkb_a trk_b trkb_b clk2g_a clk2g_b clk1g vdd 0 ckbuf
Cclk1g clk1g 0 1f

* Send 80 binary symbols of 25 mV, each centred 10 ps after the ck edge of its phase
Vcenter center 0 1.0257e-9
Bsymbols symbols 0 v = 0.025*pwl(time - v(center),
+ -2.37500e-11, 1, 2.37500e-11, 1, 3.87500e-11, -1, 8.62500e-11, -1, 1.01250e-10, -1, 1.48750e-10, -1,
+ 1.63750e-10, -1, 2.11250e-10, -1, 2.26250e-10, 1, 2.73750e-10, 1, 2.88750e-10, 1, 3.36250e-10, 1,
+ 3.51250e-10, 1, 3.98750e-10, 1, 4.13750e-10, 1, 4.61250e-10, 1, 4.76250e-10, -1, 5.23750e-10, -1,
+ 5.38750e-10, -1, 5.86250e-10, -1, 6.01250e-10, 1, 6.48750e-10, 1, 6.63750e-10, -1, 7.11250e-10, -1,
+ 7.26250e-10, -1, 7.73750e-10, -1, 7.88750e-10, -1, 8.36250e-10, -1, 8.51250e-10, 1, 8.98750e-10, 1,
+ 9.13750e-10, -1, 9.61250e-10, -1, 9.76250e-10, 1, 1.02375e-09, 1, 1.03875e-09, 1, 1.08625e-09, 1,
+ 1.10125e-09, -1, 1.14875e-09, -1, 1.16375e-09, -1, 1.21125e-09, -1, 1.22625e-09, 1, 1.27375e-09, 1,
+ 1.28875e-09, 1, 1.33625e-09, 1, 1.35125e-09, 1, 1.39875e-09, 1, 1.41375e-09, -1, 1.46125e-09, -1,
+ 1.47625e-09, 1, 1.52375e-09, 1, 1.53875e-09, -1, 1.58625e-09, -1, 1.60125e-09, 1, 1.64875e-09, 1,
+ 1.66375e-09, -1, 1.71125e-09, -1, 1.72625e-09, -1, 1.77375e-09, -1, 1.78875e-09, 1, 1.83625e-09, 1,
+ 1.85125e-09, 1, 1.89875e-09, 1, 1.91375e-09, 1, 1.96125e-09, 1, 1.97625e-09, 1, 2.02375e-09, 1,
+ 2.03875e-09, 1, 2.08625e-09, 1, 2.10125e-09, -1, 2.14875e-09, -1, 2.16375e-09, 1, 2.21125e-09, 1,
+ 2.22625e-09, -1, 2.27375e-09, -1, 2.28875e-09, -1, 2.33625e-09, -1, 2.35125e-09, -1, 2.39875e-09, -1,
+ 2.41375e-09, -1, 2.46125e-09, -1, 2.47625e-09, 1, 2.52375e-09, 1, 2.53875e-09, 1, 2.58625e-09, 1,
+ 2.60125e-09, 1, 2.64875e-09, 1, 2.66375e-09, -1, 2.71125e-09, -1, 2.72625e-09, -1, 2.77375e-09, -1,
+ 2.78875e-09, -1, 2.83625e-09, -1, 2.85125e-09, 1, 2.89875e-09, 1, 2.91375e-09, -1, 2.96125e-09, -1,
+ 2.97625e-09, -1, 3.02375e-09, -1, 3.03875e-09, 1, 3.08625e-09, 1, 3.10125e-09, -1, 3.14875e-09, -1,
+ 3.16375e-09, -1, 3.21125e-09, -1, 3.22625e-09, 1, 3.27375e-09, 1, 3.28875e-09, 1, 3.33625e-09, 1,
+ 3.35125e-09, -1, 3.39875e-09, -1, 3.41375e-09, 1, 3.46125e-09, 1, 3.47625e-09, 1, 3.52375e-09, 1,
+ 3.53875e-09, -1, 3.58625e-09, -1, 3.60125e-09, 1, 3.64875e-09, 1, 3.66375e-09, -1, 3.71125e-09, -1,
+ 3.72625e-09, 1, 3.77375e-09, 1, 3.78875e-09, 1, 3.83625e-09, 1, 3.85125e-09, -1, 3.89875e-09, -1,
+ 3.91375e-09, 1, 3.96125e-09, 1, 3.97625e-09, 1, 4.02375e-09, 1, 4.03875e-09, 1, 4.08625e-09, 1,
+ 4.10125e-09, 1, 4.14875e-09, 1, 4.16375e-09, -1, 4.21125e-09, -1, 4.22625e-09, 1, 4.27375e-09, 1,
+ 4.28875e-09, 1, 4.33625e-09, 1, 4.35125e-09, -1, 4.39875e-09, -1, 4.41375e-09, -1, 4.46125e-09, -1,
+ 4.47625e-09, -1, 4.52375e-09, -1, 4.53875e-09, 1, 4.58625e-09, 1, 4.60125e-09, 1, 4.64875e-09, 1,
+ 4.66375e-09, -1, 4.71125e-09, -1, 4.72625e-09, 1, 4.77375e-09, 1, 4.78875e-09, -1, 4.83625e-09, -1,
+ 4.85125e-09, -1, 4.89875e-09, -1, 4.91375e-09, 1, 4.96125e-09, 1)
Vcommon common 0 0.375
Esourcep livesourcep common symbols 0 0.5
Esourcen livesourcen common symbols 0 -0.5
Rlivep livesourcep vgap 180
Rliven livesourcen vgan 180

* Set the region levels at -100, 0 and +100 mV and every candidate level at zero, so that both
* candidates decide the sign of the held sample
Vregion0p region0p common 0
Vregion0n region0n region0p 0.1
Vregion1p region1p common 0
Vregion1n region1n common 0
Vregion2n region2n common 0
Vregion2p region2p region2n 0.1
Verrorn errorn common 0
Verrorp errorp errorn 0.15
Vlevel00p level00p common 0
Vlevel00n level00n common 0
Vlevel01p level01p common 0
Vlevel01n level01n common 0
Vlevel02p level02p common 0
Vlevel02n level02n common 0
Vlevel03p level03p common 0
Vlevel03n level03n common 0
Vlevel10p level10p common 0
Vlevel10n level10n common 0
Vlevel11p level11p common 0
Vlevel11n level11n common 0
Vlevel12p level12p common 0
Vlevel12n level12n common 0
Vlevel13p level13p common 0
Vlevel13n level13n common 0
Vlevel20p level20p common 0
Vlevel20n level20n common 0
Vlevel21p level21p common 0
Vlevel21n level21n common 0
Vlevel22p level22p common 0
Vlevel22n level22n common 0
Vlevel23p level23p common 0
Vlevel23n level23n common 0

* Build both phases with their trims at zero, each selecting with the other's hand-over
Xa vgap vgan ck_a ckd_a ckdb_a trk_a trkb_a clk2g_a
+ qs_b qsb_b p0_b p1_b p2_b p0b_b p1b_b p2b_b
+ qs_a qsb_a p0_a p1_a p2_a p0b_a p1b_a p2b_a
+ a_msb0 a_msb1 a_msb2 a_msb3 a_lsb0 a_lsb1 a_lsb2 a_lsb3 a_err0 a_err1 a_err2 a_err3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 rx_phase
Xb vgap vgan ck_b ckd_b ckdb_b trk_b trkb_b clk2g_b
+ qs_a qsb_a p0_a p1_a p2_a p0b_a p1b_a p2b_a
+ qs_b qsb_b p0_b p1_b p2_b p0b_b p1b_b p2b_b
+ b_msb0 b_msb1 b_msb2 b_msb3 b_lsb0 b_lsb1 b_lsb2 b_lsb3 b_err0 b_err1 b_err2 b_err3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 rx_phase

* Load the bus and the 2 GHz clocks like the logic
Cload_a_msb0 a_msb0 0 1f
Cload_a_msb1 a_msb1 0 1f
Cload_a_msb2 a_msb2 0 1f
Cload_a_msb3 a_msb3 0 1f
Cload_a_lsb0 a_lsb0 0 1f
Cload_a_lsb1 a_lsb1 0 1f
Cload_a_lsb2 a_lsb2 0 1f
Cload_a_lsb3 a_lsb3 0 1f
Cload_a_err0 a_err0 0 1f
Cload_a_err1 a_err1 0 1f
Cload_a_err2 a_err2 0 1f
Cload_a_err3 a_err3 0 1f
Cload_b_msb0 b_msb0 0 1f
Cload_b_msb1 b_msb1 0 1f
Cload_b_msb2 b_msb2 0 1f
Cload_b_msb3 b_msb3 0 1f
Cload_b_lsb0 b_lsb0 0 1f
Cload_b_lsb1 b_lsb1 0 1f
Cload_b_lsb2 b_lsb2 0 1f
Cload_b_lsb3 b_lsb3 0 1f
Cload_b_err0 b_err0 0 1f
Cload_b_err1 b_err1 0 1f
Cload_b_err2 b_err2 0 1f
Cload_b_err3 b_err3 0 1f
Cload_clk2g_a clk2g_a 0 1f
Cload_clk2g_b clk2g_b 0 1f

* Place the wire loads of rx_top
Cwire_vgap vgap 0 {wires*cwire*cscale}
Cwire_vgan vgan 0 {wires*cwire*cscale}
Cwire_ck_a ck_a 0 {wires*cwire*cscale}
Cwire_ck_b ck_b 0 {wires*cwire*cscale}
Cwire_ckd_a ckd_a 0 {wires*cwire*cscale}
Cwire_ckdb_a ckdb_a 0 {wires*cwire*cscale}
Cwire_ckd_b ckd_b 0 {wires*cwire*cscale}
Cwire_ckdb_b ckdb_b 0 {wires*cwire*cscale}
Cwire_trk_a trk_a 0 {wires*cwire*cscale}
Cwire_trkb_a trkb_a 0 {wires*cwire*cscale}
Cwire_trk_b trk_b 0 {wires*cwire*cscale}
Cwire_trkb_b trkb_b 0 {wires*cwire*cscale}
Cwire_ib_ckbuf ib_ckbuf 0 {wires*cwire*cscale}
Cwire_qs_a qs_a 0 {wires*cwire*cscale}
Cwire_qsb_a qsb_a 0 {wires*cwire*cscale}
Cwire_p0_a p0_a 0 {wires*cwire*cscale}
Cwire_p1_a p1_a 0 {wires*cwire*cscale}
Cwire_p2_a p2_a 0 {wires*cwire*cscale}
Cwire_p0b_a p0b_a 0 {wires*cwire*cscale}
Cwire_p1b_a p1b_a 0 {wires*cwire*cscale}
Cwire_p2b_a p2b_a 0 {wires*cwire*cscale}
Cwire_qs_b qs_b 0 {wires*cwire*cscale}
Cwire_qsb_b qsb_b 0 {wires*cwire*cscale}
Cwire_p0_b p0_b 0 {wires*cwire*cscale}
Cwire_p1_b p1_b 0 {wires*cwire*cscale}
Cwire_p2_b p2_b 0 {wires*cwire*cscale}
Cwire_p0b_b p0b_b 0 {wires*cwire*cscale}
Cwire_p1b_b p1b_b 0 {wires*cwire*cscale}
Cwire_p2b_b p2b_b 0 {wires*cwire*cscale}

.control
set noaskquit

* Find the ck_a edge near 1 ns, then centre the symbols on it and run the pattern
* Start every run from the supply at full value with uic, so that no run depends on an operating point of the latches.
echo decode_window: run 1 of 2 to 1.3 ns
tran 0.5p 1.3n 0 1p uic
let half = v(vdd)[0]/2
let edge = -1
meas tran edge when v(ck_a)=$&half rise=1 td=0.97n
if edge < 0
  echo Error: no ck_a edge near 1 ns
  quit 1
end
let center = edge + 10p
alter vcenter dc = $&center
set first_edge = "$&edge"
echo decode_window: run 2 of 2 to 6.3 ns
tran 0.5p 6.3n 0 1p uic
let half = v(vdd)[0]/2
let edge = -1
meas tran edge when v(ck_a)=$&half rise=1 td=0.97n
if abs(edge - $first_edge) > 0.5p
  echo Error: the ck_a edge moved between runs
  quit 1
end

* Check each phase's latched candidate bit against the sign of its held sample
let misses = 0
let cycles = 0
let worst_margin = 1
let latest_missed = -1
let latest_pick = 0
let slowest_q = 0
let capture_gap = 1
let high_width = 0
let held_a = v(xa.heldp) - v(xa.heldn)
let held_b = v(xb.heldp) - v(xb.heldn)
foreach side 0 1
  set phase = a
  set shift = xa.xdemux.shift
  set q0 = xa.q0
  set qpick = xa.xdecode.qpick
  if $side = 1
    set phase = b
    set shift = xb.xdemux.shift
    set q0 = xb.q0
    set qpick = xb.xdecode.qpick
  end
  set ckd = ckd_$phase
  set ckdb = ckdb_$phase
  set qs = qs_$phase
  set heldwave = held_$phase
  let n = 1
  while n le 38
    let from = edge + 125p*n + 20p + 62.5p*$side
    let strobe = -1
    let fall = -1
    let reopen = -1
    let capture = -1
    let held = 1
    meas tran strobe when v($ckd)=$&half rise=1 td=$&from
    meas tran fall when v($ckd)=$&half fall=1 td=$&strobe
    let after_strobe = strobe + 60p
    meas tran reopen when v($ckdb)=$&half fall=1 td=$&after_strobe
    let after_strobe = strobe + 20p
    meas tran capture when v($shift)=$&half fall=1 td=$&after_strobe
    meas tran held find $heldwave at=$&strobe
    if strobe < 0 or fall < 0 or reopen < 0 or capture < 0 or held > 0.5
      echo Error: a clock edge or held value of phase $phase cycle $&n was not found
      quit 1
    end
    let high_width = high_width + (fall - strobe)

    * Time the candidate output and the mux output
    let window_end = fall + 20p
    * Measure a crossing only where the level differs across the window, because a failed measure prints an error
    let q_time = -1
    let pick_time = -1
    meas tran q_start find v($q0) at=$&strobe
    meas tran q_end find v($q0) at=$&window_end
    if (q_start - half)*(q_end - half) < 0
      meas tran q_time when v($q0)=$&half cross=LAST from=$&strobe to=$&window_end
    end
    meas tran pick_start find v($qpick) at=$&strobe
    meas tran pick_end find v($qpick) at=$&window_end
    if (pick_start - half)*(pick_end - half) < 0
      meas tran pick_time when v($qpick)=$&half cross=LAST from=$&strobe to=$&window_end
    end
    if q_time > 0
      let slowest_q = max(slowest_q, q_time - strobe)
    end

    * Read the latched bit 40 ps after ckd falls
    let look = fall + 40p
    let latched = -1
    meas tran latched find v($qs) at=$&look
    if latched < -0.5
      echo Error: qs_$phase of cycle $&n was not measured
      quit 1
    end
    let wrong = 0
    if held > 0 and latched < half
      let wrong = 1
    end
    if held < 0 and latched > half
      let wrong = 1
    end
    let misses = misses + wrong
    let cycles = cycles + 1
    if pick_time > 0
      let margin = fall - pick_time
      let latest_pick = max(latest_pick, pick_time - strobe)
      if wrong = 1
        let latest_missed = max(latest_missed, margin)
      else
        let worst_margin = min(worst_margin, margin)
      end
    end
    let capture_gap = min(capture_gap, reopen - capture)
    let n = n + 1
  end
end

* Report the window in ps from each ckd rise
let ckd_high_ps = high_width/cycles*1e12
let slowest_q_ps = slowest_q*1e12
let latest_pick_ps = latest_pick*1e12
let worst_margin_ps = worst_margin*1e12
let latest_missed_ps = latest_missed*1e12
let capture_before_reopen_ps = capture_gap*1e12
echo cycles = $&cycles
echo ckd_high_ps = $&ckd_high_ps
echo candidate_q_latest_ps = $&slowest_q_ps
echo mux_latest_ps = $&latest_pick_ps
echo latch_margin_ps = $&worst_margin_ps
if latest_missed > -0.5
  echo missed_latch_margin_ps = $&latest_missed_ps
end
echo demux_capture_before_reopen_ps = $&capture_before_reopen_ps
echo latch_misses = $&misses

* Fail after the report if a latch kept the wrong bit or the demux closes after the decode reopens
if misses > 0
  echo Error: the decode latch kept the wrong candidate bit in $&misses cycles
  quit 1
end
if capture_gap < 0
  echo Error: the demux captures after the decode reopens
  quit 1
end
quit 0
.endc
.end

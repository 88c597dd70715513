# Design failures

Each entry is a failure met while the lane was built, with its cause and the fix. Figures are from schematic
runs (build/*.spice with wire loads) unless an entry says otherwise.

## Lane bench and integration

| Failure | Cause | Fix |
|---|---|---|
| Every node called vdd inside rx_top read as an unknown node `{vdd}`, so the supply reached no cell | ngspice takes at most 100 ports on a subcircuit and silently mis-reads a longer list; rx_top had 146 and rx_phase 106 | The reference levels and the slicer trims reach the phases as global nets declared in rx_top.sp; rx_top now has 74 ports and rx_phase 74 |
| slicer_candidate was instantiated with one port too many | xschem wraps a long port list onto a `*+` line, which the wire-load step dropped | scripts/wireload.py joins the `*+` lines into the subcircuit line |
| Pads sat at 0.27 V instead of the 0.5 V termination common mode | The coupling capacitors were at the transmitter end, so the pads took their DC level through the vector-fitted channel, whose DC path is only approximate with an open far end | The coupling capacitors sit at the receiver end of the channel |
| With behavioural cells in the deck the operating point failed and the transient start left the 100 nF coupling capacitors uncharged, so the CTLE input sat at 0.26 V | A transient operating point charges 100 nF through the 7 kOhm divider far too slowly | A source in series with each coupling capacitor holds its starting charge, set from the operating point of the slow nodes at the corner |
| The first compared symbols were garbage | The comparison window opened at 1.0 ns, before the first symbol had crossed the 1.5 ns channel | The window opens 0.9 ns after the first symbol arrives (2.4 ns on the whole channel, 1.4 ns on the lane's channel, which is 1 ns shorter) |
| The whole transistor lane failed its operating point (all nodes NaN, then 'Transient op failed') | The slicer latches, the cross-coupled decode latches, the dynamic demux and the dividers give the operating point many solutions, and the OSDI model has no voltage limiting | The lane starts with uic from the operating point of the slow nodes alone (termination, bias, front end and reference levels, about 120 nodes), computed in a separate run at the same corner |
| 24, then 13 symbol errors at tt on transistors | ckd came 25.5 ps after ck, while the boundary enables settled up to 41 ps after ck (region slicer 18 to 25 ps, then refsel), so the candidates fired on the previous symbol's pair | Two slow rvt inverters in each ckd delay line put ckd 47 ps after ck at tt (65 ps at ss, 36 ps at ff); 0 errors in 127 symbols |
| The lane bench reported ngspice failures on a good run | Its error filter matched node names such as trim_a_error_0 and the operating point's singular-matrix warnings | The filter matches only ngspice's error lines |
| Each block's supply current was to be read from a 0 V source on its vdd pin, and the tt lane then stopped on "Timestep too small" at 0.18 ns (with sources on the ten rx_top instances alone, at its first step) | Not proven; each source adds a branch current to ngspice's convergence test | Each instance takes vdd through a 1 uOhm resistor in the lane bench's own copies of the two SPICE levels, and the bench integrates the resistors' currents; the tt lane then gives the same time points and figures as without them |

## Channel

| Failure | Cause | Fix |
|---|---|---|
| The vector fit of the delay-removed S21 was off by 0.9 to 1.2 dB at 8 GHz | A bare sqrt(f) resistance and a constant loss tangent are not causal, so the magnitude falls with almost no phase | The skin term is Rs sqrt(f) (1 + j), and the dielectric is a wideband Debye (Djordjevic-Sarkar) model with tan delta 0.02 at 8 GHz; the fit error is now about 1e-3 |
| scikit-rf passivity enforcement wrecked the model (loss near -60 dB at 8 GHz) | Not found; the violation it corrected was about 1e-4 | Enforcement is skipped, and the writer checks the singular values from DC to 1 THz and stops above 1.001 |
| Forcing the DC point cost 0.03 dB at 8 GHz | enforce_dc | DC enters as a data point with enforce_dc off; the model is 0.003 to 0.006 dB off at 8 GHz |
| SPICE and Python disagreed by 0.02 to 0.03 dB | The fitted circuit used 1 F state capacitors with resistors down to 8.8e-13 Ohm, which ngspice raises to 1e-12 Ohm with only a warning | The writer scales each state network to 1 pF nodes |
| The transmitter-side pad could not go inside the fit | Its reflection would have to return before the line delay | It is a capacitor ahead of the delay line |
| The received levels were offset by 384 mV | The transmitter's first PWL point was the first symbol's level, which charged the coupling capacitors at the operating point | The transmitter rests at 0 V until its first edge |
| The vector fit took 33 CPU minutes | 4000 frequency points, with the maths library's threads competing | 421 points on one thread, about 3 s |

## Front end (term, ctle, vga, bias)

| Failure | Cause | Fix |
|---|---|---|
| The CTLE operating point was NaN | The switched Cs went source, capacitor, switch, capacitor, source, leaving the middle nodes floating | Each source has its own capacitor to a switch on vss |
| Input devices gave too little current at 0.35 V of gate drive | lvt and rvt fins carry 6.4 and 1.8 uA against 11.4 uA for slvt | slvt at low current density |
| The CTLE expanded the PAM4 levels (outer over inner 3.43) | At +-400 mV on the gates the low-side source fell to 58 mV and its tail left saturation | A 1k/2k input attenuator with 60 fF bypass; the ratio is now 2.95 |
| The zero switch left 20 percent of the signal | An NMOS alone has 0.32 V of drive at a 0.37 V output | An NMOS and PMOS pair of 64 fins at the output and a 32-fin PMOS short at the input; 5.5 percent is left |
| The VGA common mode would have followed rscale by +-20 percent of its 0.32 V drop | Fixed tail current into corner-scaled loads | The tail current comes from a local resistor into a diode; 0.371 to 0.384 V over corners |
| The VGA gain span was 3.5 dB | Switch on-resistance ate the top codes | Fixed Rs 900 Ohm and switches doubled; 6.6 dB |
| A faster front end at ss (VGA peaking capacitors, CTLE degeneration steps halved, T/H switches at 28 fins) met model_ser at tt (1.2e-14) but gave 2.3e-4 at ss and 0.14 at ff (signoff run of 5e5d9e2, not merged) | At ss the Mueller-Muller lock sits at the faster eye's early edge, several codes before its centre. At ff the peaking turns the pulse's edge into an 11.3 mV pre-cursor at +0.15 UI and the CTLE boost at code 5 falls to 6.66 dB | Not taken into the cells. The change is kept as doc/attempts/front_end_ss.patch for the eye-centring training stage, with less peaking at ff (doc/attempts/model_ser.md) |

## Track-and-hold and slicers

| Failure | Cause | Fix |
|---|---|---|
| The slicer stuck at one decision at 20 mV overdrive | 32-fin input pairs outran the 4-fin latch NMOS, so the difference was lost before regeneration | Latch NMOS of 8 fins and a 16-fin tail |
| A NAND SR latch driven directly gave 20 mV of hysteresis | The NAND's gate load on the StrongARM outputs depends on its state | Both outputs drive equal inverter loads, with rvt keepers |
| Long-channel trim devices (l=200n) did not follow the code | Their channel capacitance on the integrating nodes outweighed the trim current | 20 nm weights gated by a diode bias |
| Trim through a floating bias had almost no effect | The integrating nodes kicked the bias by 0.45 V, and the weights ran deep in subthreshold | A diode bias near 0.45 V (15 kOhm and a 1-fin rvt diode) with 20 fF of decoupling; bit switches between the weights and the tail, and a 1-fin dummy for equal drain load |
| Switches on the integrating nodes gave -16 mV of offset at code 0 | Unequal drain capacitance on the two sides | The arrangement above |
| The T/H time constant at ss was 12.1 ps | 8-fin switches | 14-fin switches and 7-fin dummies; 6.5 ps |

| The T/H held sample lagged the region slicers' sample by 10.2 ps (0.16 UI) at tt | The T/H samples about 5.4 ps before its trk midpoint (switch RC and turn-off), and the region slicers sample 3.75 ps after the ck midpoint | A separate four-inverter delay on the hold-start inputs of the trk gates moves the hold start to about ck + 10.5 ps at tt; skew -0.82 ps at tt, +0.10 ps at ss, -1.52 ps at ff |
| A two-inverter hold-start delay ending in 1-fin devices moved the track start by 2 ps and split trk from trkb by up to 4 ps | Slow edges on the delayed nodes | Four stages of 4 to 8 fins |
| trk and trkb 1.9 ps apart at ss | A weak PMOS on the delayed rise | 6/8 fins in the last stage; -0.85 ps |
| The slicer misses 12 mV after trim (20.9 mV at tt, 21.8 mV at ss) | The two's complement trim jumps 11 to 18 mV from code -1 to 0 and steps back at every fourth code. The trim acts mostly by moving charge at each clock edge, and each bit's weight and switch meet at a node of its own whose fixed 0.15 fF wire load makes the small bits count for too much: with those loads removed, a steered variant's sign-bit step fell from 12.7 to 4.4 mV at tt | Open: see signoff/pending |
| A trim steered on the drain side reversed, with 10 to 25 mV steps | The bit's internal node capacitance moves to whichever side carries its current | Not kept; steering from below with two weights a bit was better but still jumped 12.7 mV at the sign bit |
| Trim current returned to ground without a clock gave -42 to -66 mV of offset at code 0 | Not found | Not kept |
| With doubled wire loads the region slicer carried its last decisions into the next one at ss, so the 2x block runs stopped: threshold after three lows less threshold after three highs +1.71 mV at 2x, -0.73 mV at 1x and -0.59 mV at tt (`benches/slicer_memory.sp`) | At 2x the 2-fin output precharge left outp - outn at -7.9 mV 5 ps before ck rose. At 1x the 5-fin q pull-ups, whose gate load on outn and outp follows the state of q, and the 2-fin summing-node precharge left a memory of the other sign, which hid the first. An equaliser alone left -1.64 and -1.74 mV at 1x and 2x | A 2-fin PMOS equaliser between the outputs on ck, 4-fin summing-node precharge, and 1-fin PMOS gate capacitors that give each output the load of the other q driver leave -0.15 mV at ss 1x and 2x and +0.16 mV at tt, with clock-to-q at 5 mV of overdrive at ss rising from 31.6 to 33.1 ps. The block runs' regeneration run decided 0.03 mV above the DC threshold after three lows, which the new cell, whose memory has the other sign, never resolves, so the run now takes its threshold after its own three lows (a bisection that ends in the slicer's metastable window). A first try gave cursor_error_mv 1.03 mV at ss; with the clocked run repeated at the corrected lock (Block runs and model) the lane decides every symbol at tt, ss and ff with 0.80, 0.79 and 0.34 mV (revision 47090ed) |
| The candidate slicer's threshold per reference volt was 0.963 at tt, 0.934 at ss and 0.960 at ff, against 1.004 to 1.006 for the region slicer, so one d code could not put both the region thresholds and the candidate boundaries in place | The idle pairs' tails float near 0.3 V and discharge through the idle pairs into the summing nodes as these fall during the decision, against the enabled pair (2.3 % at tt, 5.0 % at ss with every pair at the same reference). The reference tail also carries the two idle enable switches (another 1.4 %). The trim weights on the signal tail are not the cause: moving their switches off that tail lowers the figure to 0.945 at tt | The signal pair's tail switch narrowed from 16 to 9 fins, so the signal pair loses as much gain as the reference pair, most at ss, where the idle tails cost most. Each of the three pairs measures 1.009 at tt, 1.004 at ss and 0.992 at ff (14-step bisection of the block runs' threshold instances); 10 fins leave ff 2.5 % short and 8 fins put tt 3 % high |
| One trim code could not correct a candidate slicer's three reference pairs, whose offsets differ by about 20 mV (second review, case 1) | The trim weights hung on the signal pair's tail and were driven by one code | Tried: each pair has its own trim weights, bit switches and decode on that pair's enabled tail (`doc/attempts/trim_per_pair.patch`). Not installed, see the next three rows |
| With one trim a pair, 8 of 20 candidate seeds at ss read beyond the +-24 mV residual span once all three pairs' codes were set | A disabled pair whose trim bits are on linked sump and sumn through its trim weights, its floating tail and its own reference pair | Each pair's trim returns through a 12-fin switch on that pair's enable, so a disabled pair's trim carries no current and joins nothing |
| With the leak closed, the slicer trim bench read the worst candidate pair at 17.0, 25.0 and 12.6 mV at tt, ss and ff, and its codes and residuals moved by up to 11 mV with the number of decisions before the one read | The candidate remembers its last decisions, as the region slicer did (finding 31) | Open. The region slicer's mend on the candidate leaves every pair within 9.0 mV at ss and 8.2 mV at tt, but adds about 5 ps of clock to q at ss, so a candidate decides wrongly at 20 mV overdrive in review-hold_window and the lane at ss decides 2 of 127 symbols wrong. The mend needs a faster q stage first |
| Without that mend, the training on the lane's ss plant timed out in stage 5 (PRBS check) with the per-pair cell, so the lane at ss did not run | Adaptation ended at interpolator code 5, one code later than the mended run's 4, where model.ser is 5.7e-4 against 3.7e-5 at 4 (CI run of 1547b6a's parameters), so every PRBS window saw errors. The ss eye is narrower than the loop's one code of dither around the Mueller-Muller zero (`review-lock-dither`) | The per-pair cell is kept as `doc/attempts/trim_per_pair.patch` |
| The slicer trim bench with the candidate's pairs took 226 s a seed at tt, about 75 CPU minutes for 20 seeds | A fresh operating point and four clock cycles for each of 78 decisions, on a cell of about 270 transistors | One continued transient a seed that pauses before each decision, two cycles after a code or enable change and one after an input step, at a 2 ps step: 412 to 434 CPU s a corner for both slicers. Part of the attempt patch. On the region slicer these continued runs do not agree with fresh ones (Bench runs at the corners) |

## Decision logic and demultiplexer

| Failure | Cause | Fix |
|---|---|---|
| The first decode took 54 to 82 ps from q to the Gray outputs at tt | A five-stage path fed from the loaded qs and p outputs | The Gray gates read the latch storage nodes through single inverting gates |
| The pair-2 lsb came an inverter late (32 ps) | Only the complement of q was stored | A second, true copy of q with its own AOI22 and pass gate |
| Demux capture at ss had 6.8 ps of setup against 81 ps of hold | The shift register took the ckd fall directly | Four rvt inverters of delay on ckd and ckdb inside the demux |
| The capture bench did not converge at ff | The cross-coupled decode latches have no unique operating point | The bench ramps the supply over the first 40 ps |
| With doubled wire loads the lane at ss decided 55 of 127 symbols wrong with its held-node inner eyes 41 to 54 mV open (signoff sim lane at ss on build/wires2, revision 1cfa580) | The candidates' clock to q grows from 25.6 to 33.0 ps and the mux output reaches the decode's candidate-bit latch 45.6 ps (worst 58.6 ps) after ckd rises, while the latch closes at the ckd fall 54.2 ps after the rise and needs 10 to 13 ps, so in 55 of 148 cycles it keeps the previous bit, which also selects the other phase's mux. The demux capture, four inverters after ckd, moves 21 ps later, past the decode's reopening | Open (`report-wire-loads`). On copies of the cells, that latch on ckd delayed by about 15 ps and the demux capture two inverters after ckd leave 7 errors, from reference-pair enables that still move 14 to 33 ps after ckd rises. `benches/review/decode_window.sp` shows the latch misses (36 of 76 at 2x ss, none at 1x ss) |

## Reference levels (refdac, refsel)

| Failure | Cause | Fix |
|---|---|---|
| DAC steps compressed about 2 times (2.8 mV at code 1, 1.3 mV at code 63) | Drain-induced barrier lowering in 20 nm sources and mirrors whose drain voltage moves with the code | 80 nm channels; d DNL from 0.60 to 0.21 LSB |
| A gap at the error code's sign change (DNL 2.3 LSB at ss) | The sign weight used another mirror path than the positive bits | A sign chain identical to the positive one; DNL 0.31 LSB or less |
| Error range only +-179 mV at ff | Level = fixed current times R, with rscale 0.8 at ff | 4.4 kOhm error resistors, so a 4.4 mV step |
| Level common mode 0.346 V at ss | Divider ratio 0.54 and a net sink imbalance | Ratio 0.562 |
| Threshold error 2.6 mV at tt and 3.4 mV at ss in the reference-enable run | Charge from switched slicer inputs on 2 kOhm strings with 40 fF taps | Half the string resistance at twice the current, and 150 fF taps |
| Enables wrong at ckd in 60 of 300 checks at tt | An AOI22 and inverter for en2 and a 3-fin AOI stack for en0 took 11 to 16 ps | Transmission-gate steering for en2 and a 6-fin AOI for en0 |

## Clock buffers (ckbuf)

| Failure | Cause | Fix |
|---|---|---|
| Operating point NaN in the input chain | Every inverter after the self-biased stage sat at its trip point, and the OSDI model has no voltage limiting | The first stage's trip point is offset from the second's (2:3 against 3:4 fins); only partly effective under mismatch, so the lane starts without an operating point |
| Dynamic divider flip-flops left nodes undriven at the operating point | Both halves are identical there, and ckd_a equals ckdb_a | Static transmission-gate latches with a local clock inverter |
| An ideal bench current into the bias diode put 1e7 V on ibias at the first Newton step | No DC path but the diode | 50 kOhm in parallel on ibias inside the cell |
| gmin stepping stalled at 3.3e-7 | Cross-coupled keepers between the two halves made the symmetric point a bifurcation | Keepers removed |
| The 2 GHz period alternated by +-1.9 ps | The divide-by-2 stage was clocked from the counter node | Its own inverter pair |
| The first ck edges took 18 to 26 ps | An ASAP7 lvt fin gives about 35 uA against about 0.06 fF of gate, so the drivers were small | ck drivers of 12 fins, ckd 24 fins, clk2g 4 then 12 fins |

## Clock input and interpolator

| Failure | Cause | Fix |
|---|---|---|
| The pi output swing at ss was 258 mVppd | 4-fin pass gates in series, the NMOS nearly off at 0.5 V, made an RC with the pair gates | 12-fin pass gates |
| Max step 6.0 ps at ff | The pairs saturated, so the output crossing jumped from the I edge to the Q edge | ckin capacitors from 30 to 40 fF and retuned pair density |
| Max step 3.6 ps at ss at the quadrant ends | A shared pair's current density changed with the code | One pair per weight slice with 8 fins per unit; ss 2.84 ps, ff 3.58 ps |
| ckin rise at ff on the 35 ps limit | 600 Ohm and 40 fF | 800 Ohm and 40 fF; 40.7 ps |
| An earlier retimed interpolator (16 unit slices, one moving a step, a code register on its own output clock) failed its operating point at some codes and stepped 4.8 ps at ff | Not analysed before the cell was dropped | The lean retimed cell now in use holds the code and the controls on dynamic pass gates, whose nodes follow their inputs at the operating point, so every code has one |
| The retimed interpolator stepped 4.61 ps at ff from code 7 to 8 (`signoff sim` pi at ff, stopped at code 8) | With the quadrant mux gone, one 6-fin sign gate fed the 8-fin unit pairs, so the ckin edges reached the pair gates less filtered and the pairs switched hard in the middle of each quadrant | 4-fin sign gates and 6-fin unit pairs: 3.69 ps at ff over all 64 codes in the retimed cell. 3-fin gates with the 8-fin pairs gave 3.53 ps at ff (codes 5 to 9) but only 0.27 to 0.29 V peak-to-peak differential at ss (codes 5 to 9), against 0.29 to 0.33 V with the 4-fin gates and 6-fin pairs and 0.32 to 0.36 V in the combinational cell |
| The retimed interpolator (sixteen units, one moving a step) counted every clock edge on the code-step bench at tt, ss and ff, but one code of the block runs' interpolator run took 6.6 CPU s against 1.2 s and the clocked front-end run 196 against 142 CPU s | 405 devices against the cell's 88, every one evaluated at each 0.5 ps step of a run that includes the clock path, and CI makes about fifteen such runs | A lean retiming with 134 devices, next rows |
| A first lean cell, the old cell's binary units switched on and off through their bias with the six code bits held after the output rises, lost 8 edges of ck_a and ck_b and slipped the dividers at tt | Switching a unit's tail moved the shared bias node at each step | The units' tails stay on and each unit is steered between the I and Q buses |
| The lean cell stepped 4.76 ps at ff in the middle of each quadrant | One sign gate filters the ckin edges less than the old two gates in series | 6-fin pairs a weight step and 4-fin sign gates: 3.75 ps at ff |
| The interpolator decoded its code combinationally, and `make pi-code-step` counted 15 missing ck edges and 21 slipped cycles at tt and 16 and 21 at ff. At ss clk2g_a itself slipped, so the bench's launch measure failed (revision 77f6012) | A code step moved the unit and sign controls while the output was crossing, which could invert the 8 GHz clock for a moment | The lean retimed cell of the next rows is installed: its six code bits are held on pass gates outside a window just after the output rises, and the bench counts no missing, extra or slipped edge at tt, ss and ff |
| The lean cell's 64-code pi run took 168 CPU s at tt against 79 s for the combinational cell (CI machine) | Its operating point takes about 1300 iterations against 363, because the hold gates hang on a window gate whose input sits at its trip point, and every code paid for one | The interpolator run of the block runs and `benches/pi.sp` hold code 0 for 2 ns and then step the codes in one transient, so only the first code pays for the operating point. The block runs' run takes 107 to 115 CPU s at tt against 149 s code by code, and 115 and 120 s at ss and ff against 159 and 168 s. `signoff sim` pi takes 98 to 112 CPU s at the three corners against 128 to 145 s (schematic, this machine, where the combinational cell's run takes 84 s at tt code by code) |
| Run from their own operating points, the lean cell's codes read crossings up to 0.58 ps early at ss, 0.09 ps at tt and 0.03 ps at ff, against the same codes stepped in one transient | The window tap couples the output through 5 fF into a 50 kOhm self-bias, which settles over several hundred picoseconds once the clocks start, and each crossing was read 250 ps after the start. Read one period later, the runs from an operating point moved by up to 0.08 ps at tt, and by 0.51 ps at ss before Ropen was added | The 2 ns hold of code 0 above; stepping every four periods instead of three moves no crossing by more than 0.005 ps at tt and ss |
| The lean cell left 1.27 ps of code setup at ss on `make pi-code-step`, with 7.03 ps of hold at ff | The code launched from clk2g_a arrives about 60 ps later against the window at ss than at ff, and the window opened 16.6 ps after the output's rising crossing at ss | A 5 kOhm resistor (Ropen) between tap_out and the window NOR's two tap gates delays the opening and not the closing, by 4.4 ps at ss and 2.2 ps at ff at code 0 (probe of the window at tt, ss and ff). The setup at ss is 5.34 ps and the hold at ff 6.63 ps; 10 kOhm would open it 5.8 ps later at ss but leaves a window of only 0.58 V and 7.9 ps at ff |
| The interpolator stepped 4.04 ps at ff (codes 7 to 8 and their repeats in every quadrant, 0.73 ps at the quadrant ends) once `benches/pi.sp` biased ckin, the interpolator and ckbuf from the bias cell and loaded the interpolator with ckbuf. The bench had used ideal 20 uA sources and 2 fF, and gave 3.75 ps | The bias cell's resistor reference gives ckin 26.8 uA at ff against 20.1 uA at tt, and with the passives at 0.8 ckin's edges reach the interpolator's pairs faster and larger, so the pairs switch hard in mid-quadrant | ckin's edge capacitors from 40 to 50 fF: 2.29, 2.19 and 3.14 ps at tt, ss and ff (`signoff sim` pi on 90f8b02). In the CI run of 74bff78 the lanes at tt, ss and ff decide every symbol, the eye at ss is 77.7 mV and 0.506 UI, and model.ser is 1.3e-5, 1.6e-6 and 1.7e-13 (model), against 5.6e-5, 1.9e-5 and 1.2e-9 for 40 fF (`signoff sim` model on 51b44eb, this machine). Cutting ckin's tail from 47 to 36 or to 40 fins met the step too (3.14 and 3.46 ps at ff) but raised model.ser (schematic pi runs and `signoff sim` model on copies of the cell), to 4.0e-4 at tt and 2.2e-5 at ss with 36 fins and to 1.5e-4 at ss with 40, so neither is used. With 50 fF `make pi-code-step` still counts no missing, extra or slipped edge at tt, ss and ff, but the code's setup to the window at ss falls from 5.34 to 1.94 ps (42.58 ps at tt, 62.54 ps at ff) |

## Training logic

| Failure | Cause | Fix |
|---|---|---|
| Offset calibration ran every trim to the end of its range and set cal_fail on the nominal plant | The count of ones a cycle was 3 bits wide, so eight ones read as none | 4-bit counts |
| The VGA offset wandered over -3 to +5 codes and gave PRBS errors | It stepped one code each LMS rotation on the sign of the level sum | It integrates the level mean and steps once the integral reaches 16 error codes |
| The CDR ran away at +200 ppm during acquisition | The proportional step (1/16 code) was smaller than the 0.1 code a cycle of drift, so the integral wound up the wrong way | Acquisition runs with wide gains (1/2 and 1/256) and applies the integral every cycle |
| Trims found on the plant doubled the slicer offsets on transistors (seed 3 at ss: b_region0 +75 mV at its trained trim) | A positive trim code raises the slicer cell's threshold, while the plant added trim times step to the input | The plant's trim step is signed and taken from the block runs (-3.18 mV a code at tt), and the calibration moves the code up when a block has too many ones |
| Training on the transistors' pulse left h1 at zero with -5 mV of real tap, and the model's SER with 0.15 UI of margin was 0.136 at tt | CTLE code 5 over-equalises the 10 dB channel on transistors (h1 -6.5 mV and h2 -4.4 mV at the pulse peak) | The register block comes out of reset at CTLE code 2, where the Mueller-Muller lock has h1 = +0.55 mV and h2 = -1.2 mV |
| The interpolator code drifted to 30 during adaptation, and +200 ppm ended in a time-out | Acquisition's integral step of 1/256 left the frequency estimate about 0.012 code a cycle off at hand-over, while tracking used only 4 of 16 cycles for R0 with a 1/16 step; with R0 fixed at the target, every +3 sample lay below it once the code was two codes late, so the detector was blind on that side | Acquisition ends on a block with finer gains (CDR_GEAR), R0 is pulled 3 codes in for acquisition, R0 windows take 20 of 32 cycles, and tracking uses 1/32 and 2^-15 |
| The lane at ss decided 16 symbols wrong, the +2d threshold 0.4 mV from the highest +1 sample at the candidates' instant | The level scales assumed the plan's DAC steps (error over d 2.2), while the circuit's ratio is 2.39 at tt and 2.46 at ss, so the learned d was 8 to 12 percent low | LEVEL_SCALE comes out of reset at the ratio the block runs measure at tt (d 51/256, h1 103/256); at ss the nearest sample is now 12.7 mV from its threshold |
| The lane at ss still decided 12 symbols wrong with every held sample at least 12.7 mV from its threshold at ckd, each a +1 after a negative symbol decided as +3 | A probe run (phase B's held node, enables and candidate outputs) shows the T/H reconnecting about 21 ps after ckd, the held node moving by up to 200 mV by ckd + 30 ps, and the candidates resolving 23 to 32 ps after ckd; a candidate still regenerating then follows the next symbol or keeps its last decision | The T/H hold now ends on a later rvt tap of the clock path, which slows with ckd across corners, and the candidate resolves sooner (next rows); the lane bench decides all 127 symbols at tt, ss and ff with the trained codes, and `make review-hold_window CORNER=ss` puts the decisions 5.4 ps before the reconnect |
| The lane at ss on fixed codes still decided symbols wrong after the first mends: 13 with the later hold end and the trained trims, 4 with the sign and magnitude trim alone, 1 with the earlier cells and every candidate trim at code 0 | The candidate's two's-complement trim put 32 units on one summing node and up to 31 on the other, so a code of -1 (common after calibration) drew 63 units of current from the integrating nodes | Sign and magnitude trim: for a positive code the weights pull from sumn, for a negative code from sump with one extra unit, so the transfer stays two's complement and code -1 draws one unit. With the later hold end, slvt latch devices and the reference pairs on their own tail, the lane decides every symbol |
| The ff slicer block runs stopped with `Transient op failed, timestep too small` on the first sign and magnitude trim | The source node of every switched-off weight floated between two off devices | A 10 Mohm path from each weight's source to the tail gives it a DC level |
| model.ser at ff was 0.034 with the VGA at code 15 | The CTLE's degeneration zero moves up with the smaller passives at ff, so at the reset code 2 the front end is short of boost as well as gain; at tt code 3 gives 2.9e-3, so no single code serves every corner | Adaptation raises the CTLE one code and runs again when it ends with the VGA at code 15 and d below target; ff trains to code 3 |
| With the CTLE raise made in coarse gain, the tt plant failed to train at +-200 ppm (cdr_tracked_ppm 0, against 800) | Before the clock recovery runs, a frequency offset drifts the phase across the eye, so coarse gain saw too few samples above its reference, climbed to VGA code 15 and raised the CTLE to code 3, which over-equalises at tt | The raise is judged at the end of adaptation, with the clock recovery locked |
| The logic bench's negative_tap case failed: it expected a time-out and got DONE with h1 at code 0 | The case assumed that a plant whose h1 is negative at the pulse peak (CTLE code 7, h1 -5.4 mV there) has no h1 = h-1 phase near the eye, but h1 crosses zero early of the peak (interpolator code 11, h1 +0.25 mV, h-1 +0.01 mV), so a Mueller-Muller lock exists and the mended clock recovery reaches it | The case now checks what the design must do on that plant: h1 is negative at the peak, the unsigned h1 code holds at zero without wrapping, the interpolator ends within one code of the h1 = h-1 phase, and training reaches DONE |
| The interpolator code spun through every code at ff and the PRBS check timed out | The front end's gain at ff is short of the target even at VGA code 15, so no +3 sample reached R0 and the detector saw nothing | Coarse gain lowers the reference one code a block while the VGA sits at code 15 and too few samples lie above it (at most 12 codes); ff then trains to DONE at code 24 |
| With d pinned at 25 training stopped in stage 1 with cal_fail, and with h1 pinned at 16 the candidate trims took up to 7 codes of h1 | The calibration zeroed the trained d, h1 and error codes before the register overrides, so a pinned code reached the slicers under calibration | Calibration forces zero, d = h1 = e = 0 and its own cal_sel after the overrides, and the pinned values return when it ends. With h1 pinned at 16 the PRBS check still times out in stage 5, because that tap closes the nominal plant's eye (-3.2 mV noiseless), a listed miss of the bench |
| At +200 ppm seeds that slipped through the whole UI reached DONE, and at 0 ppm stage 3 used up to 6 of its 7 blocks | Balanced early and late counts over a block also pass a slipping loop, and a failed block returned the loop to the acquisition gains | The block must also hold the interpolator within two codes of the integral's prediction at every cycle; the tracking gains stay once a block balances; the tracking integral can pull 0.25 code a cycle; the time-out is 4,000 cycles |
| PRBS_WINDOW written below the word count mid-window gave TIMEOUT, and ERROR_TARGET of 64 to 127 drove the VGA to code 0 | End tests compared counters with live registers by equality, and the 7-bit signed error DAC read those targets as negative | End tests compare with at least, and each field is clamped to the range that the register guide states |
| The beyond-reach case passed with PRBS_ERRORS at 0 | No window completed, so the count was never loaded | A stage-5 time-out loads all ones |
| The bench's pinned cases passed whatever the logic did | They compared the port with the pinned value, which the override shows anyway | They check the stage that the pin should skip (at most 2 cycles) and the trims against an unpinned run. The negative_tap case now checks the h1 code against the plant's h1 at the trained phase within one code, because the mended loop locks at code 10, where that h1 is +1.84 mV, and no longer at code 11 |

## Logic flow

| Failure | Cause | Fix |
|---|---|---|
| The clock recovery's loop path in the routed logic was about 11 ns at ss | The flow mapped adders onto the kit's full-adder cells, whose ripple chains ABC cannot restructure | ADDER_MAP_FILE is left empty, so ABC builds the adders; the path falls to about 5.5 ns (signoff sim of 0e9309e) |
| Setup slack is -4584 ps at the slow corner and -1582 ps at the fast one | The Mueller-Muller detector's 16 chained additions, the loop filter and the drift check of rtl/rx_cdr.sv form one combinational path into locked, and paths of rx_lms, rx_prbs, rx_train and rx_ofscal are 0.5 to 1.2 ns too long at ss | The loops keep their cycle latency while their work moves off the critical path: the clock recovery works out its filter, wrap, drift and lock tests for an early, a late and no vote and lets the vote choose, the LMS compares one cycle's votes with the window's running margin, and the multiply of the codes, read eight cycles later at the earliest, takes two stages. The logic bench and the trained codes at tt, ss and ff are unchanged. On LVT cells with SLVT where a path needs them, `make flow` on 7072607 gives 21.5 ps of setup slack at the slow corner and 99.7 ps at the fast one |
| Hold slack is -174 ps at the slow corner and -93 ps at the fast one on the 48 bus capture registers | The lane's 2 GHz bus changed from 18.7 to 457.7 ps after each clk1g edge at ss and from 10.8 ps at ff, so it was steady for 53 ps at the clock pin. Phase b's divide-by-4 counter in cells/ckbuf.sch ran free beside phase a's, so its start-up state, and with it the time of b's words, differed by corner (b's words 453 to 458 ps after a clk1g edge at ss, 62 ps after a's at tt and ff) | clk2g_b is phase a's count retimed at the ckd_b rise, and clk1g toggles on the count0_a fall. The bus now changes 383.0 to 449.1 ps after every clk1g edge at all three corners with no symbol error (`make lane` at tt, ss and ff on d1a1be8), and ckbuf_edges fails if clk2g_b is not half an input period after clk2g_a |

## Block runs and model

| Failure | Cause | Fix |
|---|---|---|
| The slicer threshold run failed its operating point | Several latches in one deck | Each slicer instance runs alone |
| The front end's DC and noise runs went into source stepping at every point | The idle slicer loads | They are left out of those two runs, so the noise bandwidth can only be wider |
| The hold run at ss read the wrong edges | The clock path was still settling 1 ns after a uic start | It settles for 1.5 ns |
| The slicer's integrating capacitance read 0.74 fF at tt and 0.40 fF at ss | Instantaneous current over slope | A charge-based estimate, 2.4 fF at both |
| Stepping all 64 interpolator codes through ckbuf in one run lost and added ck edges | ckbuf drops and adds edges at a code change of the combinational interpolator (second review, case 3) | The interpolator run leaves ckbuf out, and the ckbuf delay comes from one code |
| The model's cursors missed the lane's at ss by up to 2.8 mV (lane less model h(-1) +0.43, h(0) +1.65, h(1) -2.52, h(2) +2.80 mV in the front-end deck at the trained codes, the same to 0.04 mV as the lane run), so the plant trained h1 against a tap the lane does not have | The pulse run holds both T/Hs in track with the slicers idle, and misses three effects of the running lane. Each T/H dumps its sample of two UI before onto the VGA output when it reconnects (the live node steps by 16 % of the difference, and with 34.2 ps of tracking at ss 5.5 % is left on the held node at the next hold, against 1 %): h(0) -2.2, h(1) -0.6, h(2) +2.9 mV. The VGA output drives at most one hold capacitor in the lane, and none for 28 ps before each reconnect: h(-1) +0.5, h(0) +1.3, h(1) -2.4 mV. The candidate and error slicers are still leaving evaluation as the hold starts (ckd falls 16.6 ps before it): h(0) +1.9 to +2.3 mV. The region slicers and the other phase's reconnect add at most 0.3 mV. With both T/Hs in track and every slicer idle the running front end reads within 0.52 mV of the model | The block runs add a short PRBS7 through the front end with both phases on their real clocks and every slicer firing (36 symbols after the first symbol has arrived, at the VGA and interpolator codes the training is expected to reach), fit its held samples less the pulse's on a(k+1) to a(k-3), and give the plant and the model those cursor corrections. The T/H's memory stays over its 1 % budget (`review-th-memory`) |
| The model and the plant put the candidates' ±2d boundaries 7 mV above the circuit's at ss (98.4 against 91.4 mV at d = 29) | Both took every reference level with the region slicer's reference gain, and the candidate's was 0.934 there | The candidates' boundaries take their own d step (`candidate_d_step_mv`); the candidate's gain was then matched in the circuit |
| The model's SER at tt was 16 times too low with unequal candidate offsets | It averaged the two candidates' offsets, though the mux takes candidate 0 after a -3 and candidate 1 after a +3 | Each slot's error probability with its own offset, weighted by the previous symbols that select it |
| The model counted 6.3e-3 of errors for samples on the region thresholds, where the plant made none | A region slicer inside its metastable window was counted as an error, though the pair decode resolves either outcome | The window is a coin toss that feeds the raw level |
| With doubled wire loads the block runs at ss stopped at the hold run: held values missed the tracked node by 6.20 mV rms at the best offset (-6.15 ps), against 0.70 mV at 1x | At 2x the T/H tracks for 24.2 ps of every 125 ps at ss, too briefly to settle, so it holds 0.914 of the tracked node and 0.082 of its own previous hold. The fit took the held value as the tracked node plus a pedestal, with unit gain and no memory, so it pulled the instant away to soak up the difference. With one tone, instant, gain and memory can't be told apart | The hold run drives two tones (0.3 V at 2.3 GHz and 0.15 V at 0.9 GHz) and fits gain, memory of the previous hold and pedestal at each offset. Hold runs alone on the cells of 97b8da0 (schematic, code 16): instant -1.80, -1.50 and -1.25 ps at tt, ss and ff at 1x (the one-tone fit gave -1.90, -2.00 and -1.55), -2.25 ps at tt and -1.50 ps at ss at 2x; memory 0.0001, 0.0074 and 0.0000 at 1x, 0.0002 and 0.082 at 2x; residual at most 0.025 mV. The clocked run carries gain and memory into the plant |
| With the region slicer of finding 31 the lane's h(0) and h(1) at ss missed the model's by 1.0 mV (cursor_error_mv 1.03) | The clocked run took its corrections at interpolator code 6, the lock that the uncorrected pulse gives, while the training locked at 4; the corrections follow the sampling phase | The block runs run the clocked front end a second time at the lock of the corrected cursors when it lies more than one code from the first, within one UI: at ss code 4 gives h(0) +2.26 and h(1) -2.95 mV against +2.06 and -2.61 mV at code 6, and cursor_error_mv becomes 0.79 mV (revision 47090ed) |
| model.ser at tt went from 3.5e-10 (CI of 465a80e) to 5.6e-5 (release run of b585d03), though the block runs' cursor corrections moved by at most 0.05 mV and the interpolator's phases by 0.01 ps | The adaptation ended on d 27 and h1 0 in place of d 26 and h1 1, and on that run's tt plant d 26 with h1 1 gives 4.2e-8, so the row depends on single codes of d and h1 as well as of phase | Not mended: an eye-centring stage that centres d and the phase and holds them (review-lock-dither) |

## Bench runs at the corners

| Failure | Cause | Fix |
|---|---|---|
| ngspice stopped with "out of memory" on the behavioural lane of the tests | `.options klu`, adopted for its 12 percent on transistors | The lane deck writes KLU only for cells with no behavioural sources or switches, and keeps the 1.5 ps largest step |
| `make test` failed on a clean clone on another host with "time does not increase" in the eye test's lane file | wrdata at 7 digits printed two time points 1 fs apart alike, and ngspice's step control differs from host to host | Every wrdata writer prints 12 digits, and the reader keeps the last row of each run of equal times |
| slicer_th and decode_demux failed their operating point at slow and cold (crossed corner) | Latches with no defined state at the operating point | Both benches ramp the supply over the first 40 ps; at ss_cold the T/H time constant is then 6.09 ps and the demux loads 7 of 7 words right, and at tt the T/H figures move by less than 0.002 ps and 0.003 mV |
| decode_demux printed PASS with no data at a failed start | The bench's own check counts only the words it read | The bench prints FAIL when it checks fewer than its 7 words |
| The eye's settling check compared each sample with the wrong repeat | 127 is odd, so a sample's repeat one pattern later falls on the other phase, whose edge can come earlier | The repeat is the nearest sample in time |
| The CI run of 65c9e9c ended SIGNOFF FAIL in its faults check: the CTLE and VGA fault patches no longer applied | The patches carried the line context of the old device-grid drawings of cells/ctle.sch and cells/vga.sch, which the redraw moved | Both patches are made again against the redrawn cells; the faulted netlists equal those of the old patches on the old drawings, and the CTLE fault gives 4.88 dB of boost at ff (`signoff sim signoff/rx.toml ctle --corner ff` on a patched copy), under the 6 dB of ctle_boost |
| The slicer trim bench at a 0.5 ps step took 279, 266 and 300 CPU s at tt, ss and ff (two jobs, outside signoff on a shared machine), one of the largest parts of a CI run | A fresh operating point and four clock cycles at 0.5 ps for each of the 26 decisions of a seed | The fresh decisions run at 1 ps: 163, 157 and 171 CPU s (signoff sim at 1a50d91, `/usr/bin/time -v`) with the same worst figures, 7.471 mV at tt (seed 11), 21.826 mV at ss (seed 10) and 6.299 mV at ff (seed 11). Against 0.5 ps every code and every residual within 0.30 mV at tt and ff, and at ss every seed but seed 6, whose search at 0.5 ps read code 11 at 0.414 V of 0.665 V, still resolving, and kept it (residual -0.15 mV), where 1 ps and 0.75 ps chose code 10 (-3.08 mV). At 2 ps ff chose other codes at seeds 17 and 18 and its worst figure became 6.59 mV |
| One continued transient a seed (`--continued`, the method of the per-pair attempt: two cycles after a code change, one after an input step, 2 ps) chose other trim codes than fresh decisions at 0.5 ps: at tt seeds 4, 9 and 20 (seed 20 -1 for 0, residual -8.35 against -0.44 mV), at ss seeds 4, 6, 13, 17 and 18, at ff seeds 14, 17 and 20. Residuals at the same code moved by up to 1.17, 1.75 and 1.17 mV, and the worst figures were 8.35, 22.41 and 6.88 mV. The runs took 36, 31 and 30 CPU s | The region slicer keeps deciding as it did before while its input lies near the threshold. At tt seed 4, code 4 at zero input stayed low for 16 cycles after four low decisions at code 8 and high after code 0, while a fresh start at code 4 decides high (residual -0.44 mV); the trim bias and trim sources of both histories were within 0.35 mV of each other, so the memory is the latch's own. A fresh start begins with q and qb balanced near 0.35 V | Not used. Steps of 0.5 and 1 ps and 2, 4 or 8 cycles before every decision left seeds 4 and 9 at tt on their other codes, so the bench keeps fresh decisions and the continued run stays for checks |

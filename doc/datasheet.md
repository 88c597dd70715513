# ourea-rx datasheet

ourea-rx is a 16 GBd PAM4 receiver lane (32 Gb/s) on the ASAP7 predictive FinFET kit. It takes a PAM4 signal
from a package and board channel of about 10 dB loss at 8 GHz and delivers the decided symbols as a 32-bit word
at 1 GHz. The analog path is built in transistors from the pad to a 2 GHz bus, and a training logic in
SystemVerilog sets every code of it. The lane has been designed and verified before layout: its figures come
from schematic netlists with estimated wire loads and from a statistical model built on them, never from an
extracted layout.

```
 rxp/rxn - term - ctle - vga -+- region slicers x3 (live node, ck) ---------- raw level t0 t1 t2
                              +- th -+- candidate slicers x2 (held, ckd) - decode - demux 1:4 - 2 GHz bus
                                     +- error slicer (held, ckd) ----------------'
                 refdac (16 levels) - refsel x2 per phase (level choice, boundary enables)
 ck I/Q 8 GHz - ckin - pi (64 codes) - ckbuf - ck, ckd, trk, 2 GHz, 1 GHz
 2 GHz bus - rx_logic (1 GHz): deserialiser, training, offset calibration, LMS, CDR loop, PRBS checker, registers
```

A 100 Ohm termination feeds a source-degenerated CTLE with a 3-bit boost code and a VGA with a 4-bit gain code
and a signed offset trim. The lane is half rate. Each of its two phases has a track-and-hold and a partially
unrolled one-tap DFE on the held sample. Three region slicers on the live node decide which two of the four
previous-symbol candidates can still apply, so each phase needs only two candidate slicers, a 2:1 mux selected by
the other phase's decision, and one error slicer for the baud-rate Mueller-Muller clock recovery. Every slicer is
a StrongARM latch with a current-offset trim. A 64-code phase interpolator on quadrature 8 GHz clocks sets the
sampling phase, and the clock buffer derives the sampling, decision and hold clocks of both phases, the 2 GHz
word clocks and the 1 GHz logic clock.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.7 V, 0.665 V at the slow corner and 0.735 V at the fast corner |
| Junction temperature | 0 to 105 C |
| Corners judged | tt (0.7 V, 25 C), ss (0.665 V, 105 C, passives 1.2 times), ff (0.735 V, 0 C, passives 0.8 times) |
| Passives | ideal, with 20 % spread over the corners |
| Wire load | 0.15 fF on every local net, scaled with the passives |
| Mismatch | 10 mV sigma of threshold offset on every device, in the slicer trim run |
| Symbol rate | 16 GBd PAM4, Gray coded |
| Transmitter | 800 mVppd differential at a matched 100 Ohm load (1.6 Vppd open-circuit), 50 Ohm a side, 15 ps edges |
| Channel | 10 dB loss at 8 GHz (RLGC ladder with skin and dielectric loss, 150 fF of pad at each end), AC coupled at the receiver |
| Clocks | quadrature 8 GHz from the bench through 50 Ohm, 15 ps edges, 0.3 to 0.6 V |
| Logic clock | 1 GHz (clk1g, from the lane) |

The channel is the project's own model, and no compliance with a standard is claimed.

## Ports

The lane's top level is the subcircuit `rx_top` in `spice/rx_top.sp`. Codes are static logic levels (0 V or
vdd), LSB first.

| Port | Direction | Meaning |
|---|---|---|
| rxp, rxn | in | Pads, after the channel and its coupling capacitors |
| ckip, ckin, ckqp, ckqn | in | Quadrature 8 GHz clocks from the bench, through 50 Ohm |
| ctle0..ctle2 | in | CTLE boost code |
| vga0..vga3, vofs0..vofs5, zero | in | VGA gain code, signed VGA offset trim, calibration short |
| d0..d5, h0..h5, e0..e6 | in | Reference DAC codes: d, h1, and the signed error level |
| pi0..pi5 | in | Interpolator code, captured just after the interpolator's output rises |
| a_msb0..3, a_lsb0..3, a_err0..3 | out | Phase A's 2 GHz word: Gray MSB, LSB and error bit, index 3 the newest symbol |
| b_msb0..3, b_lsb0..3, b_err0..3 | out | Phase B's 2 GHz word |
| clk2g_a, clk2g_b, clk1g | out | The 2 GHz word clocks of each phase and the 1 GHz logic clock |
| vdd, vss | supply | 0.7 V |

The slicers' signed trim codes (`trim_a_region0_0` and so on) and the sixteen reference levels are global nets,
because ngspice takes at most 100 ports on a subcircuit.

The logic's top level is `rx_logic` in `rtl/rx_logic.sv`. It takes both phases' 2 GHz words, captured on the
falling and the rising edge of its clock, and drives every code above.

| Port | Direction | Meaning |
|---|---|---|
| clk, rst_n | in | 1 GHz logic clock (clk1g) and asynchronous reset, active low |
| a_msb, a_lsb, a_err, b_msb, b_lsb, b_err | in | The 2 GHz words of both phases, index 3 the newest |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, out | Register port |
| ctle, vga, vga_offset, zero, d, h1, error, pi | out | Codes, as on rx_top |
| trim | out | 20 six-bit signed trims: per phase the region, error and each candidate pair's slicer |
| cal_sel | out | Slicer routed onto its phase's error bit during offset calibration, 0 for none |
| done, timeout, cal_fail, stage | out | Training status |

The 2 GHz bus changes 383 to 449 ps after each edge of clk1g at every corner (schematic, `make lane` at each
corner on d1a1be8), so it is steady from about 50 ps before each capture edge to 383 ps after it. The logic's code outputs settle within 500 ps of the rising edge of
clk1g that launches them. The SDC of the logic's flow (`flow/rx_logic.sdc`) holds both windows, and the flow
section below gives their slack.

## Training

The lane trains itself. After reset the logic calibrates every slicer's offset with the VGA's zero switch on,
sets the VGA gain, acquires the clock with the Mueller-Muller detector on the error slicer, adapts the data level
d, the DFE tap h1 and the front end's offset by sign-sign LMS, and ends in DONE only on a PRBS31 window with no
error. The CTLE code is a register, which the training raises by one code when adaptation ends with the VGA out
of gain, as it does at ff.

After reset the training sequencer starts on its own, because CONTROL.enable resets to 1. It runs the five stages
below in order. Each stage has its own time-out in cycles. A stage that reaches its time-out stops the sequencer in
TIMEOUT, with the stage number (and, for calibration, the failing slicer) in STATUS, and no later stage runs. When
stage 5 passes, the sequencer stops in DONE. In DONE the clock recovery loop and the pattern-level adaptation keep
running, and in TIMEOUT every code is held.

| Stage | Name | Ends when | Skipped when |
|---|---|---|---|
| 1 | Offset calibration | every slicer trim has settled | all 20 trims are pinned |
| 2 | Coarse gain | 24 to 40 of 256 error bits are set, on the second reversal, or at either end of the VGA range (at code 15 the reference first steps down, see below) | VGA is pinned |
| 3 | CDR acquisition | a block of 256 updates on the CDR_GEAR gains is balanced and holds its phase and integral | PI is pinned |
| 4 | Adaptation | the estimates of d and h1 have each reversed direction eight times | d and h1 are both pinned |
| 5 | PRBS check | a whole PRBS_WINDOW of words is checked with no error | never |

In stage 1 the VGA zero switch is on and d, h1 and the error reference read zero. These values and cal_sel are
set after the overrides, so a pinned zero, d, h1, error or cal_sel takes no part in calibration and returns on its
port when the stage ends. The slicers are calibrated one at a time in trim-bus order, both phases together, with cal_sel naming the slicer. The trim steps by one code after
each block of 64 decisions towards an even split of ones and zeros. After the second reversal the search keeps
whichever of the two reversal codes left its count nearer to 32. If a slicer would have to step beyond the ends of
its trim range (-32 and +31), cal_fail is set and the stage times out at once. When only one phase of a slicer is
pinned, the other phase is still calibrated. The route from cal_sel to the slicers is not built in rx_top, which
takes one trim per candidate slicer (the middle pair's), so offset calibration has run only on the model's plant.

In stage 2, when the VGA is at code 15 and too few error bits are set, the error reference steps down one code a
block instead, at most 12 codes, so that a front end whose gain falls short (ff) still puts +3 samples above R0
for the clock recovery. The pattern levels start from the lowered reference.

Stage 3 runs the clock recovery loop on R0 alone, which is held ERROR_TARGET.offset codes below the error target.
Past the lock point the main cursor falls, and with R0 at the +3 level every +3 sample there would lie below it,
leaving the detector with nothing to say on the late side. The loop starts on the acquisition gains of CDR_GAIN.
After the first block of 256 updates whose early and late votes differ by at most LOCK_BOUND, it switches to the
gains of CDR_GEAR and keeps them for the rest of the stage. A block on those gains ends the stage when three
conditions hold:

- its early and late votes differ by at most LOCK_BOUND,
- the interpolator movement since the block began, less the integral at the block start times the cycles
  elapsed, stays within two codes at every cycle of the block,
- the integral differs from its value at the end of the previous block by less than CDR_GEAR.hold_bound.

Balanced votes alone also pass a loop that is slipping, whose phase sweeps the unit interval while its integral
sits far from the frequency offset. Such a loop moves the interpolator in runs of early and late votes, which the
movement test catches. A frequency offset of 200 ppm needs an integral of about 0.1 code a cycle, and the CDR_GEAR
integral gain must be able to pull that within one or two blocks (a shift of 10 moves the integral by up to 0.25
code a cycle in a block). The stage 3 time-out of 4,000 cycles leaves room for the acquisition blocks, a failed
block and a retry. The middle gear settles the integral path to within a few thousandths of a code a cycle, which
the tracking gains alone cannot correct on the share of cycles that R0 gets in stage 4. From stage 4 on, the loop
runs on the tracking gains of CDR_GAIN.
A shift of n gives a step of 2^-n codes per detector vote, in phase for the proportional path and in codes a cycle
for the integral path, and the interpolator code still moves by at most one code a cycle.

Stage 4 time-shares the error reference in the order R0, R(+3,+3), R0, R(+3,-3), R0, R(-3,-3), R0, R(-3,+3). A
pattern window lasts LMS_TIMING.window cycles and an R0 window LMS_TIMING.r0_share times as long, so that the clock
recovery loop sees R0 on most cycles. The first LMS_TIMING.settle cycles after every change of the reference are
not used, to allow for the latency from the code to the bus. Each pattern level moves by one error code per
window, towards the side with more votes. After each full rotation, d, h1 and the VGA offset are updated from the
four levels. The level mean is integrated and steps the VGA offset by one code whenever the integral reaches 16
error codes. The VGA gain steps by one code when d leaves D_TARGET by more than its window, with at least four
rotations between steps. The clock recovery loop only uses settled R0 windows.

When stage 4 ends with the VGA at code 15 and d below its target, the CTLE code in use rises by one code above
the base code of the CTLE register and stage 4 runs again, with its time-out counted afresh. This repeats up to
the number of codes that CTLE[6:4] allows (one out of reset), never past code 7, and not when the VGA or d is
pinned. At ff the degeneration zero of the CTLE moves up with the smaller passives, so the front end that falls
short of gain there also falls short of boost, and the next code restores both. Coarse gain does not make this
choice, because before the clock recovery runs a frequency offset drifts the phase across the eye and makes a
front end look short of gain. The added codes return to zero when stage 2 starts again. Write 0 to CTLE[6:4] to
hold the CTLE at its base code.

Stage 5 ends in DONE on the first window with no error. If it times out, PRBS_ERRORS holds the count of the last
completed window, or 0xFFFF when the checker never completed one (a lane on which it never locked), so a
time-out never reads as a clean lane.

h1 is an unsigned code. On a lane whose h1 is negative the h1 code holds at zero, while the end test of stage 4
still uses the signed estimate, so the stage ends normally.

## Registers

The lane logic (rx_logic) is controlled through a register port on the 1 GHz clock. You present an address on
reg_addr, and for a write you also set reg_wdata and assert reg_write for one cycle. A write takes effect at the
next rising edge. Read data for the address on reg_addr appears on reg_rdata one cycle later. Every register is
16 bits wide, unused bits read as zero and writes to read-only registers are ignored. Reset is asserted
asynchronously by rst_n and released on the clock two cycles after rst_n rises, so you should wait two cycles
before the first access.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CONTROL | read-write | 0x0001 | [0] enable (0 holds the sequencer idle, and training starts again from stage 1 when it returns to 1), [1] PRBS7 instead of PRBS31 |
| 0x01 | STATUS | read-only | 0x0000 | [2:0] stage, [4:3] state (0 idle, 1 running, 2 DONE, 3 TIMEOUT), [5] cal_fail, [6] PRBS checker locked, [11:7] failing slicer (0 none, otherwise 1 + 10 × phase + slicer) |
| 0x02 | PRBS_ERRORS | read-only | 0x0000 | bit errors in the last completed PRBS window, saturating at 0xFFFF, and 0xFFFF after a stage 5 time-out that completed no window |
| 0x03 | PRBS_WINDOW | read-write | 512 | words (32 bits each) in one PRBS window |
| 0x04 to 0x08 | TIMEOUT1 to TIMEOUT5 | read-write | 8000, 1000, 4000, 16000, 8000 | time-out of stages 1 to 5, in cycles |
| 0x09 | CTLE | read-write | 0x0012 | [2:0] base CTLE code, [6:4] codes that coarse gain may add to it, [10:8] CTLE code in use (read-only) |
| 0x0A | CDR_START | read-write | 16 | [5:0] interpolator code at the start of training |
| 0x0B | CDR_GAIN | read-write | 0x81F5 | [3:0] tracking proportional shift, [7:4] tracking integral shift, [11:8] acquisition proportional shift, [15:12] acquisition integral shift |
| 0x0C | LOCK_BOUND | read-write | 32 | [8:0] largest early and late difference over 256 updates that counts as balanced |
| 0x0D | LMS_TIMING | read-write | 0x0833 | [3:0] settle cycles, [7:4] r0_share, the length of an R0 window in pattern windows, [13:8] window cycles |
| 0x0E | ERROR_TARGET | read-write | 0x0322 | [6:0] error code of 3d at the target level, used by stages 2 and 3, [11:8] offset, the codes by which stage 3 holds R0 below it |
| 0x0F | D_TARGET | read-write | 0x0319 | [5:0] target d code, [11:8] half-width of the d window in codes |
| 0x10 | LEVEL_SCALE | read-write | 0x6733 | [7:0] d scale, [15:8] h1 scale, in 1/256 of a code per error code of the level sums |
| 0x11 | CDR_GEAR | read-write | 0x0CA3 | [3:0] proportional shift, [7:4] integral shift of the clock recovery loop in stage 3 after its first balanced block, [11:8] hold_bound, the largest change of the integral from one block to the next that counts as held, in 2^-10 codes a cycle |
| 0x20 to 0x27 | override | read-write | 0x0000 | [15] pin, [6:0] value of VGA, VGA offset, zero, d, h1, error, PI and cal_sel, in that order |
| 0x28 to 0x2F | code | read-only | | the code on each of the same eight ports |
| 0x30 to 0x33 | level | read-only | | pattern levels R(+3,+3), R(+3,-3), R(-3,-3), R(-3,+3) in error codes, sign-extended |
| 0x40 to 0x53 | trim override | read-write | 0x0000 | [15] pin, [5:0] value of each slicer trim, at 0x40 + 10 × phase + slicer |
| 0x60 to 0x73 | trim code | read-only | | the trim on the trim bus, in the same order |

Every field accepts the whole range of its bits except those in the table below. A write beyond a field's range is
clamped, and the clamped value reads back.

| Register | Field | Range | A write outside it gives |
|---|---|---|---|
| PRBS_WINDOW | words | 1 to 65535 | 1 for a write of 0 |
| LMS_TIMING | window | 1 to 63 | 1 for a write of 0 |
| ERROR_TARGET | [6:0] target | 0 to 63 | 63 for a write of 64 to 127 |

The error DAC takes a signed 7-bit code, so a target above 63 would turn into a negative reference. The d window
of D_TARGET may reach beyond code 63 or below code 0, and the adaptation compares d against it without wrapping.

Signed codes (VGA offset, error and trims) are two's complement and read back zero-extended in their field. The
slicer order is region0, region1, region2, error, candidate0_pair0, candidate0_pair1, candidate0_pair2,
candidate1_pair0, candidate1_pair1, candidate1_pair2, and phase a comes before phase b.

A pinned code is driven from its override value and is left alone by its stage. The stage ends on the codes it
may still move, or is skipped as shown in the training table. Note that pinning the error code takes the
reference away from stages 2 to 4, so those stages can then only end on their time-outs.

The scales convert the level sums into DAC codes, d = scale_d / 256 × (R(+3,+3) + R(+3,-3) - R(-3,-3) -
R(-3,+3)) and h1 = scale_h1 / 256 × (R(+3,+3) - R(+3,-3) - R(-3,-3) + R(-3,+3)), with each scale equal to
256 × error step / (12 × d or h1 step). The reset values (51 and 103) come from the steps that the block runs
measure at tt at the slicer inputs (1.809 mV for d, 0.894 mV for h1 and 4.316 mV for the error level); the
ratios move by at most 3 percent at ss and ff. The plan's nominal steps (2, 1 and 4.4 mV) would give 47 and 94,
which leave d about 8 percent low on the circuit. You must change both scales if the DAC steps change.

## Training trace

The training trace figure (doc/training_trace.png) and its data (doc/training_trace.csv) are generated.
`make training-trace` trains the RTL with ourea.train at seed 1 on the plant of the recorded tt model bench
(`make model-record CORNER=ss` records ss; `CORNER=tt` records the tt plant it uses), which the model built from
schematic block runs at tt, records the codes every eight cycles and draws them against the cycle count. You
should rerun it whenever the RTL or the plant changes.

## Performance

Every figure below comes from the release run, `signoff run signoff/rx.toml --release` on a clean clone of
revision b585d03 on 2026-12-22, unless its row names another run. ckin's edge capacitors went from 40 to 50 fF
after that run, and the README's results table gives the specification rows of the CI run of 74bff78 on the
present cells. Schematic figures are ngspice runs of the leaf
cells netlisted from xschem with wire loads and the ASAP7 BSIM-CMG models. Model figures come from the
statistical eye that each corner's own block runs build. The codes are those that the RTL trained on each
corner's plant.

| Figure | tt | ss | ff | Limit | Kind |
|---|---|---|---|---|---|
| Symbol errors, 127-symbol PRBS7 through the 10 dB channel | 0 | 0 | 0 | 0 | schematic |
| Symbols compared | 127 | 127 | 127 | at least 127 | schematic |
| Energy of the analog path with clock buffers, logic excluded | 0.172 pJ/bit | 0.132 pJ/bit | 0.238 pJ/bit | at most 0.6 pJ/bit at tt | schematic |
| Inner eye at the candidates' inputs, lane held node | 77.1 mV | 69.5 mV | 67.1 mV | | schematic |
| The same from the model, noiseless | 75.9 mV | 70.2 mV | 68.0 mV | | model |
| Model against transistors on that eye | 1.59 % | 0.87 % | 1.30 % | at most 20 % | model and schematic |
| Largest cursor of the lane's held samples less the model's, h(-1) to h(3) | 0.69 mV | 0.54 mV | 0.34 mV | at most 1 mV (the project's own) | model and schematic |
| Worst inner eye height at the trained code (eye bench) | | 66.8 mV | | at least 40 mV at ss | schematic |
| Inner eye width (eye bench, five interpolator codes) | | 0.510 UI | | at least 0.25 UI at ss | schematic |
| Trained code against the transistor eye's centre | | 0.72 codes | | one code (design review) | schematic |
| SER within 0.15 UI of the trained phase, 10 dB channel | 5.6e-5 (not met) | 1.9e-5 (not met) | 4.6e-9 | at most 1e-6 | model |
| The same on the 13 dB channel (stretch) | 0.014 (not met) | 0.014 (not met) | 0.125 (not met) | at most 1e-6 | model |
| Frequency offset tracked at both signs (stretch) | 800 ppm | 800 ppm | 200 ppm | at least 200 ppm | model, RTL on the plant |
| CTLE boost at 8 GHz over DC, code 5 | 9.94 dB | 9.89 dB | 8.31 dB | at least 6 dB | schematic |
| Largest interpolator step, clock path biased from the bias cell (`signoff sim` pi on 90f8b02) | 2.29 ps | 2.19 ps | 3.14 ps | at most 4 ps | schematic |
| Interpolator reversals, codes measured (the same runs) | 0, 64 | 0, 64 | 0, 64 | 0, 64 | schematic |
| Slicer offset after trim, worst of 20 seeds | 7.5 mV | 21.8 mV (not met) | 6.3 mV | at most 12 mV | schematic |
| Bus change after a clk1g edge, earliest to latest (`make lane` at each corner on d1a1be8) | 384.9 to 446.6 ps | 389.0 to 449.1 ps | 383.0 to 445.0 ps | | schematic |
| Logic bench failures, cases, unknown bits after reset | 0, 23, 0 | | | 0, at least 8, 0 | RTL in Icarus on the plant's nominal equations |
| Logic bench seeds that reach DONE at +-200 ppm | 15 of 16 | | | (the project's own) | the same run |

The trained codes were:

| Corner | ctle | vga | vga_offset | d | h1 | error | pi |
|---|---|---|---|---|---|---|---|
| tt | 2 | 10 | 1 | 27 | 0 | 33 | 12 |
| ss | 2 | 8 | -1 | 27 | 1 | 34 | 5 |
| ff | 3 | 15 | -1 | 24 | 0 | 30 | 23 |

The SER row depends on single codes of phase, d and h1 at tt and ss. On the same run's tt parameters, code 12
with d 26 and h1 1 gives 4.2e-8 and code 13 with d 27 and h1 1 gives 1.5e-10 (model), where the training ended
on d 27 and h1 0. In the CI run of 465a80e, whose block runs differ from these by at most 0.05 mV of cursor
correction, the tt training ended on d 26 and h1 1 with 3.5e-10. An eye-centring stage that would put the lane
at the eye's centre and hold it there is not built. The 13 dB channel's three recorded attempts
(`doc/attempts/model_ser_13db.md`, model on the recorded block runs of an earlier revision) scan the phase, d,
h1, the CTLE code and the VGA code. The best figures are 5.1e-7 at tt (CTLE 3, pi 39, d 24, h1 2), 3.0e-6 at ss
(CTLE 2, VGA 15, pi 31, d 28, h1 2) and 3.9e-10 at ff (CTLE 7, pi 12, d 23, h1 0), with codes that the 10 dB
training does not choose, and the tt figure rests on cursor corrections measured on the 10 dB channel.

The two logic bench misses are listed cases that do not count as failures: with h1 pinned at 16 the PRBS check
times out, because the nominal plant's eye is closed at that tap, and seed 4 at +200 ppm times out in stage 5.

### Noise and jitter the model assumes

The model adds the front end's noise from a .noise run of the termination, CTLE, VGA and tracking T/H, the
slicers' kT/C, and random jitter from the noise of the clock input and interpolator over the interpolator's
output slew. The clock buffers and the bench clocks are taken as noiseless.

| Corner | Noise at the slicer input | Random jitter |
|---|---|---|
| tt | 2.29 mV rms | 0.0028 UI rms |
| ss | 2.44 mV rms | 0.0051 UI rms |
| ff | 2.22 mV rms | 0.0017 UI rms |

### Power by block at tt

The lane bench splits its energy by block. In its own copies of `spice/rx_top.sp` and `spice/rx_phase.sp` every
instance takes vdd through a 1 uOhm resistor, and each resistor's current is integrated over the symbols that
give the total. The figures are schematic, from the lane at tt of the release run. Power is the energy per bit at
32 Gb/s.

| Block | Instances | Energy | Power |
|---|---|---|---|
| Front end | term, ctle, vga | 0.0875 pJ/bit | 2.801 mW |
| Bias | bias | 0.0031 pJ/bit | 0.099 mW |
| Reference DAC | refdac | 0.0038 pJ/bit | 0.123 mW |
| Clock path | ckin, pi, ckbuf | 0.0583 pJ/bit | 1.865 mW |
| Phase A | rx_phase | 0.0100 pJ/bit | 0.321 mW |
| Phase B | rx_phase | 0.0096 pJ/bit | 0.306 mW |
| Total, from the supply source | | 0.1723 pJ/bit | 5.515 mW |

| Part of a phase | Phase A | Phase B | Power of both |
|---|---|---|---|
| Region slicers | 0.0034 pJ/bit | 0.0033 pJ/bit | 0.213 mW |
| Candidate slicers | 0.0027 pJ/bit | 0.0026 pJ/bit | 0.169 mW |
| Error slicer | 0.0010 pJ/bit | 0.0010 pJ/bit | 0.065 mW |
| Reference selection | 0.0003 pJ/bit | 0.0003 pJ/bit | 0.021 mW |
| Decode and demux | 0.0026 pJ/bit | 0.0023 pJ/bit | 0.159 mW |

The T/H draws nothing at its own supply pin, which only biases its PMOS bodies. The clock path pays for
switching it and the front end for charging its hold capacitors.

## Logic flow

`make flow` takes rx_logic through the kit's stock OpenROAD flow for ASAP7 (`flow/run.py`, `flow/config.mk`,
`flow/rx_logic.sdc`), synthesised at the slow corner on LVT cells with SLVT cells where a path needs them,
repaired at the slow and fast corners with a 5 % derate, and timed routed at both corners. The SDC gives the bus
inputs the change window that the lane measured at every corner (table above) against both edges of clk, and
requires every code output to settle within 500 ps of the rising edge that launches it.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Setup slack | 21.5 ps | 99.7 ps | at least 0 |
| Hold slack | 45.7 ps | 22.4 ps | at least 0 |
| Routing violations | 0 | | 0 |

These figures come from `make flow` on revision 7072607 (17,701 cells and 1,330 registers after routing, in
4,902 um2 of core). The flow's own `make lvs` fails as installed and is not run. `doc/flow_layout.png` shows
the routed logic. The run took 4,075 CPU seconds (68 CPU minutes on four threads, most of it in detailed
routing), so the flow is not part of the sign-off run, which must stay within 200 CPU minutes
(`signoff/pending`).

## Margins

`doc/margins.md` gives every row's worst figure over its corners, the corner and the margin to the limit, at the
estimated wire loads (the CI run of 74bff78) and with every wire load doubled (`doc/wire_loads.md`, whose run is older,
on revision 465a80e). At 2x the lane at ss decides 53 of 127 symbols wrong, because the decode's candidate-bit
latch closes before the slower candidates reach it.

## What has not been shown

You should read every figure above with these limits in mind.

- No layout is drawn, so nothing is extracted. Every figure is schematic (the leaf cells netlisted from xschem
  with 0.15 fF on every net and the ASAP7 BSIM-CMG models) or model, and each table says which.
- A lane run of 127 symbols shows those symbols decided and proves no error rate. Rates come from the model and
  are estimates with the noise and jitter that it states.
- ngspice's devices are silent in a transient, so the lane and eye runs carry no noise. The model adds the noise
  of a .noise run of the front end and the slicers' kT/C, and the random jitter of the clock path.
- Mismatch is simulated only in the slicer trim run (20 fixed seeds) and in the recorded mismatch lane at ss.
- Offset calibration has run only on the model's plant. rx_top has no cal_sel route onto the error bit and takes
  one trim per candidate slicer, which the lane drives with the middle pair's code.
- The 13 dB channel row and the CDR's frequency tracking are stretch rows, from the model alone.
- The routed logic meets its timing at 1 GHz in `make flow`, but the flow is not part of the sign-off run (Logic flow).
- With doubled wire loads the lane at ss decides symbols wrongly (Margins).

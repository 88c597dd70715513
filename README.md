# ourea-rx

ourea-rx is a 16 GBd PAM4 receiver lane (32 Gb/s) on the ASAP7 predictive FinFET kit, at 0.7 V and 0 to
105 C. The analog path runs in transistors from the pad to a 2 GHz parallel bus: a 100 Ohm termination, a
source-degenerated CTLE, a VGA, and two half-rate phases, each with a track-and-hold and a partially unrolled
one-tap DFE on the held sample. Three region slicers on the live node discard two of the four previous-symbol
candidates, so each phase needs only two candidate slicers, a 2:1 decision mux selected by the other phase,
and one error slicer. A 64-code phase interpolator on quadrature 8 GHz clocks sets the sampling phase.

```
 rxp/rxn - term - ctle - vga -+- region slicers x3 (live node, ck) ---------- raw level t0 t1 t2
                              +- th -+- candidate slicers x2 (held, ckd) - decode - demux 1:4 - 2 GHz bus
                                     +- error slicer (held, ckd) ----------------'
                 refdac (16 levels) - refsel x2 per phase (level choice, boundary enables)
 ck I/Q 8 GHz - ckin - pi (64 codes) - ckbuf - ck, ckd, trk, 2 GHz, 1 GHz
```

Leaf cells are xschem schematics in `cells/`. The two levels above them are hand-written SPICE:
`spice/rx_phase.sp` (one phase) and `spice/rx_top.sp` (the lane). The bench transmitter, the channels and
the measurements are Python in `ourea/`.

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
| pi0..pi5 | in | Interpolator code |
| a_msb0..3, a_lsb0..3, a_err0..3 | out | Phase A's 2 GHz word: Gray MSB, LSB and error bit, index 3 the newest symbol |
| b_msb0..3, b_lsb0..3, b_err0..3 | out | Phase B's 2 GHz word |
| clk2g_a, clk2g_b, clk1g | out | The 2 GHz word clocks of each phase and the 1 GHz logic clock |
| vdd, vss | supply | 0.7 V |

The twelve slicers' signed trim codes (`trim_a_region0_0` and so on) and the sixteen reference levels are
global nets, because ngspice takes at most 100 ports on a subcircuit.

The logic's top level is `rx_logic` in `rtl/rx_logic.sv` (SystemVerilog, 1 GHz). It takes both phases' 2 GHz
words, captured on the falling and the rising edge of its clock, and drives every code above. Its register map
and the training sequence are in `doc/registers.md`.

| Port | Direction | Meaning |
|---|---|---|
| clk, rst_n | in | 1 GHz logic clock (clk1g) and asynchronous reset, active low |
| a_msb, a_lsb, a_err, b_msb, b_lsb, b_err | in | The 2 GHz words of both phases, index 3 the newest |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, out | Register port |
| ctle, vga, vga_offset, zero, d, h1, error, pi | out | Codes, as on rx_top |
| trim | out | 20 six-bit signed trims: per phase the region, error and each candidate pair's slicer |
| cal_sel | out | Slicer routed onto its phase's error bit during offset calibration, 0 for none |
| done, timeout, cal_fail, stage | out | Training status |

## Training

The lane trains itself. After reset the logic calibrates every slicer's offset with the VGA's zero switch on,
sets the VGA gain, acquires the clock with a baud-rate Mueller-Muller detector on the error slicer, adapts the
data level d, the DFE tap h1 and the front end's offset by sign-sign LMS, and ends in DONE only on a PRBS31 window
with no error. Each stage has a time-out in cycles and stops in a flagged TIMEOUT. The CTLE code is a register
(reset value 2), which the training raises by one code when adaptation ends with the VGA out of gain, as it does at ff.

The statistical model in `ourea/` offers the logic the same interface at symbol rate (its plant). At each corner
the model, lane and eye benches make their own block runs on the schematic (front-end pulse through the 10 dB
channel, VGA gain and offset steps, reference DAC steps, slicer trim step, noise, aperture and regeneration, the
interpolator's code-to-phase curve and the clock path's delay), build the plant from them, let the RTL train on
it in Icarus, and hand the codes it ends with to the transistor runs. No code is typed in.

## Results

Every figure below comes from the whole `signoff run signoff/rx.toml` of 2026-12-22 by `bash .ci/run` on a clean
clone of revision 465a80e with an empty HOME (`build/signoff/rx/spec/values.csv` and the benches' logs), unless
its row names another run. Schematic figures
are ngspice runs of the leaf cells netlisted from xschem with a 0.15 fF wire load on every net, with the ASAP7
BSIM-CMG models. Model figures come from the statistical eye built from that corner's block runs. No layout
exists, so nothing is extracted.

| Figure | tt | ss | ff | Limit | Kind | Run |
|---|---|---|---|---|---|---|
| Symbol errors, 127-symbol PRBS7 through the 10 dB channel, trained codes | 0 | 0 | 0 | 0 | schematic | lane bench, CI of 465a80e |
| Symbols compared | 127 | 127 | 127 | at least 127 | schematic | lane bench, CI of 465a80e |
| Energy of the analog path with clock buffers | 0.173 pJ/bit | 0.133 pJ/bit | 0.238 pJ/bit | at most 0.6 at tt | schematic | lane bench, CI of 465a80e |
| Inner eye at the candidates' inputs, lane held node | 72.4 mV | 69.5 mV | 65.4 mV | | schematic | lane bench, CI of 465a80e |
| The same from the model, noiseless | 74.1 mV | 70.2 mV | 67.3 mV | | model | lane bench, CI of 465a80e |
| Model against transistors on that eye | 2.41 % | 0.94 % | 2.95 % | at most 20 % | model and schematic | lane bench, CI of 465a80e |
| Largest cursor of the lane's held samples less the model's, h(-1) to h(3) | 0.76 mV | 0.49 mV | 0.38 mV | at most 1 mV (the project's own) | model and schematic | lane bench, CI of 465a80e |
| Worst inner eye at the trained code | | 66.8 mV | | at least 40 mV at ss | schematic | eye bench, five interpolator codes, CI of 465a80e |
| Inner eye width | | 0.507 UI | | at least 0.25 UI at ss | schematic | eye bench, CI of 465a80e |
| Trained code against the transistor eye's centre | | 0.71 codes | | one code (design review) | schematic | eye bench, CI of 465a80e |
| SER within 0.15 UI of the trained phase, 10 dB channel | 3.5e-10 | 1.0e-4 (not met, out of reach) | 3.2e-16 | at most 1e-6 | model | model bench, CI of 465a80e |
| The same on the 13 dB channel (stretch) | 0.015 | 0.019 | 0.15 | at most 1e-6 | model | model bench, CI of 465a80e |
| Frequency offset tracked at both signs (stretch) | 800 ppm | 800 ppm | 200 ppm | at least 200 ppm | model, RTL on the plant | model bench, CI of 465a80e |
| CTLE boost at 8 GHz over DC, code 5 | 9.94 dB | 9.89 dB | 8.31 dB | at least 6 dB | schematic | `benches/ctle.sp`, CI of 465a80e |
| Largest interpolator step | 2.48 ps | 2.21 ps | 3.75 ps | at most 4 ps | schematic | `benches/pi.sp`, CI of 465a80e |
| Interpolator reversals, codes measured | 0, 64 | 0, 64 | 0, 64 | 0, 64 | schematic | `benches/pi.sp`, CI of 465a80e |
| Slicer offset after trim, 20 seeds | 7.5 mV | 21.8 mV (not met) | 6.3 mV | at most 12 mV | schematic | `benches/slicer_trim.py`, CI of 465a80e |
| Logic bench failures, cases, unknown bits after reset | 0, 23, 0 | | | 0, at least 8, 0 | RTL in Icarus on the plant's nominal equations | logic bench, CI of 465a80e |
| Logic bench seeds that reach DONE at +-200 ppm | 15 of 16 | | | (the project's own) | RTL in Icarus on the plant's nominal equations | the same run |
| Channel loss at 8 GHz, SPICE model | 10.003 dB (13.006 dB for the 13 dB channel) | | | 10.0 +- 0.1 dB | model (the channel's fitted SPICE netlist in ngspice) | `tests/test_channel.py`, CI of 465a80e |

The codes that the RTL trained on each corner's plant, and that the lane ran with, were (CI of 465a80e):

| Corner | ctle | vga | vga_offset | d | h1 | error | pi |
|---|---|---|---|---|---|---|---|
| tt | 2 | 10 | -1 | 26 | 1 | 34 | 12 |
| ss | 2 | 8 | 0 | 27 | 1 | 35 | 5 |
| ff | 3 | 15 | 0 | 23 | 1 | 28 | 22 |

The SER row is met at tt and ff and missed at ss (CI of 465a80e). At tt and ff it depends on the code the clock
recovery ends at: the Mueller-Muller zero at tt sat at interpolator code 11.6 in the CI run of 37846dc, which ended
at 11 with 4.1e-4 where 12 gives 2.5e-7 and 13 4.5e-12 (model, on that run's tt block runs), and this run ended at 12. The
eye at 1e-6 spans about three codes, and an eye-centring stage is not built (`review-lock-dither` in `signoff/pending`).
At ss no code meets the row (3.5e-6 at the best, code 5, model, CI of 37846dc), and no CTLE code or sampling phase did
in the attempts of `doc/attempts/model_ser.md`: the pre-cursor of the ss pulse grows as the phase moves late, beyond
a one-tap DFE, so that row stands as out of reach for this front end.

The CTLE resets to code 2, not 5, because code 5 over-equalises the 10 dB channel on transistors, and the
unsigned h1 code then trained to zero against a tap of about -5 mV (schematic block runs, attempt 1 of
`doc/attempts/model_ser.md`). At ff the CTLE's zero moves up with the smaller passives and the VGA runs out of
gain, so the training raises the CTLE to code 3.

The block runs correct the pulse's cursors by a short PRBS7 through the front end with both phases clocked and
every slicer firing, and run it a second time at the lock of the corrected cursors when that lies more than one
code away (at ss it moved from code 6 to 4 in the CI run of 37846dc). The region and error slicer equalise their outputs in precharge, so
they no longer remember their last decisions (design review finding 31), which also brought the slicer offset
after trim at tt from 20.9 mV (CI of 1547b6a) to 7.5 mV (CI of 465a80e), both schematic. The hold run fits the T/H's
gain and its memory of its previous hold together with its sampling instant, on two tones, because with doubled
wire loads at ss the T/H tracks too briefly to settle.

The 2 GHz bus changes 13.6 to 77.6 ps after an edge of the 1 GHz logic clock at tt, 18.7 to 457.7 ps at ss and
10.8 to 74.4 ps at ff (lane bench, CI of 465a80e), so at ss a bus bit can change 42 ps before a capture edge.

The logic bench lists two misses that do not count as failures, each with its reason in `signoff/pending`: the
case `calibration_pinned_tap` (h1 pinned at 16 times out in stage 5) and seed 4 at +200 ppm.

One part of the second review's cases is built and measured but not installed, kept as a patch under
`doc/attempts/` with its figures: a candidate slicer with one trim code per reference pair, whose memory of its
last decisions sets its trim residual (17.0, 25.0 and 12.6 mV at tt, ss and ff, schematic, on its own trim bench)
and with which the ss training ends one code late. The candidates take their middle pair's trim.

The interpolator is the lean retimed cell. It holds its code outside a window just after its output rises and
counts no missing, extra or slipped clock edge on `make pi-code-step` at tt, ss and ff (schematic, `signoff sim`
runs of the change before the CI run of 465a80e, which runs every figure of this section with it).

A lane run of 127 symbols is a short run: it shows those symbols decided, and proves no error rate. The model's
SER is an estimate with the noise and jitter that the model bench prints on every run (at tt 2.29 mV rms at the
slicer input, from the schematic block runs of the CI of 465a80e). Rows not met stand in
`signoff/pending` with their reason; the recorded attempts on missed rows are under `doc/attempts/`.

The design review runs (`make review-NAME`) are recorded in `doc/design_review.rst`.

## Set-up

You need the machine's EDA tools on the PATH (ngspice 45 with OSDI, xschem, Icarus Verilog, Yosys, Python 3.11,
make) and the kit under `$PDK_ROOT`. The sign-off tool `signoff` must also be on the PATH: the project does not
ship it. Two commands do all the set-up on a fresh machine. The first runs the block runs, the training and the
lane at tt on the 10 dB channel, the second passes the tests:

```
make lane
make test
```

`make lane` installs the Python packages of `requirements.txt` (cocotb among them), netlists the leaf cells into
`build/`, builds the channels, and runs the lane bench at tt (`CORNER=ss make lane` for another corner). It prints
`symbol_errors`, `symbols_compared`, `energy_pj_per_bit` and `model_error_pct`.

## Recorded runs

These runs are longer than CI allows, or record a figure for the documents. Each writes into `build/`.

| Target | Run |
|---|---|
| `make model-record CORNER=ss`, then `make model-plots` | Model bench at ss, recorded into `tests/cases/model_ss*.json`; bathtub and eye PNGs in `doc/` |
| `make ser-13db-scan CORNER=ss` | model.ser_13db scanned over phase, d and h1 on the recorded parameters, then with the 13 dB pulse run again at CTLE codes 2 to 7 (`doc/attempts/model_ser_13db.md`) |
| `make training-trace` | RTL training on the recorded tt plant, trace in `doc/training_trace.png` |
| `make eye-scan CORNER=ss CODES=FILE` | The front end's eye at all 64 interpolator codes |
| `make lane-mismatch` | Lane at ss with one fixed mismatch seed on every device, trained on that seed's offsets |
| `make crossed-corners` | Each block's shortest bench at the crossed corners, recorded in `doc/crossed_corners.md` |
| `make rtl-check` | Yosys (read_slang) synthesis of the RTL, failing on a latch, an initial value or a delay |
| `make wire-loads WIRES_ONE=FOLDER` | The specification rows on netlists with twice the wire load on every net (`signoff run signoff/rx.toml -D netlists=build/wires2`), then `doc/wire_loads.md` beside the whole 1x run in FOLDER |
| `make pi-code-step CORNER=ss` | The clock path with the code launched from clk2g_a and stepped through every interpolator code and from 63 to 0, counting missing, extra and slipped clock edges (none with the retimed cell) |
| `python3 scripts/run_deck.py benches/slicer_memory.sp --corner ss --dir build/slicer_memory/ss` | The region slicer's threshold after three low and after three high decisions, and their difference (memory_mv) |
| `make schematic-pngs` | Pictures of the CTLE, slicer and candidate slicer drawings in `doc/` (needs `xvfb-run` and `xauth`) |

## Sign-off

`signoff run signoff/rx.toml` judges every row of the specification (`signoff/rx.limits.toml`, an exact copy
of the locked limits) at the tt, ss and ff corners. Only a last line of `SIGNOFF PASS` is signed off; a last
line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists each row,
part and review case not met or not built yet, with its reason. CI (`.ci/run`) installs what it uses, builds
everything from source, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

The configuration plants three faults, each of which its row must catch: `tests/faults/ctle_switch_on_wrong_bit.patch`
wires the switches of the largest CTLE capacitor to the wrong code bit (ctle_boost),
`tests/faults/logic_detector_sign.patch` swaps the sign of the Mueller-Muller detector (logic_failures), and
`tests/faults/vga_tail_mirror_ratio.patch` makes the VGA tail mirror's diode ten times too wide (model_ser). The
first two are caught. In the CI run of 465a80e the third raises model.ser to 4.5e-3 at tt, 9.3e-3 at ss and
6.7e-6 at ff, but signoff cannot count it as caught while model_ser fails at ss without it, so it stands in
`signoff/pending`.

The CI run of revision 465a80e, `bash .ci/run` on a clean clone with an empty HOME on 2026-12-22, ended
`SIGNOFF OPEN` with exit 0: 390 tests passed, the spec stage took 2374 s and the faults stage 762 s, and every
miss stands in `signoff/pending`. It took 3286 s of wall time on eight cores and 11829 CPU seconds (197 CPU
minutes, under the budget of 200), which `.ci/run` prints as it ends, while the doubled wire-load run shared the
machine for its first 41 minutes. Each of the lane, model and eye benches makes its own block runs at its corner
(about 11 CPU minutes, two clocked front-end runs at ss included), a lane takes about 12 CPU minutes after its block
runs, the eye bench's five front-end runs about 6 each, and each fault runs its row's bench at every corner again.
`make pi-code-step` (about 2.5 CPU minutes a corner) is not part of CI, because it would take the run over the budget.

The doubled wire-load run does not fit CI's time and is not part of it. Its last run, on 2026-12-22 on revision
465a80e beside the CI run, took 2470 s of wall time. At 2x the lane at ss decides 53 of 127 symbols wrong, because
the decode's candidate-bit latch closes before the slower candidates and mux reach it (`make review-decode_window`),
the ss eye falls to 34.2 mV, and slicer_offset is missed at tt and ff (15.4 and 13.0 mV), all schematic.
`doc/wire_loads.md` (generated by `make wire-loads`, or by `scripts/wire_loads.py` on two run folders) puts every
row at both loads side by side, and `signoff/pending` (`report-wire-loads`) gives the causes.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | Each review finding, its fix, and the test or run that covers it |
| `doc/failures.md` | Each design failure met so far, with its cause and fix |
| `doc/registers.md` | The logic's register map and training sequence |
| `doc/crossed_corners.md` | Every block's shortest bench at the crossed corners |
| `doc/lane_run_time.md` | The lane's simulator settings, with the runs that chose them |
| `doc/wire_loads.md` | Every row at the estimated and at doubled wire loads, at tt, ss and ff (generated by `scripts/wire_loads.py`) |
| `doc/attempts/` | The recorded attempts on the missed rows (slicer offset, model SER), and the per-pair candidate trim, which is not installed |
| `doc/channel_loss.png` | Loss of the 10 dB and 13 dB channels (generated by `python3 -m ourea.channel --plot`) |
| `doc/model_bathtub_ss.png`, `doc/model_eye_ss.png` | Model bathtub and eye at ss (generated by `make model-plots`) |
| `doc/training_trace.png` | Codes against cycles of one training (generated by `make training-trace`) |
| `doc/ctle_schematic.png`, `doc/slicer_schematic.png`, `doc/slicer_candidate_schematic.png` | The CTLE, region slicer and candidate slicer drawings (generated by `make schematic-pngs`) |

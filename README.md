# ourea-rx

ourea-rx is a 16 GBd PAM4 receiver lane (32 Gb/s) on the ASAP7 predictive FinFET kit, at 0.7 V and 0 to
105 C. The analog path runs in transistors from the pad to a 2 GHz bus: a 100 Ohm termination, a CTLE, a VGA,
and two half-rate phases, each with a track-and-hold and a partially unrolled one-tap DFE on the held sample.
Three region slicers on the live node discard two of the four previous-symbol candidates, so each phase needs
only two candidate slicers, a 2:1 mux and one error slicer. A 64-code phase interpolator sets the sampling phase,
and SystemVerilog logic at 1 GHz trains every code. A NumPy statistical-eye model, built from the transistor
block runs, estimates the error rate.

```
 rxp/rxn - term - ctle - vga -+- region slicers x3 (live node, ck) ---------- raw level t0 t1 t2
                              +- th -+- candidate slicers x2 (held, ckd) - decode - demux 1:4 - 2 GHz bus
                                     +- error slicer (held, ckd) ----------------'
                 refdac (16 levels) - refsel x2 per phase (level choice, boundary enables)
 ck I/Q 8 GHz - ckin - pi (64 codes) - ckbuf - ck, ckd, trk, 2 GHz, 1 GHz
```

## Results

The figures below come from the sign-off run of CI (`bash .ci/run`) on a clean clone of revision 74bff78 on
2026-12-23, which ended `SIGNOFF OPEN`: 15 of 20 specification items and 2 of 3 faults passed, and every failed
item is on the pending list. The last release run, on revision b585d03 before ckin's edge capacitors went from
40 to 50 fF, ended `SIGNOFF FAIL`, as a release run must while any item stands open. Schematic figures are
ngspice runs of the xschem leaf cells with estimated wire loads, model figures come from the statistical eye.
Nothing is extracted, because no analog layout exists. The interpolator bench biases ckin, the interpolator and
ckbuf from the bias cell and loads the interpolator with ckbuf, as the lane does.

| Row | tt | ss | ff | Limit | Kind |
|---|---|---|---|---|---|
| Symbol errors, 127-symbol PRBS7, 10 dB channel, trained codes | 0 | 0 | 0 | 0 | schematic |
| Inner eye at the candidates, height and width | | 77.7 mV, 0.506 UI | | 40 mV, 0.25 UI at ss | schematic |
| Energy, analog path with clock buffers | 0.172 pJ/bit | | | at most 0.6 at tt | schematic |
| Model against transistors, inner eye | 1.6 % | 2.3 % | 2.6 % | at most 20 % | model and schematic |
| CTLE boost at 8 GHz | 9.94 dB | 9.89 dB | 8.31 dB | at least 6 dB | schematic |
| Slicer offset after trim, 20 seeds | 7.5 mV | 21.8 mV (missed) | 6.3 mV | at most 12 mV | schematic |
| Largest interpolator step, reversals | 2.29 ps, 0 | 2.19 ps, 0 | 3.14 ps, 0 | 4 ps, 0 | schematic |
| SER within 0.15 UI, 10 dB channel | 1.3e-5 (missed) | 1.6e-6 (missed) | 1.7e-13 | at most 1e-6 | model |
| SER on the 13 dB channel (stretch) | 0.010 | 0.010 | 0.147 | at most 1e-6 | model |
| Frequency offset tracked (stretch) | 800 ppm | 800 ppm | 400 ppm | at least 200 ppm | model |
| Logic bench failures, cases, unknown bits after reset | 0, 23, 0 | | | 0, 8, 0 | RTL |
| Routed logic, setup and hold slack, violations | 21.5 ps, 22.4 ps, 0 | | | 0, 0, 0 | routed logic, `make flow` on 7072607 (not in the sign-off run) |

The 13 dB row is a stretch row at the codes that the 10 dB training gives. Its three recorded attempts
(`doc/attempts/model_ser_13db.md`, model on the block runs recorded in `tests/cases/`) reach 5.1e-7 at tt with CTLE code 3, 3.0e-6 at
ss with VGA code 15 and 3.9e-10 at ff with CTLE code 7, codes that the training does not choose.

That CI run, with an empty HOME, took 2512 s of wall time on eight cores and 13,943 CPU seconds (232 CPU
minutes, over the budget of 200), and ended `SIGNOFF OPEN` with exit 0 and 442 tests passed. The same
configuration took 179, 197, 229 and 209 CPU minutes in the CI runs of f0ff2d4, 8720107, dab8819 and 52f11f0.
The interpolator bench with ckbuf in it took 196 to 213 CPU s a corner (`signoff sim` pi on the netlists of 90f8b02,
beside other runs) against 98 to 112 s for the bench before it (`doc/failures.md`). In the run of dab8819 the logic bench took 596 CPU s. Run two at a time on an otherwise idle machine it took
504 s on dab8819's logic and 330 s on that of 8720107, so the logic rewritten for timing simulates about
1.5 times slower in Icarus, and the rest of the rise comes with running every bench at once. CI is over its
budget until a cut is made (`signoff/pending`, ci-budget). The datasheet (`doc/datasheet.md`) gives every figure with its run, the trained codes, the
noise and jitter the model assumes, and the power by block. Every row that is not met stands in
`signoff/pending` with its reason.

## Set-up

You need the machine's EDA tools on the PATH (ngspice 45 with OSDI, xschem, Icarus Verilog, Yosys, Python 3.11,
make), the kit under `$PDK_ROOT`, and for `make flow` OpenROAD, KLayout and OpenROAD-flow-scripts under
`$FLOW_HOME`. The sign-off tool `signoff` must also be on the PATH, because the project does not ship it. Only a
last line of `SIGNOFF PASS` from it is signed off. Two commands do all the set-up on a fresh machine. The first
runs the block runs, the training and the lane at tt on the 10 dB channel, the second passes the tests:

```
make lane
make test
```

`make lane` installs the Python packages of `requirements.txt` (cocotb among them), netlists the leaf cells into
`build/`, builds the channels, and runs the lane bench at tt (`CORNER=ss make lane` for another corner). It prints
`symbol_errors`, `symbols_compared`, `energy_pj_per_bit`, `model_error_pct` and the energy of each block.

## Design

Leaf cells are xschem schematics in `cells/`. The two levels above them are hand-written SPICE,
`spice/rx_phase.sp` (one phase) and `spice/rx_top.sp` (the lane). The logic is in `rtl/`, and the bench
transmitter, the channels, the block runs, the model and the measurements are Python in `ourea/`.

At each corner the model, lane and eye benches make their own block runs on the schematic (the front-end pulse
through the channel, gain and offset steps, reference DAC steps, slicer trim, noise, aperture and regeneration,
the interpolator's code-to-phase curve, the clock path and a short clocked run of both phases that corrects the
pulse's cursors), build the plant from them, let the RTL train on it in Icarus, and hand the codes it ends with
to the transistor runs. No code is typed in.

## Recorded runs

These runs are longer than CI allows, or record a figure for the documents. Each writes into `build/`.

| Target | Run |
|---|---|
| `make model-record CORNER=ss`, then `make model-plots` | Model bench at ss, recorded into `tests/cases/model_ss*.json`; bathtub and eye PNGs in `doc/` |
| `make ser-13db-scan CORNER=ss` | model.ser_13db scanned over phase, d and h1 on the recorded parameters, then with the 13 dB pulse run again at CTLE codes 2 to 7 (`doc/attempts/model_ser_13db.md`) |
| `make training-trace` | RTL training on the recorded tt plant, trace in `doc/training_trace.png` |
| `make margins MARGINS_RUN=FOLDER` | `doc/margins.md`, every row's worst figure and margin in a whole sign-off run beside the doubled wire-load report |
| `make eye-scan CORNER=ss CODES=FILE` | The front end's eye at all 64 interpolator codes |
| `make lane-mismatch` | Lane at ss with one fixed mismatch seed on every device, trained on that seed's offsets |
| `make crossed-corners` | Each block's shortest bench at the crossed corners, recorded in `doc/crossed_corners.md` |
| `make rtl-check` | Yosys (read_slang) synthesis of the RTL, failing on a latch, an initial value or a delay |
| `make wire-loads WIRES_ONE=FOLDER` | The specification rows on netlists with twice the wire load on every net (`signoff run signoff/rx.toml -D netlists=build/wires2`), then `doc/wire_loads.md` beside the whole 1x run in FOLDER |
| `make pi-code-step CORNER=ss` | The clock path with the code launched from clk2g_a and stepped through every interpolator code and from 63 to 0, counting missing, extra and slipped clock edges (none with the retimed cell) |
| `python3 scripts/run_deck.py benches/slicer_memory.sp --corner ss --dir build/slicer_memory/ss` | The region slicer's threshold after three low and after three high decisions, and their difference (memory_mv) |
| `make schematic-pngs` | Pictures of the CTLE, slicer and candidate slicer drawings in `doc/` (needs `xvfb-run` and `xauth`) |
| `make flow`, then `make flow-layout` | The logic through the stock OpenROAD flow and timed at its slow and fast corners in `build/flow` (about 68 CPU minutes), then the routed metals in `doc/flow_layout.png` |

## Sign-off

`signoff run signoff/rx.toml` judges every row of the specification (`signoff/rx.limits.toml`, an exact copy
of the locked limits) at the tt, ss and ff corners. A last line of `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which lists each row, part and review case not met or not built yet, with
its reason. CI (`.ci/run`) installs what it uses, builds everything from source, runs `make test`, then
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending` and its own CPU and wall time.

The configuration plants three faults, each of which its row must catch: `tests/faults/ctle_switch_on_wrong_bit.patch`
wires the switches of the largest CTLE capacitor to the wrong code bit (ctle_boost),
`tests/faults/logic_detector_sign.patch` swaps the sign of the Mueller-Muller detector (logic_failures), and
`tests/faults/vga_tail_mirror_ratio.patch` makes the VGA tail mirror's diode ten times too wide (model_ser). The
first two are caught. The third raises model.ser to 6.8e-3 at tt, 4.4e-2 at ss and 2.1e-5 at ff
(model, CI run of 74bff78), but signoff cannot count it as caught while
model_ser fails without it, so it stands in `signoff/pending`.

The logic's flow (`make flow`, `flow/`) meets its three rows: on revision 7072607 the routed logic has 21.5 ps of
setup slack at the slow corner and 22.4 ps of hold slack at the fast one, with no routing violation. That run
took 68 CPU minutes, and a planted fault on the flow needs a second run, while the rest of CI already takes 179 to 229
CPU minutes against its 200, so neither is in the sign-off configuration and the three rows stand in `signoff/pending` with those
figures. A fourth fault, a trial run's `DETAILED_ROUTE_END_ITERATION = 1` left in `flow/config.mk`, gave 475
routing violations on a patched copy (flow bench on f910e21) and waits for the flow to join the configuration.
The flow's own `make lvs` fails as installed and is not run.

The doubled wire-load run does not fit CI's time and is not part of it. Its last run, on revision 465a80e, is in
`doc/wire_loads.md` (generated by `make wire-loads`), and `signoff/pending` (`report-wire-loads`) gives its
causes. At 2x the lane at ss decides 53 of 127 symbols wrong (schematic), because the decode's candidate-bit latch closes
before the slower candidates and mux reach it.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | The lane's datasheet: operating conditions, ports, training, registers, every figure with its run and kind, power by block, the logic flow |
| `doc/margins.md` | Every row's worst figure, its corner and its margin, at the estimated and at doubled wire loads (generated by `make margins`) |
| `doc/design_review.rst` | Each review finding, its fix, and the test or run that covers it |
| `doc/failures.md` | Each design failure met so far, with its cause and fix |
| `doc/crossed_corners.md` | Every block's shortest bench at the crossed corners |
| `doc/lane_run_time.md` | The lane's simulator settings, with the runs that chose them |
| `doc/wire_loads.md` | Every row at the estimated and at doubled wire loads, at tt, ss and ff (generated by `scripts/wire_loads.py`) |
| `doc/attempts/` | The recorded attempts on the missed rows (slicer offset, model SER, the 13 dB stretch row), and the per-pair candidate trim, which is not installed |
| `doc/channel_loss.png` | Loss of the 10 dB and 13 dB channels (generated by `python3 -m ourea.channel --plot`) |
| `doc/model_bathtub_ss.png`, `doc/model_eye_ss.png` | Model bathtub and eye at ss (generated by `make model-plots`) |
| `doc/training_trace.png` | Codes against cycles of one training (generated by `make training-trace`) |
| `doc/ctle_schematic.png`, `doc/slicer_schematic.png`, `doc/slicer_candidate_schematic.png` | The CTLE, region slicer and candidate slicer drawings (generated by `make schematic-pngs`) |
| `doc/flow_layout.png` | The routed logic, metals M1 to M7 (generated by `make flow-layout` after `make flow`) |

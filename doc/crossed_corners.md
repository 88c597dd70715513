# Crossed corners

The locked corners pair slow devices with the hot end and large passives (ss) and fast devices with the cold
end and small passives (ff). The crossed corners below pair them the other way, so that a block whose margin
depends on devices and passives tracking each other shows it. They are run outside CI and judge no row of the
specification. Every one keeps cwire at 0.15 fF and vt_sigma at 0.010 V.

| Corner | Models | Supply | Temperature | rscale, cscale |
|---|---|---|---|---|
| ss_cold | SS | 0.665 V | 0 °C | 1.2 |
| ff_hot | FF | 0.665 V | 105 °C | 0.8 |
| ss_small_rc | SS | 0.665 V | 105 °C | 0.8 |
| ff_large_rc | FF | 0.735 V | 0 °C | 1.2 |

## Running them

```
make -j2 crossed-corners
```

The target runs each block's shortest bench once at every crossed corner through `scripts/run_deck.py`, which
takes a crossed corner's name in `--corner` as it takes tt, ss or ff. The corners are defined in
`scripts/corner.py` (`CROSSED`). Each run works in `build/crossed/CORNER/BENCH/` and leaves its output in
`build/crossed/CORNER/BENCH.log` (set `CROSSED_DIR` to use another folder). A failed run does not stop the
others. The target ends with one line a run and fails if any run failed or any bench printed FAIL. The 40 runs
took 30 minutes on one core. To repeat one run, use for example

```
python3 scripts/run_deck.py benches/pi.sp --corner ss_cold --dir build/crossed/ss_cold/pi
```

| Block | Bench |
|---|---|
| ctle | `benches/ctle.sp` |
| front end (term, ctle, vga, bias) | `benches/frontend_sweep.sp` |
| pi | `benches/pi.sp` |
| slicer | `benches/slicer_decision.sp` |
| th | `benches/slicer_th.sp` |
| refdac | `benches/reference_levels.sp` |
| refsel | `benches/reference_settle.sp` |
| decode | `benches/decode_delay.sp` |
| demux | `benches/decode_demux.sp` |
| ckbuf | `benches/ckbuf_edges.sp` |

## Results

All figures are schematic (`build/*.spice` with wire loads) from one run of `make crossed-corners`. The th and
ckbuf rows come from a later run of their two benches, after the hold end and the T/H switches changed, and the
hold window rows from `python3 scripts/run_deck.py benches/review/hold_window.sp --corner CORNER` on the same
cells. The last column gives the specification's limit or the plan's budget where one exists. The power
budgets hold at typical, so they are shown for scale only.

| Block | Figure | ss_cold | ff_hot | ss_small_rc | ff_large_rc | Limit or budget |
|---|---|---|---|---|---|---|
| ctle | boost at 8 GHz, code 5 | 10.88 dB | 7.38 dB | 6.31 dB | 12.42 dB | at least 6 dB |
| ctle | DC gain, code 5 | -9.00 dB | -9.43 dB | -9.50 dB | -8.86 dB | |
| front end | boost at 8 GHz, code 0 and code 7 | 5.82, 11.79 dB | 3.66, 8.28 dB | 3.66, 6.98 dB | 5.86, 13.46 dB | |
| front end | VGA gain, code 0 to code 15 | -3.39 to 3.61 dB | -3.04 to 2.29 dB | -3.93 to 0.74 dB | -3.36 to 4.76 dB | |
| front end | VGA bandwidth, code 8 | 18.2 GHz | 27.7 GHz | 28.0 GHz | 17.9 GHz | |
| front end | VGA output common mode | 0.375 V | 0.362 V | 0.404 V | 0.353 V | 0.35 to 0.40 V |
| front end | outer level at DC, VGA code 7 | 165.0 mV | 113.6 mV | 101.1 mV | 160.7 mV | 3d about 150 mV |
| front end | outer over inner level | 2.74 | 2.72 | 2.84 | 2.43 | 3 |
| front end | VGA offset trim, code -32 and 31 | -70.4, 68.2 mV | -76.3, 73.9 mV | -69.1, 66.8 mV | -86.3, 83.6 mV | |
| front end | zero switch residual | 9.1 mV | 7.5 mV | 11.5 mV | 5.0 mV | |
| front end | power of term, ctle, vga, bias | 0.01, 0.70, 1.27, 0.07 mW | 0.02, 1.18, 1.99, 0.12 mW | 0.02, 0.96, 1.72, 0.10 mW | 0.01, 1.04, 1.85, 0.10 mW | 0.05, 1.1, 1.8, 0.15 mW |
| pi | largest step | 2.61 ps | 2.98 ps | 2.42 ps | 2.85 ps | at most 4 ps |
| pi | reversals, codes | 0, 64 | 0, 64 | 0, 64 | 0, 64 | 0, at least 64 |
| slicer | clock to q at 20 mV (rise, fall) | 26.0, 25.7 ps | 18.8, 19.0 ps | 26.1, 26.4 ps | 16.6, 16.5 ps | |
| slicer | clock to q at 5 mV (rise, fall) | 30.6, 30.3 ps | 21.4, 22.5 ps | 29.5, 31.5 ps | 19.4, 19.4 ps | candidate 20 ps at tt |
| slicer | wrong decisions | 0 | 0 | 0 | 0 | 0 |
| th | tracking time constant | 4.87 ps | 2.48 ps | 3.74 ps | 2.59 ps | at most 8 ps at ss |
| th | pedestal, differential | -0.30 mV | -1.39 mV | -0.64 mV | -0.68 mV | |
| th | droop over 80 ps | 0.015 mV | -0.009 mV | -0.018 mV | -0.005 mV | |
| refdac | d at code 25 | 57.9 mV | 42.2 mV | 40.3 mV | 61.9 mV | 50 mV nominal |
| refdac | h1 at code 10 | 11.9 mV | 8.8 mV | 8.4 mV | 12.7 mV | 10 mV nominal |
| refdac | step of d, h1, error | 2.06, 0.93, 4.60 mV | 1.52, 0.70, 3.41 mV | 1.41, 0.61, 3.19 mV | 2.30, 1.11, 5.11 mV | |
| refdac | error level range | -294 to 290 mV | -218 to 215 mV | -204 to 201 mV | -296 to 292 mV | |
| refdac | worst error against its formula | 0.67 mV | 0.35 mV | 0.36 mV | 0.59 mV | |
| refdac | level common mode | 0.361 to 0.362 V | 0.353 to 0.354 V | 0.358 to 0.359 V | 0.388 to 0.390 V | |
| refdac | power | 0.14 mW | 0.16 mW | 0.16 mW | 0.17 mW | 0.35 mW |
| refsel | settling to 2 mV after a pair step | 33.5 ps | 20.0 ps | 28.0 ps | 21.5 ps | 40 ps at ss |
| decode | q to qs, q to msb, q to lsb | 30.0, 26.6, 23.6 ps | 23.2, 21.4, 18.9 ps | 30.7, 27.0, 23.9 ps | 20.8, 19.7, 17.5 ps | mux 10 ps at tt |
| decode | s to msb, enable to msb | 30.1, 27.2 ps | 24.0, 21.7 ps | 30.6, 27.2 ps | 21.7, 20.2 ps | |
| decode | bench verdict | PASS | PASS | PASS | PASS | |
| demux | bench verdict | PASS (supply ramped) | PASS | PASS | PASS | |
| ckbuf | ckd rise after ck | 63.1 ps | 46.5 ps | 63.1 ps | 40.9 ps | |
| ckbuf | hold start after ck rise, track start after ck fall | 13.4, 39.7 ps | 9.9, 28.9 ps | 12.2, 39.0 ps | 9.9, 26.1 ps | track start about 20 ps in the plan |
| ckbuf | ckd against ckdb skew (rise, fall) | 4.3, -3.3 ps | 3.3, -2.4 ps | 8.0, -6.7 ps | 0.8, -0.0 ps | 2 ps |
| ckbuf | ck_a against ck_b skew | -0.10 ps | 0.18 ps | 0.98 ps | -0.70 ps | 2 ps |
| ckbuf | ckd duty cycle | 47.0 % | 47.7 % | 44.1 % | 49.7 % | |
| ckbuf | clk2g after ckd | 37.7 ps | 28.1 ps | 38.9 ps | 24.4 ps | |
| ckbuf | power | 0.43 mW | 0.49 mW | 0.44 mW | 0.61 mW | 3.5 mW |
| hold window | ckd, later candidate decision, T/H reconnect after ck | 64.3, 89.3, 101.5 ps | 47.0, 66.5, 90.3 ps | 64.5, 90.7, 99.6 ps | 41.3, 58.6, 88.3 ps | decision before reconnect |
| hold window | wrong decisions at 20 mV of overdrive | 0 | 0 | 0 | 0 | 0 |

## What stopped working or missed

Two benches stopped at ss_cold in the run of the table before any figure was measured, because the transient's
operating point failed to converge (`Transient solution failed`). Both have latches with no defined state at the
operating point (the three slicers that load the T/H in `benches/slicer_th.sp`, the flip-flops in
`benches/decode_demux.sp`). The blocks themselves work there. Both benches now ramp the supply from 0 V over the
first 40 ps, as `benches/review/capture_timing.sp` already did, and at ss_cold they give a T/H time constant of
6.09 ps, a pedestal of -0.19 mV and a droop of 0.015 mV, and 7 of 7 demux words right (`python3
scripts/run_deck.py BENCH --corner ss_cold`). At tt the ramped T/H bench agrees with the earlier one to 0.002 ps,
0.003 mV and 0.018 mV. `benches/decode_demux.sp` printed `demux PASS` after the failed run with no data at all,
so it now prints FAIL when it checks fewer than its 7 words.

The CTLE keeps its 6 dB at every crossed corner, but only by 0.31 dB at ss_small_rc. There the slow devices
and the small degeneration resistor both lower the peak boost (1 + gm Rs/2), and the smaller Rs Cs moves the
zero up, so less of that boost is reached at 8 GHz. Code 7 gives 6.98 dB there.

The front end loses gain wherever the load resistors shrink. At ss_small_rc and ff_hot the outer level at DC
falls to 101 mV and 114 mV at VGA code 7, and the VGA's top code adds only 1.5 dB and 1.7 dB. The lane was not
run at these corners, so it is not known whether the coarse-gain stage still reaches 3d. At ss_small_rc the VGA
output common mode (0.404 V) is just above its window. The outer level compresses to 2.43 times the inner one
at ff_large_rc, the lowest ratio of the four, against 3 for evenly spaced levels.

The reference DAC's levels scale with rscale, as a current into a resistor must. d at code 25 spans 40 mV to
62 mV over the crossed corners, which the LMS absorbs through the code. The error level's range shrinks with
it and reaches 201 mV at ss_small_rc, only 21 mV above the 180 mV that R(+3,+3) needs with d = 50 mV and
h1 = 10 mV.

In the first run of the table, at both slow crossed corners ckd came about 64 ps after ck and the slicer
cell needed about 30 ps at 5 mV, so a candidate that was no faster decided about 94 ps after ck, while its T/H
reconnected about 87 ps after ck. The lane at the locked ss corner missed 12 symbols for the same reason. The
hold now ends on a later rvt tap of the clock path, which slows with ckd, and the candidate regenerates sooner
(`doc/failures.md`). The hold-window rows above show the candidates deciding 8.9 to 29.6 ps before the
reconnect at all four crossed corners, with the track starting 26 to 40 ps after ck fall. The ckd against ckdb
skew at ss_small_rc is 8.0 ps, four times the 2 ps budget, and 8.3 ps at the locked ss corner
(`benches/ckbuf_edges.sp`).

Decode delays reach 22 to 32 ps at the slow crossed corners, against 18 to 25 ps at tt and a budget of 10 ps
for the mux. Slicer clock to q at 5 mV reaches 31.5 ps, against 20 ps for a candidate at tt.

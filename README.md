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

## Results

Every figure below comes from a schematic run: the leaf cells netlisted from xschem into `build/` with a
0.15 fF wire load on every net, in ngspice 45 with the ASAP7 BSIM-CMG models. No layout exists, so nothing is
extracted, and no figure comes from a model yet. The figures are those of the CI run of 2026-12-20 on a clean
clone (`signoff run signoff/rx.toml`, `build/signoff/rx/spec/values.csv`), except the energy at ss and ff, which
comes from `signoff sim signoff/rx.toml lane --corner ss` (and `ff`) on the same netlists, and the channel loss,
which comes from `make test`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Symbol errors, 127-symbol PRBS7 through the 10 dB channel | 0 | 19 (not met) | 59 (not met) | 0 | lane bench (`make lane`; `signoff run`), codes chosen at tt |
| Symbols compared | 127 | 127 | 127 | at least 127 | lane bench |
| Energy of the analog path with clock buffers | 0.172 pJ/bit | 0.132 pJ/bit | 0.236 pJ/bit | at most 0.6 at tt | lane bench, supply current over the compared symbols |
| CTLE boost at 8 GHz over DC, code 5 | 9.94 dB | 9.89 dB | 8.31 dB | at least 6 dB | `benches/ctle.sp` |
| Largest interpolator step | 2.54 ps | 2.84 ps | 3.58 ps | at most 4 ps | `benches/pi.sp` |
| Interpolator reversals, codes measured | 0, 64 | 0, 64 | 0, 64 | 0, 64 | `benches/pi.sp` |
| Slicer offset after trim, 20 seeds | 20.9 mV | 21.8 mV | 7.2 mV | at most 12 mV (not met) | `benches/slicer_trim.py` |
| Channel loss at 8 GHz, SPICE model | 10.003 dB (13.006 dB for the 13 dB channel) | | | 10.0 +- 0.1 dB | `tests/test_channel.py` |

At ss and ff the lane runs with the codes and interpolator code chosen at tt, and misses. The eye rows, the
model rows, the logic and the flow are not built yet; `signoff/pending` lists each with its reason. A lane run
of 127 symbols is a short run: it shows those symbols decided, and proves no error rate.

The design review runs at tt (`make review-NAME`) are recorded in `doc/design_review.rst`.

## Set-up

You need the machine's EDA tools on the PATH (ngspice 45 with OSDI, xschem, Python 3.11, make) and the kit under
`$PDK_ROOT`. The sign-off tool `signoff` must also be on the PATH: the project does not ship it. Two commands
do all the set-up on a fresh machine. The first runs the lane at tt on the 10 dB channel, the second passes the
tests:

```
make lane
make test
```

`make lane` installs the Python packages of `requirements.txt`, netlists the leaf cells into `build/`, builds
the channels, and runs the lane bench at tt (`CORNER=ss make lane` for another corner). It prints
`symbol_errors`, `symbols_compared` and `energy_pj_per_bit`.

## Codes

The lane runs with the codes in `benches/lane_codes.toml`. They are chosen from the block benches (ctle, vga,
refdac, interpolator) and from the lane's own sampling-phase check at tt, until the training logic finds them
on the model; that logic is not written yet.

## Sign-off

`signoff run signoff/rx.toml` judges every row of the specification (`signoff/rx.limits.toml`, an exact copy
of the locked limits) at the tt, ss and ff corners. Only a last line of `SIGNOFF PASS` is signed off; a last
line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists each row,
part and review case not met or not built yet, with its reason. CI (`.ci/run`) installs what it uses, builds
everything from source, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

The configuration also plants one fault: `tests/faults/ctle_switch_on_wrong_bit.patch` wires the switches of
the largest CTLE capacitor to the wrong code bit, and the ctle bench must then miss its boost row.

A whole CI run on a clean clone took 968 s (16 minutes) of wall time on this 8-core machine, most of it the three
lane runs (one a corner, about 14 minutes each) in parallel.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | Each review finding, its fix, and the test or run that covers it |
| `doc/failures.md` | Each design failure met so far, with its cause and fix |
| `doc/attempts/slicer_offset.md` | The recorded attempts on the missed slicer offset row |
| `doc/channel_loss.png` | Loss of the 10 dB and 13 dB channels (generated by `python3 -m ourea.channel --plot`) |

# Lane run time

The lane bench simulates the whole transistor lane for 10.94 ns, which covers 1.4 ns of settling, the 127
compared PRBS7 symbols (254 bits) and a 1.6 ns tail. The runs below were made before the channel's flight time
was cut (Flight time), on 11.94 ns with 2.4 ns of settling. With the deck as `ourea/lane.py` writes it
(`.tran 0.5p STOP 0 1p uic` on the default SPARSE solver), this took 1,243 CPU seconds at tt on a shared
machine, or 4.9 CPU s a bit. Nearly all of it is spent evaluating the BSIM-CMG devices, so the run time follows
the number of Newton iterations, and the iterations follow the number of time points.

## What limits the time step

In the tt run, 14,150 time points were accepted and one was rejected over 11.94 ns. Almost every step therefore
sits at the 1 ps maximum step, and the truncation-error control hardly ever shortens it. Of the 1,414 s of
analysis, 1,171 s went to device load, 149 s to matrix factoring and 43 s to solving. The two cheap levers are
the maximum step, which sets the number of points, and the linear solver, which sets the factoring time.

## Settings to use

The lane deck uses these lines on transistor cells:

```
.options klu
.tran 0.5p STOP 0 1.5p uic
```

Together they cut the CPU time at tt from 1,243 s to 906 s (3.6 CPU s a bit) and changed no lane figure by more
than its tolerance. The symbol errors are the same (0 in 127, at the same alignment), the energy moves by 0.01
percent and no held-node sample moves by more than 0.39 mV, which is the 1.5 ps step's share. KLU alone keeps
every figure to the printed digits, because it solves the same equations, and cuts the matrix factoring from
149 s to 53 s. The block runs' clocked front-end run at tt (36 symbols, the deck of the eye bench) gave the same
held samples to 2 nV on both solvers, in 141.7 CPU s with KLU against 172.5 s without, both run side by side on
the same machine.

The block runs' pulse, hold and interpolator runs take KLU as well. At tt the hold run went from 52.1 to
50.2 CPU s with the same held and tracked nodes to 5 nV, and the interpolator run from 82.6 to 75.4 CPU s with
the same crossings. On a single slicer it gains nothing (1.44 against 1.43 s), so the slicer runs keep the
default solver.

ngspice stops with "out of memory" under KLU on the behavioural sources and switches of the lane's tests, so
`ourea/lane.py` writes `.options klu` only for cells that hold none. KLU also breaks `.noise`, so the block
runs' noise runs keep the default solver.

A 2 ps maximum step is cheaper still (733 s), but it moves a held sample by 0.92 mV, close to the 1 mV
tolerance, and it was compared at tt only. A maximum step above 1.5 ps must not be used without repeating the
comparison at ss and ff.

The sign-off `.spiceinit` sets `norefvalue`, which stops ngspice's progress lines, and unsetting it in the deck
does not turn them back on. The lane deck therefore runs the transient in ten parts (`stop when time > T`, then
`resume`) and echoes the time reached after each, and ngspice runs under `stdbuf -oL`, so that the lane, eye and
clocked runs report each tenth as they go. The stops add a few time points to the run.

## Flight time

The lane, the eye bench's front-end runs and the block runs' clocked run feed the channel from a transmitter
that starts at time zero, so on the whole 10 dB channel the receiver sees nothing for the first 1.52 ns of line
delay while its clocks run. These runs now take a copy of the channel whose two delay lines are 1 ns shorter
(`ourea.channel.shortened`), which is exactly one period of the 1 GHz logic clock, eight of the 8 GHz clocks
and two of the 2 GHz word clocks, so the data keep their phase to every clock of the lane. Each run settles as
long after the first symbol arrives as before, so the lane opens its comparison window at 1.4 ns and the
clocked run fits its samples from 0.6 ns. The pulse and hold runs keep the whole channel. A test compares the
pulse through both channels, moved by the cut.

| Run at ss | Whole channel | Shortened channel | Source |
|---|---|---|---|
| Clocked run, fitted cursors h(-1) to h(3) | +1.062, +1.185, -2.568, +2.325, +0.319 mV | +1.068, +1.146, -2.577, +2.307, +0.344 mV | the clocked run alone, on the block runs of one ss model bench, codes of its first run |
| Clocked run, CPU time | 152 s | 114 s | the same runs, side by side |
| Lane, symbol errors and energy | 0 in 127, 0.133 pJ/bit | 0 in 127, 0.1325 pJ/bit | CI of 465a80e, and `signoff sim signoff/rx.toml lane --corner ss` on the change |
| Lane, held inner eye and model agreement | 69.5 mV, 0.94 % | 69.54 mV, 0.87 % | the same runs |
| Bus change after a clk1g edge | 18.7 to 457.7 ps | 18.7 to 457.7 ps | the same runs, before phase b's word clock was tied to phase a's (doc/failures.md) |

The two lane runs trained on block runs that differ by the shortened clocked run and the interpolator run's
1 ps step (below), so the training ended on VGA offset code -1 and error code 34 in place of 0 and 35, and
their cursor corrections differ by up to 0.05 mV. The interpolator run takes a largest step of 1 ps in place
of 0.5 ps, which moves no crossing by more than 0.01 ps at ss and halves its CPU time (62.6 against 120.0 s
on an idle machine). These changes cut about a fifth of the CPU time of a block-run set.

## Runs

Every run below is schematic (`build/cells.spice` with wire loads) at tt on the 10 dB channel, with fixed codes
(ctle 5, vga 8, vga_offset 0, d 25, h1 0, error 34, pi 11, every trim 0). The deck was written once by
`python3 -m ourea.lane --corner tt --cells build/cells.spice --dir build/repairs/lane_base`, and each variant is
a copy of that `lane.sp` with only the `.tran` and `.options` lines changed. Each copy also saves `v(xrx.ckd_a)`
and `v(xrx.ckd_b)` and ends with `rusage everything`, which reports the time points, iterations and analysis
time below.

A held-node sample is `heldp - heldn` of a phase at each rising crossing of its ckd at vdd/2 after 2.4 ns (76 a
phase). The held change is the largest difference of any sample from the same sample of the base run. The energy
and the symbol errors are computed exactly as the lane bench computes them.

| Run | Deck lines | Time points | Newton iterations | Analysis time | CPU time | Symbol errors | Energy | Held change |
|---|---|---|---|---|---|---|---|---|
| base | `.tran 0.5p STOP 0 1p uic` | 14,150 | 51,322 | 1,414 s | 1,243 s | 0 in 127 | 0.17158 pJ/bit | reference |
| klu | `.options klu`, `.tran 0.5p STOP 0 1p uic` | 14,150 | 51,322 | 1,152 s | 1,094 s | 0 in 127 | 0.17158 pJ/bit | below 0.001 mV |
| step1p5_klu | `.options klu`, `.tran 0.5p STOP 0 1.5p uic` | 10,330 | 39,780 | 919 s | 906 s | 0 in 127 | 0.17160 pJ/bit (+0.01 %) | 0.39 mV |
| step2 | `.tran 0.5p STOP 0 2p uic` | 8,039 | 32,501 | 1,038 s | not recorded | 0 in 127 | 0.17162 pJ/bit (+0.02 %) | 0.92 mV |
| step2_klu | `.options klu`, `.tran 0.5p STOP 0 2p uic` | 8,039 | 32,499 | 869 s | 733 s | 0 in 127 | 0.17162 pJ/bit (+0.02 %) | 0.92 mV |
| step2_klu_reltol2m | `.options klu reltol=2e-3`, `.tran 0.5p STOP 0 2p uic` | 8,038 | 31,808 | 855 s | 692 s | 0 in 127 | 0.17162 pJ/bit (+0.02 %) | 0.92 mV |

The CPU time of the base deck is that of the lane bench's own run, which wrote the deck. The machine was shared
with other jobs during every run, so the analysis time (ngspice's own clock) runs up to 25 percent above the CPU
time, and both scatter by about 10 percent from run to run. The time points and iterations do not depend on the
load, so compare those first. The saved vectors are written after the analysis and are not in these times.

Loosening reltol to 2e-3 removes only 2 percent of the iterations, because the step is limited by the maximum
step and not by the truncation error, so it is not worth its loss of accuracy. The following were not run: a
maximum step above 2 ps, vntol, abstol and chgtol, method=gear, and fewer saved vectors. The other corners were
not run with these variants.

# Slicer offset after trim: attempts

The specification's row binds the worst slicer offset after trim to 12 mV over the fixed-seed mismatch run
(`benches/slicer_trim.py`, 20 seeds of 10 mV threshold sigma on every device). The slicer in `cells/slicer.sch`
misses it at tt and ss. Each attempt below is recorded with what was run; all figures are schematic.

## Baseline

| Corner | Offset after trim | Untrimmed spread (sigma) |
|---|---|---|
| tt | 20.9 mV | 21.9 mV |
| ss | 21.8 mV | 22.6 mV |
| ff | 7.2 mV | 21.7 mV |

Every failing seed ends at code -1. A sweep of all 64 codes (`benches/slicer_offset.sp`, fourth decision at
8 GHz) at tt gives a mean step of 3.13 mV, 10.71 mV from code -1 to 0, and a step back of about 1 mV at
3 to 4, 11 to 12, 19 to 20 and 27 to 28.

## Attempt 1: steered trim with its own clocked return

The trim acts mostly by moving charge at each clock edge. Each bit's weight and switch meet at a node of their
own, whose 0.15 fF wire load is the same whatever the bit's size, so the small bits count for too much. Steering
each bit's current between the two sides from below, with two weights a bit and a 16-fin clocked return of its
own, gave about 3.9 mV a step at tt, but still 12.7 mV from code -1 to 0 and 8.5 mV from 15 to 16, with +6.8 mV
of offset at code 0. With the wire loads of the per-bit nodes removed (a diagnosis only), the sign-bit step
fell to 4.4 mV. A variant that returned the trim current to ground without a clock gave -42 to -66 mV at code 0.
Not kept.

## Attempt 2: gate-switched weights on one clocked trim tail

Each weight's gate is switched between the bias and ground, bits 1 to 5 steer between the sides, bit 0 is one
unit on one side with an always-on unit on the other, every gate net has a hold capacitor of 1 fF per weight
fin, and a splitter sends a third of each side's current to vdd so that the weights run at a higher current
density (60 transistors in the trim, 85 in the slicer against 39). Results at tt unless marked:

| Figure | Result | Target |
|---|---|---|
| Offset after trim | 3.66 mV tt, 4.54 mV ss, 5.71 mV ff | at most 12 mV |
| Largest step of the code sweep | 13.17 mV (steps alternate odd and even) | about 5 mV |
| Mean step, range | 3.83 mV, -126.8 to +114.3 mV | about 2.5 mV, +-80 mV |
| Clock-to-q at 20 mV | 17.9 ps | 20.4 +- 1 ps |

It meets the row, but its code sweep is far from even and it adds about 550 devices to the lane (a quarter more
simulation time), and it was not drawn into the candidate slicer. Not installed yet; a third attempt is to find
the odd-even alternation (the single-sided LSB with a splitter whose share depends on each side's total) and to
keep the device count down.

## Attempt 3: static trim voltage on an auxiliary pair

The trim no longer moves charge on the integrating nodes. A six-bit R-2R ladder (100 kOhm rungs, 200 kOhm legs)
turns the code into a static voltage on trimp, and a third input pair (Ntrimp and Ntrimn, 8 slvt fins each, on an
8-fin clocked tail of its own) compares it with a fixed level on trimn. The sign bit reaches the ladder through an
inverter (4 fins), so the ladder sees offset binary and sits at half the supply at code 0. Ntrimp drains on sumn,
so a positive code raises the threshold as before. The ports and the code are unchanged.

Both trim gates sit near 0.45 V at code 0 (0.643 of the supply), set by two dividers of equal source resistance.
The divider on trimp passes 0.243 of the ladder swing, about 2.7 mV a code at the gate at tt. The level was
chosen from a scratch deck that drove the trim gates from ideal sources: with trimn fixed and trimp moved by
+-70 mV, the pair moved the threshold by +76 and -39 mV at 0.35 V on the shared tail, and by +67 and -68 mV at
0.45 V on its own tail. Each trim gate carries 5 fF, because without it the clock kickback through the ladder's
source resistance cut the range at tt to -31 to +49 mV.

Two changes to the core keep the timing. Each summing node carries 1.5 fF in place of the drains of the removed
weights, since clock to q fell to 17.4 ps without it. The summing node precharge devices grow from 2 to 4 fins,
because with 2 fins the summing nodes at ss were still about 50 mV below the supply at the next edge, and the last
decision moved the next threshold by about 2 mV against itself (4.0 mV between a run of ones and a run of zeros,
0.02 mV with the old cell). With 4 fins the difference is 0.12 mV at ss, 0.35 mV at tt and 0.18 mV at ff.

The slicer has 30 transistors, 16 resistors and 4 capacitors, against 39 transistors, 1 resistor and 1
capacitor before. The lane carries 8 of them (3 region slicers and an error slicer in each of the two phases of
`spice/rx_phase.sp`), so it loses 72 transistors. The clock load of each slicer grows from 24 to 36 fins (the
trim tail and the wider precharge devices).

Results at tt unless marked:

| Figure | Result | Target |
|---|---|---|
| Offset after trim | 3.66 mV tt, 2.78 mV ss, 2.78 mV ff | at most 12 mV |
| Untrimmed spread (sigma) | 32.4 mV tt, 32.7 mV ss, 32.2 mV ff | |
| Largest step of the code sweep | 3.19 mV (smallest 1.96 mV, 2.65 mV from code -1 to 0) | about 5 mV |
| Mean step, range | 2.73 mV, -85.3 to +86.7 mV (+0.18 mV at code 0) | about 2.5 mV, +-80 mV |
| Sweep at ss | monotonic, mean 2.56 mV, largest 3.19 mV, smallest 1.28 mV (code -1 to 0), -79.2 to +81.9 mV | |
| Sweep at ff | monotonic, mean 2.89 mV, largest 3.33 mV, smallest 2.24 mV (code -1 to 0), -91.5 to +90.7 mV | |
| Clock to q at 20 mV (rise, fall) | 20.56, 20.55 ps (before 20.39, 20.35 ps) | 20.4 +- 1 ps |
| Clock to q at ss and ff | 28.6, 28.6 ps and 15.5, 15.4 ps (before 27.8, 27.3 ps and 15.9, 15.9 ps) | |
| Lane symbol errors | 0 of 127 at tt, 3 of 127 at ss (symbols 14, 26 and 42), ff not run | 0 of 127 |

The lane at ss misses. With the trained codes (interpolator code 38) it decided 3 of 127 symbols wrong, and the
cause was not traced, so the change is not proven in the lane. The lane at tt decides every symbol (interpolator code 12),
the lane at ff was not run, and an earlier lane run at ss stopped in the interpolator block on a netlist of cells/pi.sch that was
being edited at the time (build/signoff/trim3_lane_ss_failed).

The trim range is only just wide enough. Seed 13, whose untrimmed offset is +83.6 mV at tt and +85.4 mV at ss,
ends at code -30 at tt and at the end of the range (-32) at ss. The untrimmed spread grew from about 22 mV to
32 mV, partly from the trim pair's own mismatch, which reaches the input at about unit gain. The rest of the growth
was not traced.

The figures are schematic and come from these runs:

| Figure | Command | Folder |
|---|---|---|
| Offset after trim | `signoff sim signoff/rx.toml slicer_trim --corner tt` (and ss, ff) | build/signoff/trim3_tt, trim3_ss, trim3_ff |
| Code sweep | `python3 scripts/run_deck.py benches/slicer_offset.sp --corner tt --dir build/trim3/sweep_tt` (and ss, ff) | build/trim3/sweep_tt, sweep_ss, sweep_ff |
| Clock to q | `python3 scripts/run_deck.py benches/slicer_decision.sp --corner tt --dir build/trim3/decision_tt` (and ss, ff) | build/trim3/decision_tt, decision_ss, decision_ff |
| Lane | `signoff sim signoff/rx.toml lane --corner ss` (and tt) | build/signoff/trim3_lane_ss, trim3_lane_tt |

The figures marked before come from the same decision deck on the previous netlist (build/trim3/base_slicer_decision_tt,
old_slicer_decision_ss and old_slicer_decision_ff). The forced-gate and last-decision figures come from scratch decks
in build/trim3 that are not part of the project.

It meets the row on the trim bench at every corner, but it is not installed. With it the lane at ss decided 3 of
127 symbols wrong (training locked the interpolator at code 38 there, against 6 with the installed cell), and
the model's SER with 0.15 UI of margin at tt rose to 4.2e-6, over the 1e-6 of model_ser. Neither was traced.
The cell is kept as a patch (`doc/attempts/slicer_trim3.patch`, `git apply` on this revision) for the next
step: find what moved the ss lock and the tt SER, and widen the trim range, which seed 13 reaches at ss.

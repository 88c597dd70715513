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

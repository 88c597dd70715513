# Model SER with 0.15 UI of margin: attempts

The specification's row binds the estimated SER to 1e-6 over the sampling phases within 0.15 UI of the trained
phase, on the 10 dB channel, at every corner (model.ser of the model bench). Each figure below is a model
figure from the statistical eye (`ourea/model.py`), built from block runs on the schematic at that corner and
taken at the codes that the RTL found when it trained on the plant (`python3 -m ourea.bench model`).

## Attempt 1: CTLE code 5

The first closure ran the CTLE at code 5. The block runs show that code 5 over-equalises the 10 dB channel on
transistors: at the pulse peak h1 is -6.5 mV and h2 -4.4 mV at tt, the residual tail beyond h1 adds up to 10.7 mV
at tt and 15.5 mV at ss, and the unsigned h1 code stays at zero. The Mueller-Muller lock sits on the early side of
an eye that closes within 0.1 UI.

| Corner | model.ser | SER at the trained phase | Run |
|---|---|---|---|
| tt | 0.136 | 1.9e-16 | block runs and the model at the development codes (interpolator code at h1 = h-1) |
| ss | 0.084 | 1.3e-5 | the same |

## Attempt 2: CTLE code 2 out of reset

A scan of the pulse at CTLE codes 0 to 5 at tt (block runs of the front end, pad to held node) gave at the
Mueller-Muller lock h1 of 3.74, 1.70, 0.55, 0.09, 0.35 and 0.08 mV and h2 of 0.66, -0.00, -1.17, -2.66, -4.33
and -5.83 mV. Code 2 leaves a small positive h1 for the DFE and the smallest tail with most of the gain, so the
register block now comes out of reset at code 2.

| Corner | model.ser | SER at the trained phase | Noise, jitter assumed | Run |
|---|---|---|---|---|
| tt | 2.0e-10 | 1.5e-25 | 2.37 mV, 0.0026 UI | `make model-record CORNER=tt` |
| ss | 6.7e-4 | 2.9e-13 | 2.56 mV, 0.0046 UI | `make model-record CORNER=ss` |
| ff | 0.034 | 1.1e-14 | 2.30 mV, 0.0016 UI | CI run on a clean clone (model bench at ff) |

The row is met at tt and missed at ss and ff. At ff the front end is short of gain even at VGA code 15 (main
cursor 45 mV at the trained phase), so the coarse gain lowers the reference and the eye is smaller. The bathtub at ss (`doc/model_bathtub_ss.png`) falls to 2e-10 at the
trained phase but reaches 1e-6 only from -0.12 to +0.06 UI, so the trained phase sits late in the eye and the
late half of the margin meets the eye's edge. The eye bench at ss sees the same on transistors: the inner eye is
open from about 10 interpolator codes before the trained code to about 5 codes after it.

## Attempt 3: the CTLE code at each corner

The block runs were repeated at CTLE codes 0 to 4 (`python3 -m ourea.blocks --codes FILE` with the code in the
codes file), the RTL trained on each plant (`python3 -m ourea.train`), and the model ran at the trained codes
(`python3 -m ourea.model`). The tt and ss figures at code 2 are the recorded model benches above.

| CTLE code | tt | ss | ff |
|---|---|---|---|
| 0 | | 0.029 | 0.28 (training timed out) |
| 1 | | 9.1e-3 | 0.25 |
| 2 | 2.0e-10 | 6.7e-4 | 0.034 |
| 3 | 2.9e-3 | 4.0e-3 | 4.4e-11 |
| 4 | | 0.033 | 2.1e-6 |

No single code serves every corner. At ff the degeneration zero moves up with the smaller passives, so the front
end is short of both boost and gain there, and code 3 opens the eye. At tt code 3 already over-equalises. The
training now raises the CTLE one code above its base when adaptation ends with the VGA at code 15 and d below its
target, and adapts again (the register guide gives the rule), which happens at ff alone. The model bench at ff then trains to CTLE code 3 and gives
model.ser 2.6e-10 (`signoff sim signoff/rx.toml model --corner ff`), so the row is met at tt and ff.

At ss no code meets the row. To see whether any sampling phase could, `python3 -m ourea.model --phase-scan` sets
d, h1 and the error level from the cursors at every interpolator code and takes model.ser around each one. The
best over the whole scan is 4.6e-5 (CTLE code 1), then 1.2e-4 (code 2), 5.4e-4 (code 0), 1.0e-3 (code 3) and
1.2e-2 (code 4). The ss pulse carries a pre-cursor that grows to 6.9 mV at 0.15 UI late of the trained phase and a
second post-cursor of -4.4 mV at code 2, neither of which the one-tap DFE can cancel, so 0.15 UI either side
of any phase reaches ISI patterns that close the eye more often than 1e-6. The row at ss is therefore out of
reach for this front end with its one-tap DFE. Meeting it would take more front-end bandwidth at ss (the resistor
loads and their passives slow by 1.44 in RC product there), a second DFE tap, or a transmit or receive FFE for the
pre-cursor.

## After the candidate slicer's change

The candidate slicer later gained slvt latch devices, reference pairs on their own tail and a trim that draws
current from one summing node only, and the T/H hold now ends later at ss (`doc/failures.md`). The block runs
change with it, and so do the trained codes. The whole sign-off run of 2026-12-21 gives model.ser 1.5e-7 at tt,
4.8e-4 at ss and 3.5e-7 at ff, so the row stays met at tt and ff and out of reach at ss, where 4.8e-4 is the
best trained figure so far.

## After the corrections of the model and the candidate's reference gain

Three terms of the model were wrong, and every model.ser figure above carries them. The candidates' ±2d
boundaries were taken with the region slicer's reference gain, not the candidate's own (0.934 at ss against
1.004). The two candidates' offsets were averaged, although the mux takes candidate 0 after a -3, candidate 1
after a +3 and either after a ±1. A region slicer inside its metastable window was counted as an error,
although the pair decode resolves either outcome. The plant that the RTL trains on carried the first of these,
so the trained codes moved too. Each term now has a known-answer test in `tests/test_model.py` and
`tests/test_plant.py`.

In the same revision the candidate slicer's signal tail switch was narrowed from 16 to 9 fins, so that its
threshold per reference volt matches its signal gain: the block runs' reference_gain note reads 1.0109 at tt,
1.0016 at ss and 0.9922 at ff for the candidate, against 1.0048, 1.0038 and 1.0054 for the region slicer.

| Corner | model.ser | Trained codes (ctle, vga, d, h1, pi) | Worst phase | Run |
|---|---|---|---|---|
| tt | 3.1e-6 | 2, 13, 27, 0, 12 | -0.15 UI (8.0e-15 at -0.10 UI) | `make model-record CORNER=tt` on revision 2e550b9 |
| ss | 4.5e-3 | 2, 10, 29, 2, 7 | +0.15 UI (1.9e-9 at the trained phase) | `make model-record CORNER=ss`, same revision |
| ff | 5.0e-9 | 3, 15, 23, 0, 21 | -0.15 UI | `make model-record CORNER=ff`, same revision |

The row is now missed at tt as well as at ss, and met at ff. At tt the figure rests on the early edge of the
margin alone: the bathtub falls from 3.1e-6 at -0.15 UI to 8.0e-15 at -0.10 UI. With the old candidate (0.964 at
tt) and the corrected model the same bench gave 9.8e-9 at tt (`signoff sim signoff/rx.toml model --corner tt`
on revision 5c21766), so the matched boundaries cost the early edge, where the outer sub-eyes close first. At ss
the late edge stays out of reach for the reasons of attempt 3. The recorded model benches above replace
`tests/cases/model_*.json`, and `doc/model_bathtub_ss.png` and `doc/model_eye_ss.png` are drawn from the ss record
(`make model-plots`).

## After the cursor correction of the clocked front end

The block runs now correct the pulse's cursors by a short PRBS7 through the front end with both phases on their
real clocks and every slicer firing (`doc/failures.md`, Block runs and model). The running lane's h1 at ss is
lower than the pulse's by about 2.6 mV and its h2 higher by about 2.8 mV, and at tt its h0 is higher by about
2.9 mV, so the plant that the RTL trains on, and the model, change at every corner. The training logic changed
in the same revision (its clock recovery now locks on the phase as well).

| Corner | model.ser | Trained codes (ctle, vga, d, h1, pi) | Worst phase | Run |
|---|---|---|---|---|
| tt | 2.4e-9 | 2, 10, 26, 0, 12 | -0.15 UI | `make model-record CORNER=tt` on revision 4184771 |
| ss | 3.7e-5 | 2, 11, 29, 2, 4 | +0.15 UI (1.6e-18 at the trained phase, 5.6e-8 at +0.10 UI) | `make model-record CORNER=ss`, same revision |
| ff | 5.3e-11 | 3, 15, 23, 1, 22 | +0.15 UI | `make model-record CORNER=ff`, same revision |

The row is met at tt and ff and missed at ss, by a factor of 37 where it was 4,500 before the correction. At ss the
lane's own h2 is a third of the pulse's, which the one-tap DFE could not cancel, and its h1 is smaller, so the
late edge of the margin opens. What remains at +0.15 UI is the pre-cursor, which grows as the phase moves late,
and the late edge stays beyond this front end (attempt 3). The frequency tracking figure model_cdr_ppm reads 800
at tt and ss and 400 at ff in the same runs. The recorded model benches replace `tests/cases/model_*.json`, and
`doc/model_bathtub_ss.png` and `doc/model_eye_ss.png` are drawn from the ss record (`make model-plots`).

## A faster front end at ss

The ss pulse at the held node rose in 41.6 ps and was 67.1 ps wide at half height at the trained CTLE code,
against 39.0 ps of rise at tt. Three changes made it faster (`doc/attempts/front_end_ss.patch`):

- a capacitor across each of the VGA's degeneration resistors, sized for a 20 ps zero at every gain code, which
  cancels the VGA's load pole (hold capacitors and region slicers) at ss as well as at tt
- the CTLE's degeneration capacitor steps halved (16, 32 and 64 fF a side), because the VGA now lifts the top end
- the T/H switches widened from 18 to 28 fins and their dummies from 9 to 14, the next pole after the VGA

Each lever was first tried alone on the pulse run (`ourea.blocks.pulse_run` at VGA code 8 and the trained CTLE
code, schematic). Smaller calibration shorts, tail currents raised by 17 % at ss and smaller loads moved the rise
by at most 0.3 ps, and smaller shorts left a calibration residual of 0.48 mV in place of 0.05 mV.

| Corner | Rise, width before | Rise, width after | h(-1), h2 at +0.15 UI after |
|---|---|---|---|
| tt | 39.0, 64.4 ps | 35.5, 63.0 ps | 0.40, 0.38 mV |
| ss | 41.6, 67.1 ps | 38.1, 63.7 ps | 0.44, -2.44 mV |
| ff (CTLE code 3) | 36.6, 63.6 ps | 34.7, 64.1 ps | 11.3, 1.94 mV |

The whole sign-off run on the changed cells (`signoff run signoff/rx.toml` on revision 5e5d9e2, a branch that
was not merged) gave these model figures at the trained codes:

| Corner | model.ser | Trained codes (ctle, vga, d, h1, pi) |
|---|---|---|
| tt | 1.2e-14 | 2, 12, 27, 1, 9 |
| ss | 2.3e-4 | 2, 9, 28, 0, 61 |
| ff | 0.14 | 3, 15, 22, 2, 24 |

The lane decided every symbol at all three corners (0.173 pJ/bit at tt). At tt the row is met with ten decades to
spare. At ss the Mueller-Muller lock now sits at the eye's early edge: the eye bench found the worst sub-eye
78.0 mV open at the trained code 61, 65.9 mV at code 1 and 50.8 mV at code 5, and 7.0 mV at code 55, so the
eye's centre lies several codes late and the bench stopped because the scan did not reach the late edge. At ff
the peaking turns the edge of the pulse into an 11.3 mV pre-cursor at +0.15 UI, and the CTLE boost at code 5 falls
from 8.31 to 6.66 dB. A faster front end therefore needs the eye-centring stage of the training at ss and less
peaking at ff, and the cells stay as they were.

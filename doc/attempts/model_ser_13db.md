# Model SER on the 13 dB channel: attempts

The specification's stretch row binds the estimated SER over the sampling phases within 0.15 UI of the chosen
phase to 1e-6 on the 13 dB channel, at every corner (model.ser_13db of the model bench). It gates nothing. The
training runs on the 10 dB channel only, so the model bench runs the 13 dB pulse at the trained CTLE code and takes
the interpolator code, d and h1 from that pulse's own cursors (`development_codes` in `ourea/model.py`: the
Mueller-Muller lock, d and h1 from the cursors there), with the VGA code and the slicer trims that the RTL trained
on the 10 dB channel. The whole sign-off run on revision 465a80e gave 0.015 at tt, 0.019 at ss and 0.15 at ff.

Every figure below is a model figure from the statistical eye, built from block runs on the schematic. The
parameters are the recorded model benches in `tests/cases/model_*_13db.json` (`make model-record` on revision
4184771) and the trained codes in `tests/cases/model_*_codes.toml`. Attempts 2 and 3 replace the recorded pulse
with the 13 dB pulse run again on the schematic at each CTLE code. Every scan was made with
`scripts/ser_13db_scan.py` on revision 87e2d8f. Revisions 20e2e91 and 85cd0b7 only add the `--vga`, `--noise-mv`
and `--no-correction` options and leave the default scan unchanged. You can repeat attempts 1 and 2 at one corner
with `make ser-13db-scan CORNER=tt`, which writes its logs and JSON under `build/ser_13db/`.

## How a scan works

`scripts/ser_13db_scan.py scan` starts from the bench's own codes. For every d from 0.8 to 1.2 times the split of
the compressed inner and outer levels (the d that `phase_scan` would set), and every h1 code from 0 to 10, it
takes the model's SER (`model.ser_curve`, both phases averaged) on a grid of 0.0125 UI over 0.55 UI either side
of the bench's interpolator code. The grid is half the spacing of `model.ser`'s 13 phases, so the worst of those
13 phases about any grid point is exactly `model.ser` with the window centred there (a known-answer test in
`tests/test_ser_13db_scan.py` checks this against the recorded tt parameters). The best centre is the fine phase
offset given below. Then, at each interpolator code within 0.1 UI of that centre, `model.ser` is taken directly
with the best of the 12 leading d and h1 pairs. The codes under 1e-6 are the longest run of neighbouring codes
under the limit with d and h1 chosen at each code. The VGA code and the trims stay at the trained ones unless
stated.

## Attempt 1: phase, d and h1 on the recorded parameters

```
python3 scripts/ser_13db_scan.py scan --params tests/cases/model_tt_13db.json --codes tests/cases/model_tt_codes.toml \
    --out build/ser_13db/tt/scan_recorded.json
```

The same command ran at ss and ff. The CTLE code is that of the record (2 at tt and ss, 3 at ff) and the VGA code
is the trained one (10, 11 and 15).

| Corner | Bench's codes (pi, d, h1) | model.ser_13db there | Best fine phase | Best interpolator code | Codes under 1e-6 |
|---|---|---|---|---|---|
| tt | 41, 24, 2 | 7.3e-3 | 3.8e-7 at -0.050 UI, d 22, h1 1 | 6.8e-7 at pi 40, d 22, h1 1 | 1 (pi 40) |
| ss | 32, 28, 3 | 2.0e-2 | 5.4e-6 at -0.013 UI, d 26, h1 0 | 6.8e-6 at pi 31, d 26, h1 2 | none |
| ff | 19, 20, 4 | 0.13 | 2.1e-4 at -0.163 UI, d 20, h1 6 | 2.0e-4 at pi 12, d 20, h1 5 | none |

The bench's codes cost most of the figure. At every corner the best window sits earlier than the Mueller-Muller
lock (one code at tt and ss, seven at ff), and the best d is up to two codes below the bench's, which takes d from
the uncompressed main cursor. With the phase, d and h1 free the row is met at tt on one interpolator code only,
missed by a factor of 7 at ss, and by a factor of 200 at ff, where the pulse through the 13 dB channel at CTLE
code 3 still carries 3.5 mV of pre-cursor and 2.2 mV of second post-cursor at the bench's codes.

## Attempt 2: the CTLE code

The 13 dB pulse was run on the schematic at CTLE codes 2 to 7 at every corner, with the VGA at its reference code
as in the block runs, and put in place of the recorded pulse (`blocks.with_pulse`). The scan of attempt 1 then ran
on each. These are the steps of `make ser-13db-scan`, for example at ss:

```
python3 scripts/ser_13db_scan.py pulses --corner ss --params tests/cases/model_ss_13db.json --ctle 2 3 4 5 6 7 \
    --dir build/ser_13db/ss
python3 scripts/ser_13db_scan.py scan --params build/ser_13db/ss/parameters_13db_ctle5.json \
    --codes tests/cases/model_ss_codes.toml --out build/ser_13db/ss/scan_ctle5.json
```

The pulse runs used the schematic of revision 541c126, whose front end later revisions leave unchanged. At the
record's own CTLE code they reproduce the recorded pulse to within 2 µV at every corner, so the difference between
the record's figures at the bench's codes (7.3e-3, 2.0e-2 and 0.13) and those of the sign-off run on 465a80e
lies in the other block runs and the trained codes, not in the pulse.

Note that only the pulse follows the CTLE code. The VGA gain of each code, the compression, the noise, the
offsets and the cursor corrections all belong to the recorded block runs at CTLE code 2 (at ff as well, although
the ff record's pulse is at code 3). At the higher codes the front end's DC gain and its compression point will
move with the CTLE, and these figures leave that out.

The best figure at an interpolator code, with d and h1 chosen at each code, and the number of neighbouring codes
under 1e-6 where there are any:

| CTLE code | tt (VGA 10) | ss (VGA 11) | ff (VGA 15) |
|---|---|---|---|
| 2 | 6.9e-7 at pi 40, d 22, h1 1 (1 code) | 6.8e-6 at pi 31, d 26, h1 2 | 1.2e-3 at pi 44, d 19, h1 7 |
| 3 | 5.1e-7 at pi 39, d 24, h1 2 (pi 39 and 40) | 2.9e-5 at pi 63, d 27, h1 0 | 2.0e-4 at pi 12, d 20, h1 5 |
| 4 | 2.1e-6 at pi 39, d 25, h1 0 | 2.8e-4 at pi 31, d 29, h1 1 | 2.2e-5 at pi 44, d 20, h1 3 |
| 5 | 2.0e-5 at pi 7, d 27, h1 0 | 1.7e-3 at pi 31, d 30, h1 1 | 1.4e-7 at pi 44, d 21, h1 1 (pi 43 to 45) |
| 6 | 1.1e-4 at pi 39, d 28, h1 0 | 5.2e-3 at pi 31, d 31, h1 1 | 1.3e-9 at pi 12, d 22, h1 0 (pi 10 to 13) |
| 7 | 9.7e-4 at pi 39, d 29, h1 0 | 1.1e-2 at pi 31, d 33, h1 2 | 3.9e-10 at pi 12, d 23, h1 0 (pi 10 to 13) |

The best fine phase at tt is 1.7e-7 at CTLE code 3 (d 24, h1 1, 0.025 UI before pi 40, between two codes). At ff
code 7 the codes pi 11 to 13 stay under 1e-6 with d 23 and h1 0 held fixed, and with d and h1 chosen at each
centre the window centres under 1e-6 span 0.11 UI.

The cursors at the bench's codes show why the corners part ways (mV, trained VGA code):

| CTLE code | tt h(-1), h(2) | ss h(-1), h(2) | ff h(-1), h(2) |
|---|---|---|---|
| 2 | 2.50, 0.04 | 3.34, 0.46 | 4.96, 2.59 |
| 3 | 1.87, -1.07 | 2.56, -1.07 | 3.50, 2.22 |
| 4 | 1.28, -2.33 | 2.53, -2.45 | 2.43, 1.73 |
| 5 | 0.85, -3.64 | 2.59, -3.65 | 1.43, 1.10 |
| 6 | 0.87, -4.77 | 2.65, -4.70 | 1.11, 0.42 |
| 7 | 0.89, -5.83 | 2.70, -5.61 | 0.80, -0.33 |

At tt and ss the boost drives the second post-cursor negative from code 3 on, beyond the one-tap DFE. At ss the
pre-cursor stays at about 2.6 mV whatever the code, so no code clears both. At ff the degeneration zero sits
higher, so the pre-cursor and the tail shrink together up to code 7, and the row is met from code 5 on. Code 7 is
the top of the CTLE's range, and with its reset values the training raises the CTLE one code above its base at
most, so the 13 dB channel at ff would need its own CTLE setting.

## Attempt 3: the VGA code at ss

Only ss was left above 1e-6. At the trained VGA code 11 the 13 dB main cursor at ss is 48 mV against 57 mV on the
10 dB channel, so a training on the 13 dB channel would raise the VGA, and the VGA at ss has four codes left (at
ff it is already at 15). The h1 range was not the lever, although the best fine phase at ss takes h1 code 0 at
CTLE codes 2 to 6. A check of negative h1 at CTLE code 2 with the script's window (d 25 to 27, h1 -1 to -6, a
sign that the h1 code does not have) gave nothing better than h1 0. The scan of attempt 2 was repeated at CTLE codes 2 and 3 with
VGA codes 12 to 15, for example:

```
python3 scripts/ser_13db_scan.py scan --params build/ser_13db/ss/parameters_13db_ctle2.json \
    --codes tests/cases/model_ss_codes.toml --vga 15 --out build/ser_13db/ss/scan_ctle2_vga15.json
```

| VGA code | CTLE code 2 | CTLE code 3 |
|---|---|---|
| 11 (trained) | 6.8e-6 at pi 31, d 26, h1 2 | 2.9e-5 at pi 63, d 27, h1 0 |
| 12 | 7.9e-6 at pi 31, d 26, h1 1 | 1.6e-5 at pi 63, d 28, h1 1 |
| 13 | 5.1e-6 at pi 31, d 27, h1 2 | 1.8e-5 at pi 63, d 28, h1 0 |
| 14 | 7.1e-6 at pi 31, d 27, h1 1 | 1.4e-5 at pi 63, d 29, h1 1 |
| 15 | 3.0e-6 at pi 31, d 28, h1 2 | 1.6e-5 at pi 63, d 29, h1 0 |

The best is 3.0e-6 at CTLE code 2 and VGA code 15 (2.9e-6 at the best fine phase), no code reaches 1e-6, and
the figure moves by less than a factor of 3 over the five VGA codes. The model holds the noise at the slicer
input fixed, although its front-end share (1.478 mV of 2.558 mV rms at ss, from a noise run at VGA code 8) grows
with the VGA gain. With that share scaled by the gain of code 15 (`--noise-mv 2.722`) the best figure is 4.5e-6
at pi 31, d 28, h1 2.

## Cursor corrections

The model adds to the pulse's cursors the corrections that the 10 dB channel's clocked run measured at CTLE
code 2 (+2.5 mV on h(0) and -1.0 mV on h(1) at tt, at the VGA reference code), and the model bench does the same
on the 13 dB channel. No clocked run on the 13 dB channel exists. Scanned again without them
(`--no-correction`), the best figures at an interpolator code are:

| Corner, CTLE code | With the corrections | Without |
|---|---|---|
| tt, 2 | 6.9e-7 at pi 40 | 2.4e-6 at pi 40, d 21, h1 2 |
| tt, 3 | 5.1e-7 at pi 39 | 1.2e-6 at pi 8, d 22, h1 0 |
| ss, 2 | 6.8e-6 at pi 31 | 6.8e-4 at pi 31, d 25, h1 5 |
| ff, 7 | 3.9e-10 at pi 12 | 1.3e-9 at pi 44, d 23, h1 0 (pi 42 to 44) |

Interpolator codes 32 apart sample the same eye one UI apart, so pi 8 at tt and pi 44 at ff sit where pi 40 and
pi 12 do. The tt result rests on the corrections, and ff does not.

## Best figures

| Corner | Best model.ser_13db at an interpolator code | Codes | Codes under 1e-6 | Row |
|---|---|---|---|---|
| tt | 5.1e-7 | CTLE 3, VGA 10, pi 39, d 24, h1 2 | 2 (pi 39 and 40) | met |
| ss | 3.0e-6 | CTLE 2, VGA 15, pi 31, d 28, h1 2 | none | missed |
| ff | 3.9e-10 | CTLE 7, VGA 15, pi 12, d 23, h1 0 | 4 (pi 10 to 13) | met |

The row can be met at tt and ff, but not with the codes that the 10 dB training hands to the 13 dB channel. At tt
it takes the interpolator code of the Mueller-Muller lock or the one before it and a d two codes lower, with one
or two codes under 1e-6 and a margin that the cursor corrections carry. At ff it takes CTLE code 5 or above, which
the training cannot reach with its reset values (base 2, one code of raise), and at code 7 it keeps four codes
under 1e-6 with the corrections and three without. At ss the best figure over every CTLE code, phase, d and h1,
and over VGA codes 11 to 15 at CTLE codes 2 and 3, is 3.0e-6, because the pre-cursor of about 2.6 mV stays at
every CTLE code while more boost only turns the second post-cursor negative. So the row stays out
of reach at ss for this front end with its one-tap DFE, as the 10 dB row does. The training and the model bench
are unchanged, so the model bench still prints model.ser_13db at the bench's codes.

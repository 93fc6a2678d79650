# Records of the long runs

CI signs flushrail off at three corners (tt, slow_cold and fast_hot). The runs recorded here
cover the rest of the specification's range (VDD 3.0 to 3.6 V, -20 to 85 C, VDDD 1.08 to
1.32 V) and the trim cases that CI does not reach. They were made outside CI with the
configuration `records/crossings.toml`, on the circuits, benches and RTL of commit a359a46.

Every figure below comes from the schematic, which is the hand-written cells with estimated
wire loads, because no layout is drawn yet. Each ngspice run is one thread, and the mismatch
samples use the fixed seeds 1 to 20.

## Crossings

The crossing corners are the pairings of process, supply and temperature that the three CI
corners leave out. The kit's hv MOS corner file holds sf and fs as well as ss and ff, so every
corner below could be expressed. Where res, cap and hbt are not named they are typical.

| Corner | MOS | VDD (V) | Temp (C) | res, cap, hbt | VDDD (V) |
|---|---|---|---|---|---|
| ss_hot | ss | 3.0 | 85 | wcs | 1.08 |
| ff_cold | ff | 3.6 | -20 | bcs | 1.32 |
| ss_cold_hi | ss | 3.6 | -20 | wcs | 1.08 |
| ff_hot_lo | ff | 3.0 | 85 | bcs | 1.32 |
| sf_cold | sf | 3.6 | -20 | typical | 1.08 |
| sf_hot | sf | 3.0 | 85 | typical | 1.08 |
| fs_cold | fs | 3.6 | -20 | typical | 1.32 |
| fs_hot | fs | 3.0 | 85 | typical | 1.32 |
| mos_ff_passive_wcs | ff | 3.3 | 27 | wcs | 1.2 |
| mos_ss_passive_bcs | ss | 3.3 | 27 | bcs | 1.2 |

VDDD is not fixed for the two mixed corners, and they were run at its typical 1.2 V.
ss_cold_hi is also the level-shifter crossing (DR7).

The run was `make crossings`, which calls

```
signoff sim records/crossings.toml gain stability boost boostup settle iq system \
    --corner ss_hot,ff_cold,ss_cold_hi,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,mos_ff_passive_wcs,mos_ss_passive_bcs \
    -j 4 --out build/crossings
```

and keeps what it prints in `build/crossings/summary.txt`. All 70 runs completed.

| Corner | gain.min_db | stability.pm_deg | boost.pm_deg | boostup.start_mv | settle.fast_us | settle.lp_us | system.error_mv | iq.fast_ua | iq.lp_ua |
|---|---|---|---|---|---|---|---|---|---|
| Limit | at least 60 | at least 60 | at least 60 | at most 10 | at most 6 | at most 40 | at most 5 | printed | printed |
| ss_hot | 77.1 | 80.5 | 73.0 | 1.69 | 3.11 | 17.6 | 0.69 | 114.1 | 21.4 |
| ff_cold | 87.3 | 76.9 | 70.9 | 0.99 | 3.68 | 21.0 | 0.29 | 116.8 | 22.2 |
| ss_cold_hi | 89.4 | 79.2 | 70.7 | 0.91 | 3.68 | 20.7 | 0.33 | 115.7 | 22.2 |
| ff_hot_lo | 76.9 | 78.7 | 73.2 | 1.51 | 3.08 | 17.5 | 0.57 | 114.9 | 21.4 |
| sf_cold | 89.9 | 77.7 | 70.4 | 0.91 | 3.73 | 20.9 | 0.33 | 116.1 | 22.2 |
| sf_hot | 77.7 | 79.4 | 72.8 | 1.63 | 3.09 | 17.5 | 0.69 | 114.4 | 21.4 |
| fs_cold | 85.3 | 78.1 | 71.4 | 0.94 | 3.66 | 20.7 | 0.28 | 116.4 | 22.2 |
| fs_hot | 75.6 | 79.6 | 73.5 | 1.55 | 3.09 | 17.5 | 0.52 | 114.6 | 21.4 |
| mos_ff_passive_wcs | 82.9 | 77.9 | 72.0 | 1.08 | 3.35 | 19.0 | 0.42 | 115.7 | 21.7 |
| mos_ss_passive_bcs | 84.6 | 79.9 | 71.8 | 1.23 | 3.39 | 19.0 | 0.48 | 114.8 | 21.7 |

Every figure meets its limit at every crossing corner. The iq limits (130 uA and 25 uA) apply
at tt and 3.3 V only, and the crossing figures are printed for reference. The cases that set
the worst figures are these:

- Gain, 75.6 dB at fs_hot, low-power range with the output at 0.3 V.
- Stability, 76.9 deg at ff_cold, fast range, 10 pF, output at VDD - 0.3 V.
- Booster loop, 70.4 deg at sf_cold, bottom booster, fast range, output at VDD - 0.3 V.
- Booster start, 1.69 mV at ss_hot, bottom booster, fast range.
- Settling, 3.73 us (fast) at sf_cold and 21.0 us (low power) at ff_cold, both on the rising step at code 31.
- System, 0.69 mV at ss_hot, first low-power step.

The hot corners at 3.0 V give the lowest gain, and the cold corners at 3.6 V the slowest
settling and the lowest booster margins.

The gain in these runs is far above the 52.9 dB that the README and the dc_gain entry of
`signoff/pending` give for fast_hot. To compare, the gain and stability benches were run at
the CI corners with the same configuration:

```
signoff sim records/crossings.toml gain stability --corner tt,slow_cold,fast_hot -j 4 --out build/ref_ci_corners
```

| Corner | gain.min_db | stability.pm_deg |
|---|---|---|
| tt | 84.4 | 78.8 |
| slow_cold | 89.4 | 80.0 |
| fast_hot | 72.3 | 77.8 |

On these circuits dc_gain is met at fast_hot by 12.3 dB, so the README table and the pending
entry no longer describe the schematic. They are left as they are here and reported.

## Trim over mismatch at slow_cold and fast_hot

The bench `trim_forced` trims at VDD/2 in the fast range, then reads the offset in the fast range
and again after RANGE falls (low power). Two stretch rows in `records/crossings.toml`
(forced_offset_fast and forced_offset_lp, 20 samples each) give it the mismatch samples.

```
signoff sim records/crossings.toml trim_forced --corner slow_cold --samples 20 -j 4 --out build/forced_slow_cold
signoff sim records/crossings.toml trim_forced --corner fast_hot --samples 20 -j 4 --out build/forced_fast_hot
```

Offsets are signed (column minus input), in mV.

| Sample (seed) | slow_cold code | fast | low power | fast_hot code | fast | low power |
|---|---|---|---|---|---|---|
| 1 | 15 | +0.35 | +0.45 | 15 | +0.17 | -0.43 |
| 2 | 17 | +0.00 | +0.14 | 19 | -0.51 | -0.92 |
| 3 | 16 | -0.09 | -0.14 | 15 | +0.47 | -0.43 |
| 4 | 16 | +0.18 | +0.37 | 15 | -0.07 | -1.03 |
| 5 | 14 | +0.02 | +0.09 | 15 | -0.61 | -0.46 |
| 6 | 15 | +0.38 | +0.33 | 17 | -0.40 | -1.28 |
| 7 | 14 | +0.09 | +0.09 | 12 | +0.45 | -0.68 |
| 8 | 14 | -0.31 | -0.28 | 12 | -0.38 | -0.95 |
| 9 | 17 | +0.37 | +0.56 | 16 | -0.05 | -0.73 |
| 10 | 16 | +0.00 | -0.05 | 18 | -0.10 | -1.02 |
| 11 | 14 | +0.33 | +0.08 | 15 | -0.61 | **-2.39** |
| 12 | 15 | -0.09 | -0.21 | 15 | +0.30 | -0.42 |
| 13 | 16 | -0.16 | +0.16 | 14 | -0.32 | -0.84 |
| 14 | 15 | +0.11 | +0.28 | 15 | +0.30 | +0.57 |
| 15 | 14 | -0.16 | -0.22 | 14 | +0.39 | +0.36 |
| 16 | 15 | -0.28 | -0.12 | 14 | +0.29 | +0.32 |
| 17 | 16 | -0.06 | -0.08 | 17 | +0.43 | -0.01 |
| 18 | 15 | -0.25 | -0.38 | 16 | -0.14 | -0.87 |
| 19 | 16 | -0.05 | +0.21 | 13 | +0.22 | -0.44 |
| 20 | 14 | -0.07 | +0.07 | 13 | -0.20 | -0.26 |

| Corner | Worst fast | Worst low power | Limit | Mean of low power minus fast |
|---|---|---|---|---|
| slow_cold | 0.38 mV (sample 6) | 0.56 mV (sample 9) | 1.5 mV | +0.05 mV |
| fast_hot | 0.61 mV (sample 11) | 2.39 mV (sample 11) | 1.5 mV | -0.58 mV |

At slow_cold both ranges hold the limit. At fast_hot the fast range holds it, but sample 11
reads -2.39 mV in low power, which fails the 1.5 mV limit. The low-power reading at fast_hot
is shifted by -0.58 mV on average (from +0.26 to -1.78 mV over the samples), and sample 11
combines the largest shift with a fast-range offset of -0.61 mV. The error was checked over
the window and is settled (-2.39 mV from 180 us to the end of the run). The same shift appears
without mismatch in the DR9 sweep below (-0.56 to -0.71 mV), so most of it is systematic at
that corner.

Note that the row lines of `signoff sim` give sample 1 for a row that has no limit. The worst
figures above are taken from the range that the same lines print, and agree with the table.

The locked trim bench was run at the same two corners with 20 samples each:

```
signoff sim signoff/flushrail.toml trim --corner slow_cold -j 4 --out build/trim_slow_cold
signoff sim signoff/flushrail.toml trim --corner fast_hot -j 4 --out build/trim_fast_hot
```

| Figure | Limit | slow_cold worst | fast_hot worst |
|---|---|---|---|
| offset_mv | at most 1.5 | 0.51 mV (sample 3) | 0.66 mV (sample 16) |
| untrimmed_mv | printed | 2.69 mV (sample 8) | 5.06 mV (sample 8) |
| rail_low_mv | printed | 2.23 mV (sample 7) | 0.63 mV (sample 11) |
| rail_high_mv | printed | 0.63 mV (sample 3) | 2.41 mV (sample 7) |

offset_trimmed is met at both corners. This bench reads the fast range only. The offsets at the
rails (one pair alone) exceed 1.5 mV in one sample at each corner, on the pair that does not carry
the tail at VDD/2 at that corner, and those rows are printed only. The trim and trim_forced
benches build the channel from different netlists, so their samples of one seed are not the
same draw and are not compared sample by sample.

## Pair crossover at slow_cold

At slow_cold the NMOS pair carries most of the tail at VDD/2, and at tt the PMOS pair does.
`trim_forced` shifts the threshold of one device of each pair (pair_p on the PMOS device at INP,
pair_n on the NMOS device at INP), trims in the fast range and reads both ranges. One run with
pair_p = 20 mV at tt first confirmed that the alter takes effect (code 31 against 15 without it).
`--at` accepts one parameter per option and sweeps every combination, so the runs were

```
signoff sim records/crossings.toml trim_forced --corner tt,slow_cold --samples 0 -j 4 --out build/pair_nominal
signoff sim records/crossings.toml trim_forced --corner slow_cold --samples 0 --at pair_p=3m,-3m --at pair_n=-3m,3m -j 4 --out build/pair_slow_cold
signoff sim records/crossings.toml trim_forced --corner tt --samples 0 --at pair_p=3m,-3m --at pair_n=-3m,3m -j 4 --out build/pair_tt
```

| Corner | pair_p | pair_n | Code | Fast (mV) | Low power (mV) | Low power minus fast (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 15 | +0.33 | +0.41 | +0.08 |
| tt | +3m | -3m | 18 | +0.37 | +0.64 | +0.26 |
| tt | -3m | +3m | 12 | +0.29 | +0.18 | -0.11 |
| tt | +3m | +3m | 18 | +0.37 | +0.63 | +0.27 |
| tt | -3m | -3m | 12 | +0.30 | +0.19 | -0.11 |
| slow_cold | 0 | 0 | 15 | +0.23 | +0.20 | -0.02 |
| slow_cold | +3m | -3m | 19 | +0.12 | +0.57 | +0.45 |
| slow_cold | -3m | +3m | 12 | -0.46 | -0.83 | -0.37 |
| slow_cold | +3m | +3m | 12 | +0.35 | -0.37 | -0.72 |
| slow_cold | -3m | -3m | 18 | +0.04 | +0.74 | +0.70 |

At tt the code follows pair_p alone, and at slow_cold it follows mostly pair_n, as the tail
shares predict. A positive pair_p and a negative pair_n move the code the same way, so in
input-referred terms the two pairs oppose each other when pair_p and pair_n have the same sign.
Those are the crossover cases (last two slow_cold rows). There the low-power reading moves by
-0.72 and +0.70 mV from the fast reading, against -0.37 and +0.45 mV where the two pairs agree,
so in these runs the change of tail share between the ranges adds about 0.3 mV. Every
offset stays within 1.5 mV in both ranges. The largest is 0.83 mV (slow_cold, pair_p = -3m,
pair_n = +3m, low power).

## DR9 sweep at fast_hot

DR9 is the case where the last bit is entered from a rail with a small residue of the other sign,
and a railed booster could hold the comparator. `trim_forced` was run without mismatch at
fast_hot with the forced input offset swept over -3 to +3 mV in 0.25 mV steps, and then at
0.05 mV spacing around the three decision thresholds inside the sweep:

```
signoff sim records/crossings.toml trim_forced --corner fast_hot --samples 0 --at offset=-3m,-2.75m,-2.5m,-2.25m,-2m,-1.75m,-1.5m,-1.25m,-1m,-0.75m,-0.5m,-0.25m,0,0.25m,0.5m,0.75m,1m,1.25m,1.5m,1.75m,2m,2.25m,2.5m,2.75m,3m -j 4 --out build/dr9_fast_hot
signoff sim records/crossings.toml trim_forced --corner fast_hot --samples 0 --at offset=-1.2m,-1.15m,-1.1m,-1.05m,0.3m,0.35m,0.4m,0.45m,1.55m,1.6m,1.65m,1.7m -j 4 --out build/dr9_fine
```

Within a code the trimmed offset follows the forced offset one to one, so each code's zero point
is known exactly. They are 1.187 to 1.190 mV apart, so the DAC step at fast_hot is 1.19 mV on this
schematic, not the 1.27 mV that the design notes give from operating points.

The rail that the last bit (bit 0) is entered from is the result of bit 1, and it is read from
the code. cmp follows AOUT, and a kept bit means that AOUT was high, so bit 1 of the final code
set means that AOUT entered the last trial at the high rail, and bit 0 gives the rail where it
ended. The residue is the forced offset less the ideal threshold of the last trial, the midpoint
between the zero points of the two codes it decides between. A positive residue should leave AOUT
high. For the trials at codes 13 and 19 the threshold lies outside the sweep and is extrapolated
by one step.

| Forced offset (mV) | Code | Last trial | Entered from | Left at | Residue (mV) | Fast (mV) | Low power (mV) |
|---|---|---|---|---|---|---|---|
| -3.00 | 13 | 13 | low | high | +0.34 (extrapolated) | -0.25 | -0.96 |
| -2.75 | 13 | 13 | low | high | +0.59 (extrapolated) | +0.00 | -0.71 |
| -2.50 | 13 | 13 | low | high | +0.84 (extrapolated) | +0.25 | -0.46 |
| -2.25 | 14 | 15 | high | low | -1.28 | -0.69 | -1.37 |
| -2.00 | 14 | 15 | high | low | -1.03 | -0.44 | -1.12 |
| -1.75 | 14 | 15 | high | low | -0.78 | -0.19 | -0.87 |
| -1.50 | 14 | 15 | high | low | -0.53 | +0.06 | -0.62 |
| -1.25 | 14 | 15 | high | low | -0.28 | +0.31 | -0.37 |
| -1.20 | 14 | 15 | high | low | -0.23 | +0.36 | -0.32 |
| -1.15 | 14 | 15 | high | low | -0.18 | +0.41 | -0.27 |
| -1.10 | 15 | 15 | high | high, against the residue | -0.13 | -0.72 | -1.37 |
| -1.05 | 15 | 15 | high | high, against the residue | -0.08 | -0.67 | -1.32 |
| -1.00 | 15 | 15 | high | high, against the residue | -0.03 | -0.62 | -1.27 |
| -0.75 | 15 | 15 | high | high | +0.22 | -0.37 | -1.02 |
| -0.50 | 15 | 15 | high | high | +0.47 | -0.12 | -0.77 |
| -0.25 | 15 | 15 | high | high | +0.72 | +0.13 | -0.52 |
| 0 | 15 | 15 | high | high | +0.97 | +0.38 | -0.27 |
| +0.25 | 15 | 15 | high | high | +1.22 | +0.63 | -0.02 |
| +0.30 | 16 | 17 | low | low | -1.11 | -0.51 | -1.13 |
| +0.35 | 16 | 17 | low | low | -1.06 | -0.46 | -1.08 |
| +0.40 | 16 | 17 | low | low | -1.01 | -0.41 | -1.03 |
| +0.45 | 16 | 17 | low | low | -0.96 | -0.36 | -0.98 |
| +0.50 | 16 | 17 | low | low | -0.91 | -0.31 | -0.93 |
| +0.75 | 16 | 17 | low | low | -0.66 | -0.06 | -0.68 |
| +1.00 | 16 | 17 | low | low | -0.41 | +0.19 | -0.43 |
| +1.25 | 16 | 17 | low | low | -0.16 | +0.44 | -0.18 |
| +1.50 | 16 | 17 | low | low, against the residue | +0.09 | +0.69 | +0.07 |
| +1.55 | 16 | 17 | low | low, against the residue | +0.14 | +0.74 | +0.12 |
| +1.60 | 17 | 17 | low | high | +0.19 | -0.40 | -0.99 |
| +1.65 | 17 | 17 | low | high | +0.24 | -0.35 | -0.94 |
| +1.70 | 17 | 17 | low | high | +0.29 | -0.30 | -0.89 |
| +1.75 | 17 | 17 | low | high | +0.34 | -0.25 | -0.84 |
| +2.00 | 17 | 17 | low | high | +0.59 | -0.00 | -0.59 |
| +2.25 | 17 | 17 | low | high | +0.84 | +0.25 | -0.34 |
| +2.50 | 17 | 17 | low | high | +1.09 | +0.50 | -0.09 |
| +2.75 | 18 | 19 | high | low | -1.03 (extrapolated) | -0.44 | -1.00 |
| +3.00 | 18 | 19 | high | low | -0.78 (extrapolated) | -0.19 | -0.75 |

No run stalled. The code rises by one at each threshold, from 13 to 18, and every trimmed offset
lies within 1.5 mV in both ranges (at most 0.74 mV fast and 1.37 mV low power). Every run whose
residue opposed the entry rail by 0.18 mV or more left that rail, among them the 0.3 mV cases
(-0.28 mV at -1.25 mV forced, +0.29 mV at +1.70 mV forced).

Both bit-0 thresholds lie about 0.16 mV beyond the ideal point, each on the side that keeps the
entry rail (between -0.13 and -0.18 mV from the high rail, between +0.14 and +0.19 mV from the
low rail). The five runs with a smaller residue of the opposite sign kept the entry rail, which
raises the worst fast-range offset from the ideal half step (0.59 mV) to 0.74 mV. The MSB
threshold, whose trial starts at the code of the step before it, lies between 0.25 and 0.30 mV against an
ideal 0.22 mV, so the shift at the last bit is not a common offset of the comparator. The
thresholds of bit 1 (near -2.4 mV and +2.6 mV) were located only to 0.25 mV.

The low-power column is 0.56 to 0.71 mV below the fast column in every run of the sweep. With no
mismatch that margin is 0.13 mV at the worst point (-1.37 mV), and the mismatch samples above show
it is not enough at fast_hot.

## Failures and anomalies

- fast_hot, mismatch sample 11 of `trim_forced`: -2.39 mV in low power after a fast-range trim,
  against the 1.5 mV limit. Not met.
- fast_hot: the low-power offset sits 0.56 to 0.71 mV below the fast-range offset without
  mismatch and 0.58 mV below it on average over the 20 samples. At tt and slow_cold the
  difference is under 0.1 mV without forced offsets.
- The fast-range DAC step at fast_hot is 1.19 mV on the schematic, against 1.27 mV in the design
  notes.
- The last-bit decision keeps its entry rail for residues up to about 0.16 mV at fast_hot. This
  costs 0.15 mV of trimmed offset and is within the limit.
- The README and the dc_gain entry of `signoff/pending` give 52.9 dB at fast_hot, but the gain
  bench now reads 72.3 dB there and at least 75.6 dB at every crossing corner.
- The printed rows rail_low (slow_cold, 2.23 mV) and rail_high (fast_hot, 2.41 mV) exceed
  1.5 mV in one sample each. They have no limit.

# Records of the long runs

CI signs flushrail off at three corners (tt, slow_cold and fast_hot). The runs recorded here
cover the rest of the specification's range (VDD 3.0 to 3.6 V, -20 to 85 C, VDDD 1.08 to
1.32 V) and the trim cases that CI does not reach. They were made outside CI with the
configuration `records/crossings.toml` and the locked trim bench, on the circuits of the commit
that brought this note. Each section says whether its figures come from the extracted ota (with
the other cells as schematics) or from the ota's schematic, which carries no wire estimates now
that the layout is drawn. Each ngspice run is one thread, and the mismatch samples use the fixed
seeds 1 to 20.

An earlier set of these runs, on the circuits before the bank took its fixed share from IBIAS
and before the boosters' follower clamps were removed, found the low-power offset failing at
fast_hot. That failure and its fix are in `doc/failures.md`. The figures below are the reruns.

## Crossings

The crossing corners are the pairings of process, supply and temperature that the three CI
corners leave out. The kit's hv MOS corner file holds sf and fs as well as ss and ff. Where res,
cap and hbt are not named they are typical.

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

ss_cold_hi is also the level-shifter crossing (DR7). The run was `make crossings JOBS=5` at
commit 020f65e, which calls

```
signoff sim records/crossings.toml gain stability boost boostup settle iq system startup trim trim_forced \
    --corner ss_hot,ff_cold,ss_cold_hi,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,mos_ff_passive_wcs,mos_ss_passive_bcs \
    --samples 0 -j 5 --out build/crossings
```

on the extracted ota with the other cells as schematics. In that run the trim deck stopped at
ff_cold and the start-up deck at ss_cold_hi, fs_cold and ff_hot_lo (see the failures notes). The
four decks with the logic in d_cosim were then run again at the ten crossings on commit f6a0666,
which keeps ngspice's trtol of 1 and holds the start-up deck's RANGE high:

```
signoff sim records/crossings.toml system startup trim trim_forced --corner <the ten crossings> \
    --samples 0 -j 6 --out build/crossings_dcosim
```

The columns system, startup, trim and trim_forced come from that second run (40 runs, 4,121
CPU-s), the others from the first. The trim and trim_forced decks run without mismatch here, so
their offsets are the systematic part alone, and trim_forced runs with no forced offset.

| Corner | gain.min_db | stability.pm_deg | boost.pm_deg | boostup.start_mv | settle.fast_us | settle.lp_us | system.error_mv | startup.settle_us | trim.offset_mv | trim.lp_mv | trim_forced.offset_mv | iq.fast_ua | iq.lp_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | at least 60 | at least 60 | at least 60 | at most 10 | at most 6 | at most 40 | at most 5 | at most 50 | at most 1.5 | at most 1.5 | at most 1.5 | printed | printed |
| ss_hot | 87.9 | 75.0 | 73.1 | 0.66 | 3.08 | 17.8 | 0.33 | 10.20 | 0.32 | 0.29 | 0.32 | 114.4 | 21.8 |
| ff_cold | 101.3 | 71.8 | 69.7 | 0.61 | 3.61 | 21.1 | 0.23 | 10.12 | 0.23 | 0.19 | 0.23 | 117.5 | 22.9 |
| ss_cold_hi | 103.3 | 73.6 | 70.0 | 0.52 | 3.65 | 20.9 | 0.24 | 10.13 | 0.23 | 0.18 | 0.23 | 116.4 | 22.8 |
| ff_hot_lo | 89.6 | 73.6 | 72.9 | 0.65 | 3.05 | 17.6 | 0.32 | 10.18 | 0.32 | 0.28 | 0.32 | 115.2 | 21.9 |
| sf_cold | 105.0 | 72.6 | 69.9 | 0.54 | 3.63 | 21.0 | 0.23 | 10.13 | 0.23 | 0.19 | 0.23 | 116.8 | 22.9 |
| sf_hot | 89.8 | 74.2 | 72.9 | 0.67 | 3.07 | 17.7 | 0.32 | 10.19 | 0.32 | 0.28 | 0.32 | 114.7 | 21.8 |
| fs_cold | 104.5 | 72.7 | 69.9 | 0.53 | 3.63 | 21.0 | 0.23 | 10.13 | 0.23 | 0.19 | 0.23 | 117.0 | 22.9 |
| fs_hot | 87.4 | 74.2 | 73.2 | 0.65 | 3.07 | 17.7 | 0.33 | 10.19 | 0.32 | 0.29 | 0.32 | 114.9 | 21.8 |
| mos_ff_passive_wcs | 99.8 | 72.8 | 71.3 | 0.60 | 3.32 | 19.0 | 0.27 | 10.15 | 0.27 | 0.23 | 0.27 | 116.2 | 22.3 |
| mos_ss_passive_bcs | 97.8 | 74.4 | 71.6 | 0.58 | 3.36 | 19.1 | 0.28 | 10.16 | 0.27 | 0.24 | 0.27 | 115.3 | 22.2 |

Every figure meets its limit at every crossing corner, and every run of the four d_cosim decks
went through. The iq limits (130 uA and 25 uA) apply at tt and 3.3 V only, and the crossing
figures are printed for reference. The hot corners give the lowest gain (87.4 dB at fs_hot), the
cold corners at 3.6 V the slowest settling (3.65 us at ss_cold_hi and 21.1 us at ff_cold) and the
lowest phase margins (71.8 deg at ff_cold, 69.7 deg for the boosters). Against the run of commit
44be478, which ran the ota's schematic with the booster clamps in and read the phase margin by
voltage injection alone, the gain rose by 7 to 10 dB at the hot corners and the phase margins fell
by 5 to 6 degrees, as the clamps' removal and double injection moved them at the three CI corners
(R4.2, R4.3).

## Trim over mismatch at slow_cold and fast_hot

The trim bench calibrates at VDD/2 in the fast range and then reads the offset at VDD/2 in the
fast range, at the two rails, and at VDD/2 again after RANGE falls (low power). CI runs its 20
samples at tt and, for the row offset_trimmed_lp, at fast_hot. The 20 samples at slow_cold are a
make target,

```
make trim-slow-cold JOBS=2
```

which ran `signoff sim signoff/flushrail.toml trim --corner slow_cold --samples 20` at commit
f6a0666 (2,193 CPU-s with two other jobs on the machine). The fast_hot samples below are those of
the clean-clone `.ci/run` of commit 18e26cf, whose decks are the same. Both sets come from the
extracted ota. Offsets are signed (column minus input), in mV. The channel's split from the bank
changed the order in which ngspice draws each device's mismatch, so seed N is not the die that
seed N was before commit ac727b8, and these tables replace the samples of commit 44be478.

slow_cold:

| Sample (seed) | Fast | Low power | Untrimmed | At 0.3 V | At VDD - 0.3 V |
|---|---|---|---|---|---|
| 1 | -0.01 | -0.14 | -0.71 | +0.93 | -0.11 |
| 2 | -0.28 | -0.17 | -0.28 | -0.16 | -0.25 |
| 3 | -0.13 | -0.10 | -0.13 | +0.62 | -0.26 |
| 4 | -0.31 | -0.36 | -0.99 | -0.60 | -0.23 |
| 5 | +0.05 | +0.15 | +0.05 | +0.67 | -0.02 |
| 6 | +0.12 | +0.13 | -0.63 | -1.02 | +0.31 |
| 7 | +0.05 | +0.31 | +0.78 | -0.49 | +0.13 |
| 8 | -0.41 | -0.51 | -1.11 | -0.20 | -0.46 |
| 9 | +0.29 | +0.07 | -1.23 | +1.03 | +0.19 |
| 10 | -0.16 | -0.58 | -2.50 | +0.20 | -0.16 |
| 11 | +0.24 | +0.35 | +0.24 | +0.29 | +0.19 |
| 12 | -0.22 | +0.07 | +0.59 | -0.72 | -0.12 |
| 13 | -0.15 | +0.12 | +0.62 | -0.76 | -0.06 |
| 14 | +0.42 | +0.54 | +0.42 | +0.89 | +0.34 |
| 15 | +0.22 | +0.19 | -0.47 | +0.07 | +0.26 |
| 16 | -0.41 | -0.42 | -1.11 | -1.01 | -0.35 |
| 17 | +0.07 | +0.03 | -0.71 | +0.14 | +0.00 |
| 18 | -0.31 | -0.54 | -1.94 | +0.80 | -0.46 |
| 19 | -0.13 | -0.18 | -0.88 | +0.18 | -0.24 |
| 20 | +0.37 | +0.37 | -0.40 | -0.81 | +0.53 |

fast_hot:

| Sample (seed) | Fast | Low power | Untrimmed | At 0.3 V | At VDD - 0.3 V |
|---|---|---|---|---|---|
| 1 | -0.01 | +0.28 | -0.01 | -0.00 | -0.93 |
| 2 | -0.38 | -0.36 | -0.38 | -0.40 | -0.40 |
| 3 | +0.46 | +0.66 | +0.46 | +0.46 | -0.45 |
| 4 | -0.60 | -0.61 | -1.67 | -0.56 | -0.18 |
| 5 | +0.52 | +0.79 | +0.52 | +0.53 | -0.22 |
| 6 | +0.11 | -0.05 | -2.26 | +0.16 | +1.37 |
| 7 | +0.19 | +0.26 | +0.19 | +0.18 | +0.66 |
| 8 | -0.09 | -0.26 | -1.18 | -0.11 | -0.41 |
| 9 | +0.38 | +0.29 | -0.78 | +0.34 | -0.52 |
| 10 | -0.48 | -0.93 | -2.78 | -0.46 | -0.63 |
| 11 | +0.12 | +0.21 | +0.12 | +0.10 | -0.01 |
| 12 | -0.03 | +0.15 | -0.03 | -0.04 | +0.46 |
| 13 | -0.13 | +0.01 | -0.13 | -0.11 | +0.50 |
| 14 | +0.77 | +1.06 | +0.77 | +0.76 | +0.14 |
| 15 | +0.01 | -0.04 | -1.05 | +0.05 | +0.30 |
| 16 | +0.16 | -0.07 | -2.05 | +0.16 | +0.60 |
| 17 | +0.30 | +0.19 | -0.91 | +0.26 | +0.03 |
| 18 | -0.08 | -0.08 | -1.33 | -0.06 | -1.20 |
| 19 | +0.18 | +0.09 | -0.96 | +0.20 | -0.26 |
| 20 | -0.56 | -0.77 | -1.73 | -0.61 | +0.62 |

| Corner | Worst fast | Worst low power | Limit | Worst untrimmed | Worst at 0.3 V | Worst at VDD - 0.3 V |
|---|---|---|---|---|---|---|
| slow_cold | 0.42 mV (sample 14) | 0.58 mV (sample 10) | 1.5 mV | 2.50 mV | 1.03 mV | 0.53 mV |
| fast_hot | 0.77 mV (sample 14) | 1.06 mV (sample 14) | 1.5 mV | 2.78 mV | 0.76 mV | 1.37 mV |

Both ranges hold the 1.5 mV limit at both corners. The offsets at the rails, where one pair
carries the whole tail, are printed only. They are largest on the pair that does not carry the
tail at VDD/2 at that corner: the PMOS pair at 0.3 V at slow_cold, the NMOS pair at VDD - 0.3 V
at fast_hot. The largest low-power offset, 1.06 mV at fast_hot (sample 14), is 0.29 mV above that
sample's fast-range offset, the kind of shift between the ranges that the records of the pair
crossover below show at slow_cold.

## Pair crossover at slow_cold

These runs were made at commit 44be478 and were not repeated on the circuit of this note. Since
then the boosters' clamps were removed (commit 7429d88), the channel
was split from the bank with its own switch reference, and the d_cosim decks moved from trtol 1 to
xtrtol=4 and back to 1 (see the failures notes). The crossing run and the trim samples above were
repeated on today's circuit.

At slow_cold the NMOS pair carries most of the tail at VDD/2, and at tt the PMOS pair does.
`trim_forced` shifts the threshold of one device of each pair (pair_p on the PMOS device at INP,
pair_n on the NMOS device at INP), trims in the fast range and reads both ranges. The shifts are
made by the devices' schematic names, so these runs use the ota's schematic (without wire
estimates, which left it when the layout came in). A positive pair_p and a negative pair_n move
the code the same way, so the two pairs' offsets oppose each other in input-referred terms when
pair_p and pair_n have the same sign.

```
signoff sim records/crossings.toml trim_forced --schematic --corner slow_cold --samples 0 \
    --at pair_p=3m,-3m --at pair_n=-3m,3m -j 4 --out build/rec_pair_slow_cold
signoff sim records/crossings.toml trim_forced --schematic --corner tt,slow_cold --samples 0 -j 4 --out build/rec_pair_nominal
```

| Corner | pair_p | pair_n | Pairs | Code | Fast (mV) | Low power (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | | 15 | +0.29 | +0.26 |
| slow_cold | 0 | 0 | | 15 | +0.21 | +0.16 |
| slow_cold | +3m | -3m | agree | 19 | +0.12 | +0.61 |
| slow_cold | -3m | +3m | agree | 11 | +0.29 | -0.28 |
| slow_cold | +3m | +3m | oppose | 12 | +0.32 | -0.47 |
| slow_cold | -3m | -3m | oppose | 18 | +0.04 | +0.76 |

Every offset stays within 1.5 mV in both ranges. The largest is 0.76 mV, in low power with the
pairs opposing. The low-power reading moves from the fast one by 0.49 to 0.79 mV in these runs,
more the further the code lies from mid-code (codes 11 to 19), against 0.05 mV with no shift.
So the trim step and the pairs' shares of the tail differ a little between the ranges at this
corner, and a code far from mid-code carries that difference into low power.

## DR9 sweep at fast_hot

DR9 is the case where the last bit is entered from a rail with a small residue of the other sign,
and a railed booster could hold the comparator. `trim_forced` was run without mismatch at
fast_hot with the forced input offset swept over -3 to +3 mV, at 0.5 mV spacing with two more
points placed about 0.3 mV beyond the two decision thresholds that the sweep crosses near the
middle of the range, at commit f6a0666 on the extracted ota (1,600 CPU-s):

```
signoff sim records/crossings.toml trim_forced --corner fast_hot --samples 0 \
    --at offset=-3m,-2.5m,-2m,-1.5m,-1.25m,-1m,-0.5m,0,0.5m,1m,1.5m,1.75m,2m,2.5m,3m -j 3 --out build/rec_dr9_fast_hot
```

The rail that the last bit is entered from is the result of bit 1, read from the code (bit 1 set
means AOUT entered the last trial at the high rail), and bit 0 gives the rail where it ended.
Within a code the trimmed offset follows the forced offset one to one. The zero points of codes
14, 15, 16 and 17 lie at -1.49, -0.31, +0.88 and +2.06 mV, so the step at fast_hot is 1.18 mV
on the extracted core, and the ideal thresholds of the last trials lie at -0.90 mV (14 against
15) and +1.47 mV (16 against 17).

| Forced offset (mV) | Code | Entered from | Left at | Fast (mV) | Low power (mV) |
|---|---|---|---|---|---|
| -3.00 | 13 | low | high | -0.33 | -0.51 |
| -2.50 | 13 | low | high | +0.17 | -0.01 |
| -2.00 | 14 | high | low | -0.51 | -0.63 |
| -1.50 | 14 | high | low | -0.01 | -0.13 |
| -1.25 | 14 | high | low | +0.24 | +0.12 |
| -1.00 | 15 | high | high | -0.69 | -0.75 |
| -0.50 | 15 | high | high | -0.19 | -0.25 |
| +0.00 | 15 | high | high | +0.31 | +0.25 |
| +0.50 | 16 | low | low | -0.38 | -0.37 |
| +1.00 | 16 | low | low | +0.12 | +0.13 |
| +1.50 | 16 | low | low | +0.62 | +0.63 |
| +1.75 | 17 | low | high | -0.31 | -0.24 |
| +2.00 | 17 | low | high | -0.06 | +0.01 |
| +2.50 | 17 | low | high | +0.44 | +0.51 |
| +3.00 | 18 | high | low | -0.24 | -0.11 |

No run stalled. The code rises by one at each threshold, from 13 to 18, and every trimmed offset
lies within 0.69 mV in the fast range and 0.75 mV in low power. The two runs placed for DR9 left
their entry rail as they should: at -1.25 mV the last bit was entered from the high rail with a
residue of about 0.35 mV toward the low one and ended low, and at +1.75 mV it was entered from the
low rail with a residue of about 0.28 mV toward the high one and ended high. The runs at -1.00 and
+1.50 mV, with residues of 0.10 and 0.03 mV against their entry rail, kept the entry rail, which gives
the largest trimmed offsets of the sweep (0.69 and 0.62 mV) and stays within the 1.5 mV limit.
The low-power reading lies within 0.18 mV of the fast one in every run. Against the sweep of
commit 44be478, with the booster clamps in, every code is the same and every offset within
0.04 mV.

## Failures and anomalies

- None of the reruns above misses a limit.
- The first crossing run stopped the trim deck at ff_cold and the start-up deck at three corners,
  and the first trim run at slow_cold stopped sample 14. Those stops and their fixes are in the
  failures notes, and every figure above comes from runs that went through.
- The fast-range trim step at fast_hot is 1.18 mV on the extracted ota (DR9 sweep), against the
  1.27 mV that the design notes give from operating points of the first cut.
- The last-bit decision keeps its entry rail for residues under about 0.1 mV at fast_hot, which
  gives the sweep's largest trimmed offset (0.69 mV), within the limit.
- At slow_cold a code far from mid-code carried 0.5 to 0.8 mV of difference into low power in the
  pair-crossover runs of commit 44be478, within the limit.

## Model record: offset spread over mismatch

`make model-record` runs the model bench at tt on the extracted ota for the block parameters,
then 200 seeded mismatch samples (seeds 1 to 200, two at a time) of `benches/model_offset.sp`
through `records/model.toml`. Each sample reads each pair's offset at the rail where it works
alone, the offset at VDD/2, and the DAC's group currents. The model takes every sample's own pair
offsets and group DACs through the search, then draws 10,000 cases (numpy seed 1) from the
spreads fitted to the 200 samples and takes each through the search with its half step and the
search's noise. The record compares both with the trim bench's 20 samples of a signoff run, named
by TRIM_RUN. It was run as

```
TRIM_RUN=<clean clone of 18e26cf>/build/signoff/flushrail make model-record
```

on commit 18e26cf's circuit and decks, against the trim samples of the clean-clone `.ci/run` of
the same commit. The record took 2,076 CPU-s (`/usr/bin/time`), of which the model bench took
251 CPU-s and the 200 samples 1,820 CPU-s, 9.1 CPU-s a sample, since the offset deck is a DC
sweep. The summary is written to `build/model_record/summary.txt`, with every sample's readings
and search in `dies.txt` and the draws beside it. All figures are from the extracted ota with the
other cells as schematics: transistor figures from ngspice, model figures from the behavioural
model with its parameters from the same run.

ngspice draws every device's mismatch from one stream, seeded by the sample's number, in netlist
order. The offset deck therefore places the logic's 24 output inverters, the FAST shifter, the
bank, the channel's nine shifters and its switch reference ahead of its DAC and ota, in the trim
bench's order, idle where they are not used. Sample N of the deck then holds the same bank, DAC
and ota as sample N of the trim bench. The record checks it from the untrimmed offset at VDD/2,
which both read at mid-code. Over seeds 1 to 20 the two differ by 0.000 mV rms against a σ of
0.975 mV, so the comparison below is die by die.

A record at commit 2c3de56 took the same 200 samples of the circuit before the channel was split
out (σ 0.811 and 0.877 mV, correlation +0.324), and one at commit 04b2eb0 took 20 samples of
other dies than the trim bench's (correlation +0.72, σ at VDD - 0.3 V 0.699 mV against the
transistors' 0.939 mV). The split changed the order of the draws, so the dies below are others
again, and these figures replace both.

| Parameter | Value |
|---|---|
| Gm at 0.3 V, VDD/2, VDD - 0.3 V (fast range) | 372.0, 372.8, 435.8 uS |
| NMOS pair's share of Gm at VDD/2 | 0.0017 |
| DAC unit | 185.8 nA (sample mean), σ 1.37% a unit, 5.00% common to the bank |
| V_os_n | +0.110 mV mean, σ 0.965 mV (0.879 to 1.070 mV) |
| V_os_p | +0.055 mV mean, σ 1.021 mV (0.930 to 1.132 mV) |
| Correlation of V_os_n and V_os_p | +0.498 (+0.386 to +0.595) |
| Offset at VDD/2 rebuilt from the rails, against the 200 samples | 0.055 mV rms |
| Search noise | 3.9 uV rms each decision, 13.2 uV rms held over a search, estimates from .noise |

The intervals are 95% intervals: σ from the chi-square law with 199 degrees of freedom, the
correlation through Fisher's z, and shares beyond 1.5 mV from Wilson's score interval.

| Offset (mV) | Cases | Mean | σ (95% interval) | Worst | Beyond 1.5 mV (95% interval) |
|---|---|---|---|---|---|
| VDD/2, mid-code, offset deck | 200 samples | -0.695 | 1.025 (0.933 to 1.136) | 3.347 | 24.0% (18.6 to 30.4%) |
| VDD/2, mid-code, model | 10,000 draws | -0.687 | 1.020 (1.006 to 1.034) | 4.953 | 22.5% (21.7 to 23.3%) |
| VDD/2 after the trim, model | 200 samples | -0.004 | 0.297 (0.270 to 0.329) | 0.525 | 0% (0 to 1.9%) |
| VDD/2 after the trim, model | 10,000 draws | -0.002 | 0.291 (0.287 to 0.295) | 0.705 | 0% (0 to 0.04%) |
| 0.3 V after the trim, model | 10,000 draws | -0.002 | 0.292 (0.288 to 0.296) | 0.709 | 0% (0 to 0.04%) |
| VDD - 0.3 V after the trim, model | 200 samples | +0.059 | 0.952 (0.867 to 1.055) | 2.346 | 11.5% (7.8 to 16.7%) |
| VDD - 0.3 V after the trim, model | 10,000 draws | +0.070 | 0.948 (0.935 to 0.962) | 3.421 | 11.4% (10.8 to 12.1%) |

The codes found run from 12 to 18 on the samples and from 11 to 19 over the draws, and none
saturated. No draw misses the 1.5 mV limit after the trim at VDD/2. At VDD - 0.3 V, where the
NMOS pair's offset is untrimmed, 11.4% of the draws lie beyond 1.5 mV. That offset is printed by
the specification and has no limit. Its σ hangs on the pair correlation: with the correlation at
the ends of its interval the same draws give 1.044 mV (+0.386) and 0.859 mV (+0.595). The search
noise moves none of these figures: with the earlier estimate (11.2 uV rms each decision) or with
no noise the σ after the trim stays 0.291 mV at VDD/2 and 0.948 mV at VDD - 0.3 V.

| Offset (mV) | Trim bench, 20 samples: mean, σ (95% interval), worst | Model on the same seeds: mean, σ, worst | rms difference, die by die | Correlation |
|---|---|---|---|---|
| VDD/2, mid-code | -0.620, 0.975 (0.741 to 1.424), 2.560 | -0.620, 0.975, 2.560 (offset deck) | 0.000 | +1.000 |
| VDD/2 after the trim | +0.151, 0.245 (0.186 to 0.358), 0.611 | -0.013, 0.266, 0.480 | 0.408 | -0.124 |
| 0.3 V after the trim | +0.150, 0.246 (0.187 to 0.359), 0.620 | -0.013, 0.266, 0.481 | 0.415 | -0.166 |
| VDD - 0.3 V after the trim | +0.077, 0.683 (0.520 to 0.998), 1.431 | -0.062, 0.774, 1.494 | 0.355 | +0.902 |

The spreads agree within their intervals, and none of the 20 transistor samples lies beyond
1.5 mV at VDD - 0.3 V, a share of 0 to 16.1% (Wilson), which contains the model's 11.4%. Die by
die they agree less than in the record of 2c3de56. On four of the 20 dies (seeds 3, 4, 5 and 10)
the logic's search on transistors ends one code from the model's, and those dies set most of the
0.41 mV rms difference at VDD/2. On seeds 3 and 5 the transistors kept mid-code with +0.57 and
+0.61 mV left, 0.07 and 0.11 mV beyond half a step (0.497 mV), where the model took the next code.
On seeds 4 and 10 the transistors ended at +0.39 and +0.42 mV where the model went one code
further. In each case the transistors stopped at the lower code, as if the comparator read its
input about 0.1 mV lower than the model takes it, which also leaves the transistors' mean after
the trim at +0.151 mV against the model's -0.013 mV. The model has no term for such a difference between the
comparator's decision in calibration and the drive loop's offset, and it was not traced further.
On the other 16 dies the two agree within 0.14 mV.

The record also takes every draw across the input range, with each pair's share of Gm from the
ota's common-mode sweep in the same model-bench run (0.1 V steps, fast range). The table keeps
the levels where the share moves. Below 1.7 V and above 2.2 V the figures stay within the rows
shown.

| Input (V) | NMOS share of Gm | Mean (mV) | σ (mV) | Worst (mV) | Beyond 1.5 mV |
|---|---|---|---|---|---|
| 0.30 | 0.000 | -0.002 | 0.292 | 0.709 | 0.00% |
| 1.70 | 0.003 | -0.002 | 0.291 | 0.703 | 0.00% |
| 1.80 | 0.039 | +0.002 | 0.287 | 0.678 | 0.00% |
| 1.90 | 0.312 | +0.024 | 0.369 | 1.407 | 0.00% |
| 2.00 | 0.814 | +0.058 | 0.775 | 2.877 | 5.29% |
| 2.10 | 0.981 | +0.068 | 0.942 | 3.393 | 11.30% |
| 2.20 | 0.998 | +0.069 | 0.958 | 3.454 | 11.80% |
| 3.00 | 1.000 | +0.070 | 0.948 | 3.421 | 11.41% |

The trim holds wherever the PMOS pair works, which at tt is the whole range up to about 1.8 V.
Above 2.1 V the NMOS pair's untrimmed offset sets the figure. This part of the record has only
the trim bench's three levels to compare with on transistors.

## Bench CPU time

CI's whole `.ci/run` on a clean clone must stay under 150 CPU-minutes (user plus system). The trim
bench sets most of it, with 20 mismatch samples at tt and 20 at fast_hot. The figures below are
the CPU seconds of one `signoff sim` call around one bench,

```
/usr/bin/time -f '%U %S' signoff sim signoff/flushrail.toml BENCH --corner tt --out build/bn_BENCH
```

with `--samples 2 -j 1` for trim and `--at offset=-1.25m,1.75m -j 1` for trim_forced, divided by
the number of runs. "Before" is commit a8b4c24 and "after" the decks of commit cafee7d. Every run
simulates the extracted ota (its cells.spice begins "extracted by Magic") with the other cells as
schematics, on one ngspice thread. Other jobs shared the machine, which moves the CPU time of
one deck by about 10% between runs, so the accepted time points are given as well.

The benches changed as follows (the d_cosim decks have since gone back to trtol 1, see the
section on the channel as a cell below):

- settle takes steps of up to 50 ns (`tran 50n 144u`) in place of 10 ns.
- thd reads one whole period from 25 us (`tran 20n 125u 20u 100n`) in place of two from 100 us,
  at the same 100 ns step.
- trim, trim_forced, system and startup clock the logic with 20 ns edges in place of 2 ns. Each
  edge brings two breakpoints, after which ngspice restarts near 0.1 ns and at most doubles its
  step, so an edge costs about 20 time points either way. The slower edges save about 6%.
- settle, thd, trim, trim_forced, system and startup use KLU in place of ngspice's default
  solver. `ngspice -b` on the deck of trim's sample 1 at tt, cut to its first 40 us, took 36.6
  CPU-s on KLU against 47.3, with the same time points and the column error within 10 nV. boostup does not converge on KLU (see the
  failures notes) and keeps the default solver.
- trim, trim_forced, system and startup run at xtrtol=4 in place of 2, with 16 to 19% fewer time
  points. Each deck's comment gives the check against xtrtol=2.
- settle saves gbp and trim_forced saves gbn, for the stretch rows booster_gate_top and
  booster_gate_bottom. No other node was added.

| Bench | CPU-s a run, before | After | Time points, before | After |
|---|---|---|---|---|
| settle (three codes) | 462.5 | 141.3 | 44,033 | 9,933 |
| thd | 61.6 | 31.9 | | |
| trim, a sample at tt | 146.2 | 104.9 | 8,351 | 6,364 |
| trim, a sample at fast_hot | 145.3 (b50b4fa) | 99.5 | 7,719 (b50b4fa) | 6,434 |
| trim_forced, a run at fast_hot | 108.3 (xtrtol=2) | 102.4 | 7,020 and 7,219 (xtrtol=2) | 5,862 and 6,053 |
| trim_forced, a run at tt | 114.8 (b50b4fa) | 97.9 (`-j 2`) | 7,132 and 7,358 (b50b4fa) | 5,828 and 6,056 |
| system | 188.6 | 119.8 (mean of tt, slow_cold, fast_hot) | 8,620 | 6,634 |
| startup | 132.2 | 91.4 (mean of tt, slow_cold, fast_hot) | 5,715 | 4,477 |
| boostup | 31.8 (200 ns largest step) | 47.2 (`tran 40n 60u`, mean of tt, slow_cold, fast_hot; see the failures notes) | 651 | not counted |

The model bench grew with its transistor steps at three codes and its charge deck (375 CPU-s at
tt at commit a5bc354, 380 at c65d0d6). Its settling and charge decks then moved to KLU, and the
whole bench took 268.6 CPU-s at tt (`signoff sim signoff/flushrail.toml model --corner tt`, the
merge of the search-noise change with KLU in both decks, run alone). Every settling time that it
prints agreed with the c65d0d6 run to the digits tabled under Behavioural model in
`doc/design.md` (model_settle_fast 5.54%, model_settle_lp 6.28%).

trim at fast_hot and trim_forced were not run at a8b4c24. The "before" of trim at fast_hot is
commit b50b4fa, which already had KLU and the 20 ns edges, and that of trim_forced is the final
deck at xtrtol=2. thd stores its record from tstart only, so its time points are not compared.

The figures moved as follows (tt unless named):

| Figure | Before | After |
|---|---|---|
| settle.fast_us | 3.354 us | 3.344 us |
| settle.lp_us | 19.100 us | 19.099 us |
| settle, largest move of one edge (down_fast_31_us) | 2.434 us | 2.418 us |
| thd.thd_dbc | -71.698 dBc | -71.698 dBc |
| trim, sample 1: offset_mv, lp_mv, untrimmed_mv, rail_low_mv, rail_high_mv | 0.308, 0.598, 1.329, 0.285, 1.105 mV | the same |
| trim, sample 2: the same figures | 0.0064, 0.278, 0.986, 0.0107, 1.405 mV | the same |
| trim at fast_hot, samples 1 and 2: offset_mv and lp_mv (before at b50b4fa) | 0.037 and 0.243, 0.301 and 0.101 mV | the same |
| trim_forced at fast_hot, -1.25 mV and +1.75 mV: code, offset_mv, lp_mv (before at xtrtol=2) | 14, 0.237, 0.124; 17, 0.307, 0.238 mV | the same |
| trim_forced at tt, the same figures (before at b50b4fa) | 14, 0.015, 0.104; 17, 0.032, 0.169 mV | the same |
| system.error_mv | 0.2733 mV | 0.2733 mV |
| system.error_mv at slow_cold and fast_hot (before at b50b4fa) | 0.2353 and 0.3106 mV | 0.2353 and 0.3105 mV |
| startup.settle_us | 10.141 us | 10.141 us |

Every trim offset agrees within 3 nV. The settling times move by less than 20 ns, and the two
judged figures by 10 ns or less. The forced-offset runs found the codes of the DR9 sweep above (14
and 17), with low-power offsets of +0.12 and -0.24 mV against +0.16 and -0.20 mV there. Their gbn
reached 1.441 and 1.461 V at the end of the railed trials, against 0.784 V in drive. In settle, gbp
fell to 0.870 V on the rising steps at code 0 at tt, 0.397 V at slow_cold and 1.215 V at fast_hot
(booster_gate_top, commit cafee7d, `--corner slow_cold,fast_hot -j 2` for the last two).

### The channel as a cell, and the d_cosim decks back at trtol 1

The clean-clone `.ci/run` of commit 18e26cf changed the decks as follows against commit 5142643:

- The trim, trim_forced, system and start-up decks keep ngspice's trtol of 1 for decks with
  XSPICE devices instead of xtrtol=4, because at 2, 3 and 4 runs at -20 C stopped with 'timestep
  too small' (see the failures notes). A trim sample at slow_cold took 107.8 CPU-s at trtol 1
  against 97.9 at xtrtol=2 (sample 3, run alone), and xtrtol=4 had saved a further 16 to 19% of
  the time points.
- The start-up deck runs from cold in three supply orders and a reset (370 us against 270 us),
  with IBIAS from a cascoded PMOS reference mirror on VDD.
- The stability and ota loop decks sweep from 1 mHz for the loop-gain sign check (about 40 CPU-s
  more a stability run at tt, commit ec0c1cd).
- The swing bench is new, and the flow bench routes cal_sar at one and at eight channels (59.0
  and 83.8 CPU-s, commit 42249b4, against 61.7 for the one channel before).

The table gives each bench's share of that run, summed over its run folders as the span from
the first file that signoff writes to the last, with the clean-clone run of 04b2eb0 beside it,
whose decks commit 5142643 carries (the fourth review's run of 5142643 took 134.9 CPU-minutes on
another host, and the same decks took 110.8 to 144.6 on the hosts of earlier runs).

| Bench | Runs | Seconds, 18e26cf | Seconds, 04b2eb0 |
|---|---|---|---|
| trim | 20 at tt, 20 at fast_hot | 4,616 | 3,339 |
| model | 3 | 739 | 728 |
| stability | 3 | 399 | 448 |
| system | 3 | 354 | 257 |
| settle | 3 | 311 | 353 |
| startup | 3 | 290 | 198 |
| trim_forced | 2 at fast_hot | 229 | 158 |
| flow | 1, at one and eight channels | 156 | 61 |
| boostup | 3 | 132 | 366 (at a 10 ns step) |
| boost | 3 | 126 | 135 |
| swing | 3 | 121 | |
| gain | 3 | 100 | 121 |
| thd | 3 | 53 | 58 |
| iq | 3 | 33 | 37 |
| model_bias | 3 | 23 | 22 |
| logic | 1, at one and eight channels | 8 | 2 |
| Sum | | 7,690 | 6,283 |

The whole run ended in SIGNOFF PASS for both configurations in 1,175.9 s (19.6 minutes) on 8
cores and took 7,906.1 s of user and 81.8 s of system time, 133.1 CPU-minutes, against the 150
that the single channel may take. On 2 cores that is about 67 minutes. The planted faults took
86 s of signoff's own timing. A second clean-clone run, on commit 7806a03 after the swing deck
came to sweep from VDD/2 out to each rail, ended in SIGNOFF PASS for both configurations in
1,130.9 s and 7,781.7 s of user and 78.6 s of system time, 131.0 CPU-minutes, with every row the
same to the digits printed but the two swing rows (0.1628 V against 0.1624 V and 0.1457 V against
0.1456 V at tt).

### Rows against the run before the channel became a cell

The rows of the 18e26cf run against those of the clean-clone runs of 04b2eb0 and 73f641d, whose
figures were the same to the digits printed and which commit 5142643 carries unchanged:

| Row | Before | 18e26cf | Why it moved |
|---|---|---|---|
| settle_fast, settle_lp | 3.69 us, 21.3 us | 3.69 us, 21.3 us | |
| phase_margin | 72.8 deg | 72.8 deg | the sweep from 1 mHz moves single cases by 0.002 deg at most |
| dc_gain | 88.6 dB | 88.6 dB | |
| thd | -69.7 dBc | -69.7 dBc | |
| iq_fast, iq_lp (tt) | 115.2 uA, 21.7 uA | 115.7 uA, 22.2 uA | the channel's own switch reference adds its 0.5 uA leg |
| offset_trimmed (tt) | 0.44 mV | 0.61 mV | other dies: the split reorders the mismatch draws |
| offset_trimmed_lp | 0.96 mV | 1.06 mV | other dies |
| offset_untrimmed | 2.85 mV (tt) | 2.56 mV (tt), 2.78 mV (fast_hot) | other dies |
| offset_forced_lp | 0.24 mV | 0.24 mV | no mismatch in that deck |
| function_tt, function | 0.27 mV, 0.31 mV | 0.27 mV, 0.31 mV | |
| startup | 10.2 us | 10.2 us | the new cases settle as fast as the old ones |
| booster_pm, booster_start | 70.5 deg, 0.67 mV | 70.5 deg, 0.67 mV | |
| model_settle_fast, model_settle_lp | 6.6%, 6.4% | 6.5%, 6.4% | under 0.1 point at slow_cold, not traced |
| model_tail_fast | 32.2 to 33.0 uA | 32.2 to 33.0 uA | |
| flow_slack_slow, flow_slack_fast | 0.31 ns, 0.10 ns | 0.32 ns, 0.10 ns | synthesis of the parameterised RTL took one buf_16 for two buf_8 |
| ota_pm_10p | 80.1 deg | 80.1 deg | |

Only iq moved by more than the benches' own noise, and by the leg that the channel's own switch
reference was planned to add. The trim figures are those of other dies, within the spread of
20 samples.

### Estimate for CI

The estimate takes every bench at each corner of its rows, with 20 samples where a row has
samples, the two forced offsets of trim_forced, and each planted fault's row again at every
corner of that row. Where a bench was measured at tt alone, its tt figure stands for the other
corners.

| Part | Runs | CPU-s |
|---|---|---|
| trim | 20 at tt (104.9 s), 20 at fast_hot (99.5 s) | 4,088 |
| trim_forced | 2 at fast_hot | 205 |
| settle | 3, measured at each corner | 455 |
| system | 3, measured at each corner | 360 |
| startup | 3, measured at each corner | 274 |
| thd | 3, measured at each corner | 83 |
| boostup | 3, and 3 for the swapped-booster fault | 191 |
| stability, gain, iq, boost, logic, flow | one call at tt took 345.7 s; three times that, although logic and flow run once | 1,037 |
| iq and logic again for their faults | 2, estimated | 40 |
| model | 3, not run here; its time in the last clean-clone CI run, before commit 7629619 | 270 |
| `pytest -q tests` | 1 | 18 |
| ota configuration, kit rules, two gds rebuilds and the installs | not run, an allowance | 600 |
| Total | | 7,621 (127.0 CPU-minutes) |

The benches measured here make up 6,711 s of it, and trim alone 4,088 s. The ota configuration
was not run, and its allowance is a guess, so the total is an estimate. It lies 23 minutes
under the limit.

The figures above come from runs with one or two ngspice processes of ours on the machine. Six
trim samples at fast_hot on two cores (`--samples 6 -j 2`, commit cafee7d) took 110.3 CPU-s a
sample against 99.5 on one, so a run's CPU time rises by about 10% when runs share the cores, as
they do in CI. With every run 10% dearer the total would be 140 CPU-minutes. Those six samples
also show the final trim deck running on KLU at xtrtol=4 without a stop, with trimmed offsets of
0.04 to 0.48 mV in the fast range and 0.09 to 0.51 mV in low power.

### The clean-clone CI run

`HOME=$(mktemp -d) CI=true /usr/bin/time bash .ci/run` on a clean clone of commit 04b2eb0, on 8
cores, ended in SIGNOFF PASS for both configurations in 1,095.6 s (18.3 minutes) and took
6,669.0 s of user and 66.1 s of system time, 112.3 CPU-minutes in all. On 2 cores that is about
56 minutes. The run before it, at commit 8a046e5, took 120.0 CPU-minutes and failed, because the
booster start-up deck stopped at fast_hot (see the failures notes).

The table gives each bench's share of the run. signoff does not time its runs, so each figure is
the sum over the bench's run folders of the span from the first file that signoff writes to the
last one, which is close to CPU time because every run is one ngspice thread and the 8 cores
were full for most of the run. The planted faults took 211 s of signoff's own timing on top.

| Bench | Runs | Seconds |
|---|---|---|
| trim | 20 at tt, 20 at fast_hot | 3,339 |
| model | 3 | 728 |
| stability | 3 | 448 |
| boostup | 3 | 366 |
| settle | 3 | 353 |
| system | 3 | 257 |
| startup | 3 | 198 |
| trim_forced | 2 at fast_hot | 158 |
| boost | 3 | 135 |
| gain | 3 | 121 |
| flow | 1 | 61 |
| thd | 3 | 58 |
| iq | 3 | 37 |
| model_bias | 3 | 22 |
| logic | 1 | 2 |
| Sum | | 6,283 |

The same `.ci/run` on a clean clone of commit d8459e6, whose decks and scripts are those of
04b2eb0 but for a renamed variable in the plot script, ended in SIGNOFF PASS as well, in 1,448.4 s
and 8,596.0 s of user and 78.4 s of system time, 144.6 CPU-minutes. Every bench's span in its
run folders was 10% to 70% longer than in the 04b2eb0 run (trim 4,339 s against 3,339, model 898
against 728, a sum of 8,006 s against 6,283), with no other job of ours on the machine, so the
CPU time of one and the same run moves by about a quarter with the host. The booster start-up
deck then went from a 10 ns to a 40 ns step, which takes about 540 CPU-s off the bench and its
fault check together (see the failures notes).

The clean-clone `.ci/run` of commit 73f641d, with that deck, ended in SIGNOFF PASS for both
configurations in 980.5 s (16.3 minutes) and took 6,582.9 s of user and 65.7 s of system time,
110.8 CPU-minutes. Every row's figure was the same as in the 04b2eb0 run to the digits printed.

# flushrail: column buffer with trimmed offset

flushrail is one channel of the column driver of a segment and micro-LCD panel. A rail-to-rail
unity-gain buffer copies the gamma voltage VIN onto a 30 pF column and settles a full-swing step
within 6 us from 130 uA, or within 40 us from 25 uA in its low-power range. Its offset is trimmed
once, at mid-supply, by a 5-bit current DAC that the on-chip search logic sets while the buffer
runs open loop as its own comparator. The analog part uses the thick-oxide sg13_hv devices of IHP
SG13G2 on VDD, and the logic runs on the kit's 1.2 V standard cells on VDDD.

- Single-stage folded cascode with complementary input pairs and current splitting
- The column is the compensation, stable from 10 pF to 100 pF with 76 degrees or more
- Regulated output cascodes, 80 dB open-loop gain or more from 0.3 V to VDD - 0.3 V
- Offset after trim within 1.5 mV at mid-supply, in both ranges
- Calibration in 101 clocks of a 1 MHz clock, from one CAL_START pulse

## Block diagram

```
          VDDD                        |  VDD
 CLK ------->+---------+ TRIM[4:0] ---|--> lvlup x5 --> trimdac --- ITRP, ITRN -----+
 RST_N ----->|         | SW_OUT ------|--> lvlup -----> outsw gates                 |
 CAL_START ->| cal_sar | SW_FB -------|--> lvlup --+--> interlock --> SW_FB gates    |
 RANGE ----->|         | SW_CAL ------|--> lvlup --+              --> SW_CAL gates   |
             |         | SENSE_EN ----|--> lvlup -----> sense EN, trimdac S          |
             |         | FAST --------|--> lvlup -----> biasbank <-- IBIAS           v
             +---------+ <-- CMP -----|<-------------- sense <-- AOUT     VBP..VSW --> ota
                                      |
 VIN ---+-----------------------------------------> INP  ota  AOUT --+--> outsw --> OUT --> column
        +--> tgate SW_CAL --+                                        |
                            +----------------------> INN <-- tgate SW_FB
```

The feedback is taken at AOUT, ahead of the output switch, so the switch and the column's
resistance add only a zero to the loop. In calibration the output switch and SW_FB open, SW_CAL
ties INN to VIN, and the sense gate turns AOUT into CMP for the search.

## Pins

The analog cell `flushrail` (spice/flushrail.sp) has the pins below. The logic `cal_sar`
(rtl/cal_sar.sv) drives its VDDD control pins and reads CMP.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | | 3.0 to 3.6 V and ground |
| VDDD | supply | | logic supply, 1.08 to 1.32 V |
| IBIAS | in | VDD | 1 uA sunk from the IP by a cascoded reference mirror |
| VIN | in | VDD | buffer input, 0.3 V to VDD - 0.3 V |
| OUT | out | VDD | column |
| FAST | in | VDDD | bias range, 1 for fast and 0 for low power |
| TRIM[4:0] | in | VDDD | trim code, 10000 is mid-code |
| SW_OUT, SW_FB, SW_CAL | in | VDDD | output switch, feedback switch and calibration switch |
| SENSE_EN | in | VDDD | enables the comparator read-out and steers the DAC's half step |
| CMP | out | VDDD | comparator read-out, high when AOUT is high |

| cal_sar pin | Direction | Function |
|---|---|---|
| clk | in | 1 MHz, 2 ns edges |
| rst_n | in | asynchronous reset, low active, released once VDDD is in range |
| cal_start | in | a rising edge starts a calibration, synchronised on two flops |
| range | in | 1 selects the fast range outside calibration |
| cmp | in | from CMP, synchronised on two flops |
| trim[4:0], fast, sw_out, sw_fb, sw_cal, sense_en | out | to the analog cell's pins of those names |
| busy, done | out | busy from CAL_START to the end of release, done from then to the next CAL_START |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| IBIAS | | 1 | | uA |
| VIN | 0.3 | | VDD - 0.3 | V |
| Column | | 30 | | pF |
| Load for stability | 10 | | 100 | pF |
| CLK | | 1 | | MHz |

The column in every bench is three sections of 333 Ohm and 10 pF. VIN is driven through 5 kOhm
with 50 ns edges, and IBIAS is modelled as 1 uA with 100 MOhm and 0.2 pF to VDD.

## Electrical characteristics

The figures below hold over the three sign-off corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V,
-20 C) and fast_hot (ff, 3.6 V, 85 C). Each transistor figure is the worst of the three, from the
clean-clone `.ci/run` of commit 4309764 (`signoff run signoff/flushrail.toml`, which ended in
SIGNOFF PASS, on the circuits of this datasheet). Extracted means the drawn ota, extracted with capacitance only,
with the other cells as hand-written schematics with the kit's junction areas and estimated
wire loads. The offsets come from 20 seeded mismatch samples.

| Parameter | Condition | Limit | Worst | Corner | Source |
|---|---|---|---|---|---|
| Settling time, fast range | 0.3 V to VDD - 0.3 V and back, to within 5 mV, trim codes 0, 16 and 31 | at most 6 us | 3.70 us | fast_hot | extracted |
| Settling time, low-power range | as above | at most 40 us | 21.4 us | fast_hot | extracted |
| Phase margin | 10 pF to 100 pF, both ranges, output 0.3 V to VDD - 0.3 V | at least 60 deg | 76.8 deg | fast_hot | extracted |
| Open-loop DC gain | output 0.3 V to VDD - 0.3 V, both ranges | at least 60 dB (66 dB stretch) | 80.7 dB | fast_hot | extracted |
| THD | 10 kHz, 2.4 Vpp about VDD/2, fast range, 30 pF | at most -50 dBc | -69.7 dBc | fast_hot | extracted |
| Offset after trim, fast range | VDD/2, search by cal_sar in d_cosim | at most 1.5 mV | 0.54 mV | tt | extracted |
| Offset after trim, low-power range | VDD/2, trimmed in the fast range | at most 1.5 mV | 0.87 mV | tt and fast_hot | extracted |
| Offset before trim | VDD/2, mid-code | printed | 2.57 mV | tt | extracted |
| Offset at 0.3 V after trim | PMOS pair alone | printed | 0.51 mV | tt | extracted |
| Offset at VDD - 0.3 V after trim | NMOS pair alone | printed | 1.41 mV | tt | extracted |
| Quiescent current, fast range | VDD current plus IBIAS, tt, 3.3 V | at most 130 uA | 115.2 uA | tt | extracted |
| Quiescent current, low-power range | as above | at most 25 uA | 21.7 uA | tt | extracted |
| Column error after calibration | calibration with a RANGE edge, then three steps in each range | at most 5 mV | 0.35 mV | fast_hot | extracted |
| Start-up | supply ramp with the logic in reset to the column within 5 mV of VIN | at most 50 us | 10.2 us | fast_hot | extracted |
| Booster phase margin | each booster's own loop, both ranges, three output levels | at least 60 deg | 70.7 deg | slow_cold | extracted |
| Booster start-up | regulated node against its twin 45 us after a 10 us supply ramp | at most 10 mV | 1.14 mV | fast_hot | extracted |
| Phase margin of the ota alone | 10 pF (`signoff run signoff/ota.toml`, same run) | at least 60 deg | 83.6 deg | slow_cold | extracted, DRC and LVS clean |

The behavioural model's parameters come from block simulations of the extracted ota at each
corner, made by the model bench in the same clean-clone run. The symbols are those of the model
(flushrail/model.py). Gm is read at 0.3 V, VDD/2 and VDD - 0.3 V. The output noise
is integrated from 100 Hz to 100 MHz out of .noise on the closed loop into the column.

| Parameter | Range | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Tail current I_T, the slew current I_slew | fast | 32.6 uA | 32.2 uA | 33.0 uA | extracted |
| | low power | 5.60 uA | 5.65 uA | 5.62 uA | extracted |
| Gm at 0.3 V, VDD/2, VDD - 0.3 V | fast | 372, 373, 436 uS | 423, 467, 476 uS | 320, 321, 391 uS | extracted |
| | low power | 71, 71, 95 uS | 84, 99, 109 uS | 59, 59, 82 uS | extracted |
| NMOS pair's share gm_n / Gm at VDD/2 | fast | 0.2% | 88% | 0.0% | extracted |
| Slew rate into the column, I_slew / (C_out + C_route + 30 pF) | fast | 1.04 V/us | 1.03 V/us | 1.05 V/us | extracted |
| | low power | 0.178 V/us | 0.179 V/us | 0.178 V/us | extracted |
| Non-dominant pole f_nd at 0.3 V, VDD - 0.3 V | fast | 33.3, 17.0 MHz | 35.4, 18.7 MHz | 29.9, 15.0 MHz | extracted |
| Output switch resistance R_sw at 0.3 V, VDD/2, VDD - 0.3 V | | 170, 236, 148 Ohm | 162, 319, 187 Ohm | 181, 201, 124 Ohm | schematic |
| Trim step V_step = 2 I_u / Gm | fast | 0.99 mV | 0.78 mV | 1.18 mV | extracted |
| Output noise, 100 Hz to 100 MHz | fast | 36 uV rms | 30 uV rms | 40 uV rms | extracted, .noise |
| | low power | 39 uV rms | 30 uV rms | 44 uV rms | extracted, .noise |
| Noise of each decision of the search | fast | 30 uV rms | 24 uV rms | 33 uV rms | estimate from .noise |
| Settling time, model against transistors | fast | 4.4% | 5.7% | 3.3% | model and extracted |
| | low power | 1.2% | 1.0% | 1.6% | model and extracted |

Gm rises by 12% to 22% in the fast range and by 29% to 39% in low power from the low end, where
the PMOS pair carries the tail alone, to the top end, where the NMOS pair does. The settling
agreement rows (model_settle_fast and model_settle_lp) hold each range's larger error of the up
and the down step within 15%. The model runs slower than the transistors on the fast up step,
because VBP dips by about 3 mV for 0.7 us when the NMOS pair takes over, which lifts I_T by about
7% for that time, and the model holds I_slew at its DC value. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the noise of the clocked search is an
estimate: the input-referred density from .noise in drive, integrated over the loop's band.

## Typical characteristics

The curves are drawn by `make datasheet-plots PLOT_RUN=...` (flushrail/plots.py) from the bench
tables of the clean-clone `.ci/run` of commit 4309764, at the three corners, on the extracted ota.
The offset spread below comes from the model's record.

Settling of the rising step at trim code 16 (settle bench). The lower plots show the column's
far end against its final level, with the 5 mV band.

![Settling in both ranges](plots/settling.png)

Loop gain and phase of the unity-gain loop in the fast range, output at VDD/2, with 10 pF and
100 pF on OUT (stability bench, loop broken at INN by series injection). Series injection needs
the gate load at INN far above the feedback gate's on-resistance. The 0.5 pF at INN is 3.2 kOhm
at 100 MHz, so the curves stop there.

![Loop gain and phase](plots/loop_gain.png)

Open-loop DC gain against the output level in both ranges (gain bench, 1 Hz).

![DC gain against output level](plots/dc_gain.png)

Harmonics of a 10 kHz, 2.4 Vpp tone about VDD/2 at the column's far end, fast range (thd bench).

![THD spectrum](plots/thd_spectrum.png)

## Calibration

A rising edge on CAL_START starts a calibration. The logic runs it in the fast range whatever
RANGE is, with VIN held at VDD/2 by the driver, and then returns to drive in the range that RANGE
selects. CMP and CAL_START each pass a two-flop synchroniser, and each bit is judged on its last
clock. A CAL_START edge that arrives while busy is high is ignored.

| Step | Clocks | sw_out | sw_fb | sw_cal | sense_en | fast | Trim |
|---|---|---|---|---|---|---|---|
| drive | until CAL_START | 1 | 1 | 0 | 0 | RANGE | code found |
| open | 1 | 0 | 0 | 0 | 0 | 1 | 10000 |
| short | 16 | 0 | 0 | 1 | 1 | 1 | 10000 |
| bit 4 to bit 0 | 16 each | 0 | 0 | 1 | 1 | 1 | bit under test set |
| release | 1 | 0 | 0 | 0 | 0 | 1 | code found |
| drive | DONE high | 1 | 1 | 0 | 0 | RANGE | code found, half step to ITRP |

busy rises on the third rising edge of CLK after CAL_START rises, and falls 98 clocks later as DONE
rises, so a calibration takes 101 clocks, or 101 us at 1 MHz. The column is away from AOUT for the
whole of it, and SW_FB never closes without SW_OUT. A search keeps the last level that it judged
under-trimmed, and the half step moves the drive level half a step beyond it, which leaves a residue
within half a step.

One step is 2 I_u / Gm, where I_u is one DAC unit (185 nA at tt in the fast range). It is 0.99 mV
at tt, 0.78 mV at slow_cold and 1.18 mV at fast_hot, so the 31 steps cover ±15.5 mV at tt and
±12.1 mV at slow_cold (`signoff sim signoff/flushrail.toml model`, extracted ota, the trim
block's own run at codes 16, 17, 0 and 31).

## Offset spread

The model gives the offset over 10,000 mismatch draws at tt in the fast range (`TRIM_RUN=... make
model-record`, numpy seed 1). Its spreads come from 20 seeded mismatch samples of the blocks on
the extracted ota: each pair's offset, read at the rail where it works alone (σ 0.91 mV for the
NMOS pair and 1.07 mV for the PMOS pair, correlation +0.42), and the DAC's units (σ 1.48% a unit,
with 4.67% common to the bank). Each draw goes through the search with the half step and the
search's noise estimate. The model rebuilds the offset at VDD/2 from the two rails to within
0.018 mV rms of the 20 samples. The same case on transistors is the trim bench's 20 samples in
the clean-clone `.ci/run` of commit 4309764, with the search in d_cosim.

| Offset (mV) | Model mean | Model σ | Model worst | Beyond 1.5 mV | Transistor mean | Transistor σ | Transistor worst |
|---|---|---|---|---|---|---|---|
| VDD/2, mid-code | -0.44 | 1.07 | 4.95 | 19.6% | -1.16 | 1.09 | 2.57 |
| VDD/2 after the trim | 0.00 | 0.29 | 0.69 | 0.00% | -0.13 | 0.28 | 0.54 |
| 0.3 V after the trim at VDD/2 | 0.00 | 0.29 | 0.69 | 0.00% | -0.11 | 0.28 | 0.51 |
| VDD - 0.3 V after the trim at VDD/2 | -0.18 | 1.01 | 3.90 | 14.4% | -0.12 | 0.72 | 1.41 |

The offset before the trim holds the DAC's own share at mid-code. Code 10000 puts 16 units and
the half unit on ITRP against 15 units on ITRN, which is -0.75 of a step (about -0.75 mV at tt).
At tt the PMOS pair carries almost the whole tail at VDD/2, so the trim found there holds at 0.3 V
as well. At VDD - 0.3 V the NMOS pair works alone and its offset is not trimmed, which leaves 14%
of the draws beyond 1.5 mV there. The specification prints that offset and sets it no limit. The
codes found run from 11 to 20, and no draw saturated the DAC.

After the trim at VDD/2 the spreads agree (σ 0.29 mV against 0.28 mV), and the transistors keep a
mean of -0.13 mV that the model does not have. At VDD - 0.3 V the model's σ is 40% above the
transistors'. A σ from 20 samples is known to about ±16%, so the model is pessimistic there. The
means before the trim differ by 0.72 mV. The two runs draw different samples (the mean of 20 has
a σ of about 0.24 mV), and the difference was not traced further.

![Offset spread](plots/offset_spread.png)

The same draws give the offset across the whole input range. Each pair's share of Gm follows its
current in the ota's common-mode sweep of the model bench (0.1 V steps), at the gm/I that it shows
alone at its rail. At tt the PMOS pair carries the tail up to about 1.8 V, and the trim holds
there (σ 0.29 mV, worst 0.69 mV). The NMOS pair takes over between 1.8 V and 2.1 V, and above it
the offset is that pair's, untrimmed (σ 1.02 mV, worst 3.99 mV, 14% to 15% of the draws beyond
1.5 mV). The trim bench's samples at 0.3 V, VDD/2 and VDD - 0.3 V are the transistor points.
The handover moves with the corner. At slow_cold the NMOS pair carries 88% of Gm at VDD/2, so
the trim found there holds toward the upper end instead, and at fast_hot its share at VDD/2 is
under 0.001%. This record was run at tt only.

| Input | NMOS share of Gm | Model σ | Model worst | Beyond 1.5 mV |
|---|---|---|---|---|
| 0.3 V to 1.6 V | 0 | 0.29 mV | 0.69 mV | 0% |
| 1.8 V | 0.04 | 0.29 mV | 0.72 mV | 0% |
| 1.9 V | 0.31 | 0.38 mV | 1.27 mV | 0% |
| 2.0 V | 0.81 | 0.83 mV | 3.15 mV | 7.3% |
| 2.1 V to 3.0 V | 0.98 to 1 | 1.01 to 1.03 mV | 3.99 mV | 14.4% to 15.0% |

![Offset across the input range](plots/offset_across.png)

## Crossing corners

Ten more corners pair process, supply and temperature in the ways that the three sign-off
corners leave out (ss and ff at the other supply end, sf and fs, and the passives at their far
corners). They were run outside CI with `make crossings JOBS=3 SCHEMATIC=--schematic`, on the
ota's schematic without wire estimates, and are recorded with their settings in the records of
the long runs (doc/records.md). Every figure met its limit.

| Figure | Limit | Worst over the crossings | Corner |
|---|---|---|---|
| Settling time, fast range | at most 6 us | 3.69 us | ss_cold_hi (ss, 3.6 V, -20 C) |
| Settling time, low-power range | at most 40 us | 21.5 us | ff_cold, sf_cold |
| Phase margin | at least 60 deg | 77.0 deg | ff_cold (ff, 3.6 V, -20 C) |
| Open-loop DC gain | at least 60 dB | 78.9 dB | ss_hot (ss, 3.0 V, 85 C) |
| Column error after calibration | at most 5 mV | 0.37 mV | ss_hot |
| Booster phase margin | at least 60 deg | 70.9 deg | sf_cold (sf, 3.6 V, -20 C) |
| Booster start-up | at most 10 mV | 1.26 mV | ss_hot |
| Quiescent current, fast and low power | printed (limits at tt only) | 116.9 uA and 22.4 uA | ff_cold |

The trim over 20 mismatch samples at slow_cold, on the extracted ota, gave 0.33 mV in the fast
range and 0.51 mV in low power at worst (`signoff sim signoff/flushrail.toml trim --corner
slow_cold`, recorded in the same place).

## Logic

cal_sar is synthesised onto sg13g2_stdcell by the kit's stock OpenROAD flow (`flow/config.mk`),
with CLK at 1 MHz, timed at the slow and the fast library corners with a 5% derate on cells and
nets. The figures come from the logic and flow benches of the clean-clone `.ci/run` of commit
4309764, on the RTL of this datasheet.

| Figure | Limit | Result |
|---|---|---|
| Failures of the self-checking testbench (34,681 checks) | 0 | 0 |
| Unknown outputs after reset in Icarus (25,248 output bits sampled) | 0 | 0 |
| Routing, DRC and antenna violations, unrouted and open nets | 0 | 0 |
| Worst setup or hold slack, slow library (1.08 V, 125 C) | at least 0 ns | 0.31 ns (hold) |
| Worst setup or hold slack, fast library (1.32 V, -40 C) | at least 0 ns | 0.10 ns (hold) |
| Cells after synthesis | | 97, of which 30 flip-flops |
| Core | | 72.5 x 68.0 um |

The testbench wraps cal_sar in a comparator model with an offset, the trim step of 1.06 mV, the
half step and a read-out delay. It checks the code for offsets across the trim range and beyond
it, the step table clock by clock, the switch rules at every change, FAST through a search with
RANGE edges, CAL_START while busy, and a reset in every step of the sequence.

## Layout

The ota is drawn by `layout/ota.py` (klayout.db with the kit's PCells) into 145.5 x 196.8 um.
Both input pairs are common-centroid with dummies, the bottom mirror and the top sources are
interdigitated, and the PMOS pair's well is tied to its common source. DRC and LVS are clean
(`signoff run signoff/ota.toml`, in the same clean-clone run), and the project's own check of
LU.b and the wide-metal spaces passes (`make kitrules`). The other cells are simulated as
schematics.

![ota layout](ota_layout.png)


# flushrail: column buffer with trimmed offset

flushrail is one channel of the column driver of a segment and micro-LCD panel. A rail-to-rail
unity-gain buffer copies the gamma voltage VIN onto a 30 pF column and settles a full-swing step
within 6 us from 130 uA, or within 40 us from 25 uA in its low-power range. Its offset is trimmed
at mid-supply, at the supply and temperature of use, by a 5-bit current DAC that the on-chip
search logic sets while the buffer runs open loop as its own comparator. The analog part uses
the thick-oxide sg13_hv devices of IHP SG13G2 on VDD, and the logic runs on the kit's 1.2 V
standard cells on VDDD.

- Single-stage folded cascode with complementary input pairs and current splitting
- The column is the compensation, with at least 60 degrees of phase margin from 10 pF to 100 pF
- Regulated output cascodes, at least 60 dB of open-loop gain from 0.3 V to VDD - 0.3 V
- Offset after trim within 1.5 mV at mid-supply, in both ranges, at the supply and temperature of
  the calibration
- Calibration in 100 to 101 clocks of a 1 MHz clock, from one CAL_START pulse

## Block diagram

```
          VDDD                        |  VDD
 CLK ------->+---------+ TRIM[4:0] ---|--> lvlup x5 --> trimdac --- ITRP, ITRN -----+
 RST_N ----->|         | SW_OUT ------|--> lvlup -----> outsw gates                 |
 CAL_START ->| cal_sar | SW_FB -------|--> lvlup --+--> interlock --> SW_FB gates    |
 RANGE ----->|         | SW_CAL ------|--> lvlup --+              --> SW_CAL gates   |
             |         | SENSE_EN ----|--> lvlup -----> sense EN, trimdac S          |
             |         | FAST --------|--> lvlup -----> biasbank <-- IBIAS           v
             +---------+ <-- CMP -----|<-------------- sense <-- AOUT     VBP..VBD --> ota
                                      |          IBIAS --> switchref --> VSW --> ota
 VIN ---+-----------------------------------------> INP  ota  AOUT --+--> outsw --> OUT --> column
        +--> tgate SW_CAL --+                                        |
                            +----------------------> INN <-- tgate SW_FB
```

The bank (`biasbank`) and the FAST shifter serve the channel, and everything else, its own
switch reference included, is the cell `channel`, which the bank of eight channels will repeat.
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
| IBIAS | in | VDD | 1 uA bias current, sourced into the pin from the VDD side and sunk by an NMOS diode in the bias bank |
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
| cal_start | in | a rising edge starts a calibration, through a two-flop synchroniser and an edge detector |
| range | in | 1 selects the fast range outside calibration |
| cmp | in | from CMP, synchronised on two flops |
| trim[4:0], fast, sw_out, sw_fb, sw_cal, sense_en | out | to the analog cell's pins of those names |
| busy, done | out | busy from the third rising CLK edge after CAL_START to the end of release, done from then until busy rises again |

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

The column is three sections of 333 Ohm and 10 pF in the settle, thd, trim, trim_forced, system,
startup and iq benches. The stability bench loads OUT with 10, 30 and 100 pF lumped, and the gain,
boost and boostup benches with 30 pF lumped, so the phase margin, the gain and the boosters' figures
hold for lumped loads. VIN is driven through 5 kOhm in the settle, thd, trim, trim_forced, system,
startup, iq and boostup benches, with 50 ns edges in the settle, trim and system benches, and from
an ideal source in the stability, gain, swing and boost benches. IBIAS is modelled as 1 uA with 100
MOhm and 0.2 pF to VDD, except in the startup bench (see Supplies, reset and start-up).

## Electrical characteristics

The table below is typed out by `make datasheet-table PLOT_RUN=... SHEET_RUN=...`
(`flushrail/sheet.py`) from the bench logs of one run of `signoff/flushrail.toml`, and the
marker above it names that run. It gives the figure at tt (3.3 V, 27 C), slow_cold (ss, 3.0 V,
-20 C) and fast_hot (ff, 3.6 V, 85 C), and the worst of the three with its corner. Where a bench
ran more than once at a corner (mismatch samples or swept points), the cell holds the worst of
those runs and their count. The trim bench runs its 20 seeded mismatch samples at tt and
fast_hot in CI. Its slow_cold cells, marked records, come from `make trim-slow-cold` (20 samples,
extracted ota, commit f6a0666). A corner where a bench did not run reads "not run". The Source column is read from the netlist that the
run simulated. Extracted means the drawn ota, extracted with capacitance only, with the other
cells as hand-written schematics with the kit's junction areas and estimated wire loads.

The noise densities are input-referred, read at 1 kHz and 100 kHz from the model bench's .noise
run of the closed loop into the column (`benches/model_noise.sp`, the driver's 5 kOhm kept
quiet). The gain rows read the open-loop gain at 1 Hz with the output from 0.3 V to VDD - 0.3 V,
the range over which the gain and settle benches drive it. The output swing rows come from the
swing bench, a DC sweep of the unity-gain loop across the input range. They give the lowest
and the highest input level (the latter as its distance below VDD) at which the static error
still lies within 1 mV of its value at VDD/2, in the narrower of the two ranges. So the buffer
follows its input to within 1 mV of its mid-supply offset from 0.18 V to VDD - 0.17 V at every
corner. The areas
come from `layout/area.txt` (`make area`). The ota's is its drawn outline. The undrawn cells'
is each cell's sum of W x L, scaled by the drawn ota's ratio of outline to W x L.

<!-- electrical table: typed out by `make datasheet-table` from the clean-clone .ci/run of commit 18e26cf -->
| Parameter | Condition | Limit | tt | slow_cold | fast_hot | Worst | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| Settling time, fast range | 0.3 V to VDD - 0.3 V and back, to 5 mV, trim codes 0, 16, 31 | at most 6 us | 3.34 | 3 | 3.69 | 3.69 (fast_hot) | us | extracted |
| Settling time, low-power range | as above | at most 40 us | 19.1 | 16.8 | 21.3 | 21.3 (fast_hot) | us | extracted |
| Phase margin | 10 to 100 pF lumped, both ranges, output 0.3 V to VDD - 0.3 V, double injection | at least 60 deg | 73.5 | 74.3 | 72.8 | 72.8 (fast_hot) | deg | extracted |
| Gain margin | as above | not specified | 33.5 | 30.4 | 36.1 | 30.4 (slow_cold) | dB | extracted |
| Supply rejection, VDD to the column, fast range | 100 Hz to 1 MHz, 30 pF lumped, VIN at VDD/2 from an ideal source, lowest | not specified | 46 | 35.6 | 41.7 | 35.6 (slow_cold) | dB | extracted |
| Supply rejection, low-power range | as above | not specified | 52.4 | 32.9 | 41.8 | 32.9 (slow_cold) | dB | extracted |
| Open-loop DC gain | output 0.3 V to VDD - 0.3 V, both ranges, 30 pF lumped | at least 60 dB (66 dB stretch) | 99 | 105 | 88.6 | 88.6 (fast_hot) | dB | extracted |
| Open-loop DC gain at 0.3 V and VDD - 0.3 V | both ranges, 30 pF lumped | at least 60 dB | 99 | 105 | 88.6 | 88.6 (fast_hot) | dB | extracted |
| Output swing, lowest level | unity gain, static error within 1 mV of its value at VDD/2, both ranges | not specified | 0.162 | 0.151 | 0.18 | 0.18 (fast_hot) | V | extracted |
| Output swing, highest level below VDD | as above | not specified | 0.146 | 0.13 | 0.168 | 0.168 (fast_hot) | V | extracted |
| THD | 10 kHz, 2.4 Vpp about VDD/2, fast range, column | at most -50 dBc | -71.7 | -78.1 | -69.7 | -69.7 (fast_hot) | dBc | extracted |
| Input noise density at 1 kHz, fast range | closed loop into the column, VDD/2 | not specified | 92.5 | 68 | 101 | 101 (fast_hot) | nV/rtHz | extracted, .noise |
| Input noise density at 100 kHz, fast range | as above | not specified | 22.1 | 15.8 | 26 | 26 (fast_hot) | nV/rtHz | extracted, .noise |
| Input noise density at 1 kHz, low-power range | as above | not specified | 114 | 75.9 | 126 | 126 (fast_hot) | nV/rtHz | extracted, .noise |
| Input noise density at 100 kHz, low-power range | as above | not specified | 48.7 | 30.1 | 59 | 59 (fast_hot) | nV/rtHz | extracted, .noise |
| Offset after trim, fast range | VDD/2, search by cal_sar in d_cosim, every sample | at most 1.5 mV | 0.611 (20 samples) | 0.419 (20 samples, records) | 0.77 (20 samples) | 0.77 (fast_hot) | mV | extracted |
| Offset after trim, low-power range | VDD/2, trimmed in the fast range, every sample | at most 1.5 mV | 0.907 (20 samples) | 0.582 (20 samples, records) | 1.06 (20 samples) | 1.06 (fast_hot) | mV | extracted |
| Offset before trim | VDD/2, mid-code, every sample | printed | 2.56 (20 samples) | 2.5 (20 samples, records) | 2.78 (20 samples) | 2.78 (fast_hot) | mV | extracted |
| Offset before trim, standard deviation | VDD/2, mid-code, over the samples | printed | 0.975 (20 samples) | 0.853 (20 samples, records) | 1.01 (20 samples) | 1.01 (fast_hot) | mV | extracted |
| Offset at 0.3 V after trim | PMOS pair alone, every sample | printed | 0.62 (20 samples) | 1.03 (20 samples, records) | 0.756 (20 samples) | 1.03 (slow_cold) | mV | extracted |
| Offset at VDD - 0.3 V after trim | NMOS pair alone, every sample | printed | 1.43 (20 samples) | 0.527 (20 samples, records) | 1.37 (20 samples) | 1.43 (tt) | mV | extracted |
| Offset after a forced-offset search, fast range | -1.25 and +1.75 mV forced, last bit from each rail | at most 1.5 mV | not run | not run | 0.307 (2 runs) | 0.307 (fast_hot) | mV | extracted |
| Offset after a forced-offset search, low power | as above | at most 1.5 mV | not run | not run | 0.238 (2 runs) | 0.238 (fast_hot) | mV | extracted |
| Trim step, fast range | codes 16 and 17, unity-gain loop at VDD/2 | about 1 mV | 0.994 | 0.777 | 1.18 | 1.18 (fast_hot) | mV | extracted |
| Trim span, fast range | code 0 to code 31, unity-gain loop at VDD/2 | 32 mV (±16 mV) as described | 31.1 | 24.3 | 37 | 24.3 (slow_cold) | mV | extracted |
| Quiescent current, fast range | VDD current plus IBIAS, switch closed, mid-code | at most 130 uA (tt) | 115.7 | 114.6 | 117.2 | 117.2 (fast_hot) | uA | extracted |
| Quiescent current, low-power range | as above | at most 25 uA (tt) | 22.2 | 22.4 | 22.3 | 22.4 (slow_cold) | uA | extracted |
| Column error after calibration | calibration with a RANGE edge, three steps in each range | at most 5 mV | 0.273 | 0.235 | 0.311 | 0.311 (fast_hot) | mV | extracted |
| Start-up | from cold, supplies together, VDDD first and VDD first, and a reset in a search, to 5 mV of VIN | at most 50 us | 10.2 | 10.1 | 10.2 | 10.2 (fast_hot) | us | extracted |
| Booster phase margin | each booster's loop, both ranges, three output levels, 30 pF lumped | at least 60 deg | 71.4 | 70.5 | 72.5 | 70.5 (slow_cold) | deg | extracted |
| Booster start-up | regulated node against its twin after a 10 us ramp | at most 10 mV | 0.568 | 0.509 | 0.671 | 0.671 (fast_hot) | mV | extracted |
| Settling time, model against transistors, fast | codes 0, 16, 31, both edges, the larger | at most 15% | 5.5 | 6.5 | 4.6 | 6.5 (slow_cold) | % | model and extracted |
| Settling time, model against transistors, low power | as above | at most 15% | 6.3 | 6.4 | 4.6 | 6.4 (slow_cold) | % | model and extracted |
| Area, ota | outline of the drawn cell | not specified | no corner | no corner | no corner | 28645 | um2 | drawn |
| Area, other analog cells | sum of W x L of each cell's devices times the ota's ratio of outline to W x L | not specified | no corner | no corner | no corner | 4019 | um2 | estimate from the netlists |
<!-- end of the electrical table -->

The following are not characterised: the output's short-circuit current, settling into loads
other than the column, rejection from VDDD, common-mode rejection, noise outside 100 Hz to
100 MHz, and the area of the wiring between the cells.

The behavioural model's parameters come from block simulations of the extracted ota at each
corner, made by the model bench in the clean-clone `.ci/run` of commit 18e26cf. The symbols are those of the model
(flushrail/model.py). Gm is read at 0.3 V, VDD/2 and VDD - 0.3 V. The output noise is integrated
from 100 Hz to 100 MHz out of .noise on the closed loop into the column.

| Parameter | Range | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Tail current I_T | fast | 32.6 uA | 32.2 uA | 33 uA | extracted |
|  | low power | 5.6 uA | 5.64 uA | 5.62 uA | extracted |
| ITRP - ITRN in drive at codes 0, 16, 31 | fast | -5.65, +0.28, +5.83 uA | -5.53, +0.27, +5.72 uA | -5.78, +0.29, +5.97 uA | extracted |
|  | low power | -0.98, +0.05, +1.01 uA | -0.97, +0.05, +1.00 uA | -1.01, +0.05, +1.04 uA | extracted |
| Gm at 0.3 V, VDD/2, VDD - 0.3 V | fast | 372, 373, 436 uS | 423, 467, 476 uS | 320, 321, 391 uS | extracted |
|  | low power | 71, 71, 95 uS | 84, 99, 109 uS | 59, 59, 82 uS | extracted |
| NMOS pair's share of I_T at VDD/2 | fast | 0.1% | 86.9% | 0.0% | extracted |
| Slew rate into the column, rising and falling, code 16 | fast | 1.05, 1.07 V/us | 0.993, 1.01 V/us | 1.06, 1.07 V/us | extracted |
|  | low power | 0.18, 0.183 V/us | 0.177, 0.18 V/us | 0.178, 0.182 V/us | extracted |
| Slew rate, rising and falling, code 0 | fast | 1.06, 0.874 V/us | 1, 0.83 V/us | 1.06, 0.878 V/us | extracted |
|  | low power | 0.182, 0.15 V/us | 0.179, 0.148 V/us | 0.18, 0.148 V/us | extracted |
| Slew rate, rising and falling, code 31 | fast | 0.868, 1.25 V/us | 0.824, 1.18 V/us | 0.872, 1.26 V/us | extracted |
|  | low power | 0.149, 0.215 V/us | 0.147, 0.21 V/us | 0.147, 0.213 V/us | extracted |
| Non-dominant pole f_nd at 0.3 V, VDD - 0.3 V | fast | 33.7, 17.2 MHz | 35.9, 18.8 MHz | 30.2, 15.1 MHz | extracted |
| Output switch resistance R_sw at 0.3 V, VDD/2, VDD - 0.3 V |  | 170, 236, 148 Ohm | 162, 319, 187 Ohm | 181, 201, 124 Ohm | schematic |
| Trim step V_step = 2 I_u / Gm | fast | 0.99 mV | 0.78 mV | 1.18 mV | extracted |
| Charge Q_trn taken by ITRN while XMN8 is off | fast | 1.74 pC | 1.52 pC | 1.96 pC | extracted |
|  | low power | 1.63 pC | 1.53 pC | 1.82 pC | extracted |
| Return of XMN8's gate t_gate | fast | 0.20 us | 0.21 us | 0.20 us | extracted |
|  | low power | 0.90 us | 0.99 us | 1.18 us | extracted |
| Output noise, 100 Hz to 100 MHz | fast | 36 uV rms | 30 uV rms | 40 uV rms | extracted, .noise |
|  | low power | 39 uV rms | 30 uV rms | 44 uV rms | extracted, .noise |
| AOUT open loop in the search: DC gain | fast | 145 dB | 158 dB | 106 dB | extracted, .ac |
|  | low power | 125 dB | 162 dB | 99 dB | extracted, .ac |
| AOUT open loop in the search: pole | fast | 38.6 Hz | 11.3 Hz | 942 Hz | extracted, .ac |
|  | low power | 56.5 Hz | 1.5 Hz | 236 Hz | extracted, .ac |
| Noise of each decision of the search, sinc^2 above 10 kHz | fast | 3.9 uV rms | 2.8 uV rms | 4.5 uV rms | estimate from .noise |
|  | low power | 7.6 uV rms | 4.8 uV rms | 9.1 uV rms | estimate from .noise |
| Noise held over a search, below 10 kHz | fast | 13.2 uV rms | 9.0 uV rms | 14.3 uV rms | estimate from .noise |
|  | low power | 15.1 uV rms | 9.7 uV rms | 16.4 uV rms | estimate from .noise |
| Settling, model against transistors, codes 0, 16, 31, both edges, the largest | fast | 5.5% | 6.6% | 4.6% | model and extracted |
|  | low power | 6.3% | 6.4% | 4.6% | model and extracted |
| Settling of the 40 mV step about VDD/2, model against transistors | fast | 10.0% | 9.8% | 6.9% | model and extracted |
|  | low power | 0.3% | 1.7% | 0.3% | model and extracted |

Gm rises from the low end, where the PMOS pair carries the tail alone, to the top end, where the
NMOS pair does. The output sources I_T less the trim's ITRP - ITRN, at most I_T because XMP6
carries no more, and sinks I_T plus it, so a part trimmed near code 0 or code 31 slews about a fifth faster one way than the other. At codes
up to 15 XMN8 turns off late in a rising step, ITRN takes the charge Q_trn, and the bottom
booster needs t_gate to bring XMN8's gate back once ITRN has given that charge back. The model
holds both, and its agreement rows (model_settle_fast and model_settle_lp) take the largest
error over codes 0, 16 and 31 and both edges of the full step. The 40 mV steps about VDD/2 are
printed beside them, because the full step is mostly slew.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
of the clocked search is an estimate. The search runs the ota open loop with the column switched
off, and AOUT's open-loop pole (1.5 Hz to 942 Hz) lies far below 1/T_bit, so each decision reads
the mean of its input over its 16 us. The input-referred density from .noise with the loop
opened at AC is weighted by sinc^2(pi f T_bit). Above 1/T_search (10 kHz, a search of about
100 us) it gives each decision's own noise, and below it one value that holds for the whole
search. Every estimate is far below the 1 mV trim step, and the model's trimmed spread is the
same with this noise, with the earlier estimate and with none (see Offset spread).

## Typical characteristics

The curves are drawn by `make datasheet-plots PLOT_RUN=... SHEET_RUN=...` (`flushrail/plots.py`)
from the bench tables of one signoff run at the three corners, and each plot names its bench, its
run and the netlist that the run simulated. `make datasheet-table` writes the same run's name
into the captions below.

Settling of the rising step at trim code 16 (settle bench, <!-- run -->the clean-clone .ci/run of commit 18e26cf<!-- /run -->, extracted ota, three-section column). The lower plots show the
column's far end against its final level, with the 5 mV band.

![Settling in both ranges](plots/settling.png)

Loop gain and phase of the unity-gain loop in the fast range, output at VDD/2, with 10 pF and
100 pF lumped on OUT (stability bench, <!-- run -->the clean-clone .ci/run of commit 18e26cf<!-- /run -->, extracted ota, loop broken at INN). The 0.5 pF at INN is 3.2 kOhm at
100 MHz, which is no longer far above the feedback gate's on-resistance, so the curves stop there.

![Loop gain and phase](plots/loop_gain.png)

Open-loop DC gain against the output level in both ranges, 30 pF lumped, at 1 Hz (gain bench,
<!-- run -->the clean-clone .ci/run of commit 18e26cf<!-- /run -->, extracted ota).

![DC gain against output level](plots/dc_gain.png)

Harmonics of a 10 kHz, 2.4 Vpp tone about VDD/2 at the column's far end, fast range (thd bench,
<!-- run -->the clean-clone .ci/run of commit 18e26cf<!-- /run -->, extracted ota).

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

CAL_START is sampled on rising edges of CLK. busy rises, and sw_out and sw_fb fall, on the third
rising edge after CAL_START rises: two edges fill the synchroniser and the third acts on the
detected edge. busy falls 98 clocks later, on the edge where DONE rises and the switches return to
drive. From CAL_START to DONE a calibration takes 100 to 101 clocks, depending on where CAL_START
falls within the clock period. In the trim bench (rising edges at 0.5 us + n us) CAL_START rises
at 25 us, busy at 27.5 us and DONE at 125.5 us. The column is away from AOUT from busy rising to
DONE, and SW_FB never closes without SW_OUT. A search keeps the last level that it judged
under-trimmed, and the half step moves the drive level half a step beyond it, which leaves a residue
within half a step.

### Trim range

One step is 2 I_u / Gm, where I_u is one DAC unit. The specification describes steps of about
1 mV over ±16 mV. The figures below come from the trim block of the model bench
(`benches/model_trim.sp`, the unity-gain loop at VDD/2 at codes 16, 17, 0 and 31, fast range)
on the extracted ota, in the clean-clone `.ci/run` of commit 18e26cf, the run that the
electrical table names. The rows Trim step and Trim span there give the same figures.

| Corner | I_u | Step | Code 0 from code 16 | Code 31 from code 16 | Span | ±16 mV |
|---|---|---|---|---|---|---|
| tt | 185 nA | 0.99 mV | +16.0 mV | -15.1 mV | 31.1 mV | missed by 0.9 mV toward code 31 |
| slow_cold | 181 nA | 0.78 mV | +12.6 mV | -11.7 mV | 24.3 mV | missed by 3.4 mV and 4.3 mV |
| fast_hot | 189 nA | 1.18 mV | +19.1 mV | -17.9 mV | 37.0 mV | met |

The range of ±16 mV is met at fast_hot only. At slow_cold the NMOS pair carries 87% of the tail
at VDD/2 and Gm is highest (467 uS against 373 uS at tt), while I_u barely moves, so the step
and the span shrink with 1 / Gm.

The range is still enough, because the offset that it must cancel is small. An offset V_u before
the trim (read at mid-code, so the DAC's own share is in it) can be trimmed when it lies between
minus the shift to code 0 and the shift to code 31. For samples with mean μ and standard
deviation σ, the nearer end of that range lies n = (V_end - |μ|) / σ away, where V_end is the
shift on the side of the mean (code 0 for a negative mean). The trim bench's untrimmed offsets
give:

| Corner | Samples (seeds 1 to 20) | μ | σ | Worst | n |
|---|---|---|---|---|---|
| tt | clean-clone `.ci/run` of commit 18e26cf | -0.62 mV | 0.97 mV | 2.56 mV | 15.8 |
| slow_cold | `make trim-slow-cold`, commit f6a0666 | -0.52 mV | 0.85 mV | 2.50 mV | 14.2 |
| fast_hot | clean-clone `.ci/run` of commit 18e26cf | -0.76 mV | 1.01 mV | 2.78 mV | 18.2 |

Each n takes V_end from the table above (16.0, 12.6 and 19.1 mV) and μ and σ from the 20
samples, all on the extracted ota. A 20-sample σ is known to about ±16%, which still leaves
more than 12 σ at every corner. The model's 10,000 draws at tt found codes 11 to 19
only (see Offset spread).

## Integration

### Supplies, reset and start-up

Either supply may come up first. The start-up bench (`benches/startup.sp`) starts cold, with
IBIAS sourced by a cascoded hv PMOS mirror on VDD whose current rises and falls with VDD, and runs
three power-ups in turn: VDD and VDDD together in 10 us, VDDD 20 us ahead of VDD, and VDD 20 us
ahead of VDDD, each after both supplies were off. RST_N is released once VDDD is in range, which
in the VDDD-first case is before VDD rises. While VDD is low the level shifters power up in
cal_sar's reset state (drive, trim at mid-code) through their skew capacitors. The bench then
resets the logic inside bit 2 of a calibration. The row Start-up gives the slowest of the four
cases, timed from the start of VDD's ramp (or of the reset) until the column stays within 5 mV
of VIN.

### Trim after a reset

A reset returns cal_sar's code to mid-code (10000), so the trim found by the last calibration is
lost and the offset returns to its untrimmed value. A calibration after each reset costs 100 to
101 clocks, about 101 us at 1 MHz, during which the column is disconnected from the buffer for
98 clocks and must be held by the panel. cal_sar has no input that loads a stored code.

### Trim against supply and temperature

The code holds at the VDD and temperature at which it was found. At the slow corner the pair
that carries the tail at VDD/2 changes with VDD and temperature, so a code found while one pair
carries the tail cancels the wrong pair's offset once the other takes it over. A code held from
one end of the supply or temperature range to the other was seen to leave more than 1.5 mV at
VDD/2 on slow dies; the trim benches calibrate and read at one corner and do not cover this case.
Calibrate again after VDD or the temperature moves, as after a reset.

### Bias current

IBIAS is 1 uA. Every bias of the bank is mirrored from it, so the quiescent current follows it
in proportion. The table comes from `make ibias-range` (iq and settle benches at 0.9 uA and
1.1 uA, extracted ota, commit 020f65e). At 1 uA the figures are those of the electrical table.

| IBIAS | Corner | Iq fast | Iq low power | Settling fast | Settling low power |
|---|---|---|---|---|---|
| 0.9 uA | tt | 104.7 uA | 20.1 uA | 3.69 us | 21.1 us |
| 0.9 uA | slow_cold | 103.6 uA | 20.3 uA | 3.31 us | 18.5 us |
| 0.9 uA | fast_hot | 106.1 uA | 20.2 uA | 4.07 us | 23.5 us |
| 1.1 uA | tt | 126.8 uA | 24.4 uA | 3.05 us | 17.4 us |
| 1.1 uA | slow_cold | 125.6 uA | 24.6 uA | 2.74 us | 15.3 us |
| 1.1 uA | fast_hot | 128.4 uA | 24.4 uA | 3.37 us | 19.5 us |

At tt Iq moves by 111 uA a microampere of IBIAS in the fast range and by 21 uA in low power, so
1% on IBIAS is about 1% on Iq. The Iq limits of 130 uA and 25 uA at tt hold up to about 1.12 uA,
and the settling limits hold down to at least 0.9 uA. IBIAS should therefore be trimmed or chosen
to within 10% of 1 uA. Phase margin, gain, THD and the trim were simulated at 1 uA only.

### Clock

CLK at 1 MHz is the only frequency simulated with the transistors. The logic closes timing at
1 MHz with a 200 ns budget for its outputs and large slack (see Logic), so its own speed does not
bound CLK. The analog search does. Each bit leaves AOUT about 14 clocks to move from a rail to
the sense threshold, and the smallest residue that crosses in time grows in proportion to the
clock, about 0.15 mV at 1 MHz against the 1 mV trim step. A slower clock gives each decision
more time and makes a calibration last longer in proportion. Neither was simulated.

### Views

| View | Where | Made by |
|---|---|---|
| Schematic netlists | `spice/*.sp` | hand-written, `trimdac.sp` and `cal_sar_cosim8.sp` typed out by their scripts |
| Layout of the ota | `build/gds/ota.gds` | `make gds` (`layout/ota.py`) |
| Extracted ota, capacitance only | `build/extracted/ota.spice` | `signoff extract signoff/ota.toml ota` |
| Logic RTL, one and eight channels | `rtl/cal_sar.sv` (parameter CHANNELS) | hand-written |
| Logic in ngspice | `spice/cal_sar_cosim.sp`, `spice/cal_sar_cosim8.sp` with `build/*.vvp` | `make cosim` |
| Routed logic (GDS, DEF, netlist, SPEF) | `build/flow`, `build/flow8` | `make flow` |
| Behavioural model | `flushrail/model.py` | hand-written, parameters from `signoff sim signoff/flushrail.toml model` |
| Testbenches | `benches/`, `rtl/tb/` | hand-written |

### Area

| Part | Area | Source |
|---|---|---|
| ota | 28,645 um2 | drawn outline |
| Other analog cells of flushrail | 4,019 um2 | estimate from the netlists |
| flushrail's analog part (bank, FAST shifter and one channel) | 32,664 um2 | drawn and estimated, `layout/area.txt` |
| One channel without the bank | 30,893 um2 | drawn and estimated, `layout/area.txt` |
| cal_sar, one channel | 72.96 x 71.82 um, 5,240 um2 | core of the routed flow |
| cal_sar, eight channels | 115.20 x 113.40 um, 13,064 um2, 1,633 um2 a channel | core of the routed flow |
| flushrail with cal_sar | about 37,900 um2 | sum of the above, without the wiring between them |

The estimates take each undrawn cell's sum of W x L times the drawn ota's ratio of outline to
W x L (2.66), from `make area` at commit b5bd518. The cores come from the flow bench of the
clean-clone run that the electrical table names.

## Offset spread

The model gives the offset over 10,000 mismatch draws at tt in the fast range (`TRIM_RUN=... make
model-record`, numpy seed 1, on commit 18e26cf's circuit with TRIM_RUN on its clean-clone
`.ci/run`). Its spreads come from 200 seeded mismatch samples of the blocks on the extracted ota,
which hold the same dies as the trim bench's samples of the same seed: each pair's offset, read
at the rail where it works alone (σ 0.97 mV for the NMOS pair and 1.02 mV for the PMOS pair,
correlation +0.50, from +0.39 to +0.60 at 95%), and the DAC's units (σ 1.37% a unit, with 5.00%
common to the bank). Each draw goes through the search with the half step and the search's noise
estimate (3.9 uV rms each decision, 13.2 uV rms held over the search). The same case on
transistors is the trim bench's 20 samples at tt, with the search in d_cosim.

| Offset (mV) | Model mean | Model σ | Model worst | Beyond 1.5 mV | Transistor mean | Transistor σ | Transistor worst |
|---|---|---|---|---|---|---|---|
| VDD/2, mid-code | -0.69 | 1.02 | 4.95 | 22.5% | -0.62 | 0.98 | 2.56 |
| VDD/2 after the trim | -0.00 | 0.29 | 0.71 | 0.00% | +0.15 | 0.25 | 0.61 |
| 0.3 V after the trim at VDD/2 | -0.00 | 0.29 | 0.71 | 0.00% | +0.15 | 0.25 | 0.62 |
| VDD - 0.3 V after the trim at VDD/2 | +0.07 | 0.95 | 3.42 | 11.4% | +0.08 | 0.68 | 1.43 |

The offset before the trim holds the DAC's own share at mid-code. Code 10000 puts 16 units and
the half unit on ITRP against 15 units on ITRN, which is -0.75 of a step (about -0.75 mV at tt).
At tt the PMOS pair carries almost the whole tail at VDD/2, so the trim found there holds at 0.3 V
as well. At VDD - 0.3 V the NMOS pair works alone and its offset is not trimmed, which leaves
11.4% of the draws beyond 1.5 mV there. The specification prints that offset and sets it no
limit. The codes found run from 11 to 19, and no draw saturated the DAC.

The spreads agree within their 95% intervals. On 16 of the 20 dies the model and the transistors
end within 0.14 mV of each other after the trim. On the other four the transistors' search stops
one code lower than the model's, as if the comparator read its input about 0.1 mV lower, which
also shifts the transistors' mean after the trim to +0.15 mV. The records of the long runs give
the comparison die by die.

![Offset spread](plots/offset_spread.png)

Offset after the trim in the model's 10,000 draws, at VDD/2 and at VDD - 0.3 V (model, `make
model-record` run as above, drawn by `make datasheet-plots` from its record).

The same draws give the offset across the whole input range. Each pair's share of Gm follows its
current in the ota's common-mode sweep of the model bench (0.1 V steps), at the gm/I that it shows
alone at its rail. At tt the PMOS pair carries the tail up to about 1.8 V, and the trim holds
there (σ 0.29 mV, worst 0.71 mV). The NMOS pair takes over between 1.8 V and 2.1 V, and above it
the offset is that pair's, untrimmed (σ 0.94 to 0.96 mV, worst 3.45 mV, 11.3% to 11.8% of the
draws beyond 1.5 mV). The trim bench's samples at 0.3 V, VDD/2 and VDD - 0.3 V are the transistor
points. The handover moves with the corner. At slow_cold the NMOS pair carries 87% of the tail at
VDD/2, so the trim found there holds toward the upper end instead, and at fast_hot its share at
VDD/2 is under 0.001%. This record was run at tt only.

| Input | NMOS share of Gm | Model σ | Model worst | Beyond 1.5 mV |
|---|---|---|---|---|
| 0.3 V to 1.7 V | 0 to 0.003 | 0.29 mV | 0.71 mV | 0% |
| 1.8 V | 0.04 | 0.29 mV | 0.68 mV | 0% |
| 1.9 V | 0.31 | 0.37 mV | 1.41 mV | 0% |
| 2.0 V | 0.81 | 0.78 mV | 2.88 mV | 5.3% |
| 2.1 V to 3.0 V | 0.98 to 1 | 0.94 to 0.96 mV | 3.45 mV | 11.3% to 11.8% |

![Offset across the input range](plots/offset_across.png)

Offset after the trim across the input range, the model's draws against the trim bench's 20
samples at tt (model from `make model-record` as above; transistors from the trim bench of the
clean-clone `.ci/run` of commit 18e26cf, extracted ota).

## Crossing corners

Ten more corners pair process, supply and temperature in the ways that the three sign-off
corners leave out (ss and ff at the other supply end, sf and fs, and the passives at their far
corners). They were run outside CI with `make crossings` at commit 020f65e on the extracted ota,
and the four decks with the logic in d_cosim again at commit f6a0666, which keeps ngspice's trtol
of 1 and holds the start-up deck's RANGE high. The records of the long runs keep every figure and
the settings of each corner. The thd and model benches were not run at these corners, and the
trim decks ran without mismatch. Every figure met its limit.

| Figure | Limit | Worst over the crossings | Corner |
|---|---|---|---|
| Settling time, fast range | at most 6 us | 3.65 us | ss_cold_hi (ss, 3.6 V, -20 C) |
| Settling time, low-power range | at most 40 us | 21.1 us | ff_cold (ff, 3.6 V, -20 C) |
| Phase margin | at least 60 deg | 71.8 deg | ff_cold |
| Open-loop DC gain | at least 60 dB | 87.4 dB | fs_hot (fs, 3.0 V, 85 C) |
| Column error after calibration | at most 5 mV | 0.33 mV | fs_hot |
| Start-up | at most 50 us | 10.2 us | ss_hot (ss, 3.0 V, 85 C) |
| Offset after trim, no mismatch, fast and low power | at most 1.5 mV | 0.32 mV and 0.29 mV | fs_hot |
| Booster phase margin | at least 60 deg | 69.7 deg | ff_cold |
| Booster start-up | at most 10 mV | 0.67 mV | sf_hot (sf, 3.0 V, 85 C) |
| Quiescent current, fast and low power | printed (limits at tt only) | 117.5 uA and 22.9 uA | ff_cold |

The trim over 20 mismatch samples at slow_cold is in the electrical table, from `make
trim-slow-cold` on the extracted ota.

## Logic

cal_sar takes a parameter CHANNELS, 1 for flushrail and 8 for the bank of eight channels. One
step sequence serves every channel, and each channel has its own CMP input with its own
synchroniser and its own 5-bit code (channel n on trim[5n+4:5n]), so eight searches run in
parallel in the same 100 to 101 clocks. cal_sar is synthesised onto sg13g2_stdcell by the kit's
stock OpenROAD flow (`flow/config.mk`) at both sizes, with CLK at 1 MHz, timed at the slow and
the fast library corners with a 5% derate on cells and nets. The figures come from the logic and
flow benches of the clean-clone `.ci/run` of commit 18e26cf.

| Figure | Limit | One channel | Eight channels |
|---|---|---|---|
| Failures of the self-checking testbench | 0 | 0 of 34,681 checks | 0 of 48,400 checks |
| Unknown outputs after reset in Icarus | 0 | 0 of 25,248 output bits sampled | 0 of 98,888 |
| Routing, DRC and antenna violations, unrouted and open nets | 0 | 0 | 0 |
| Worst setup or hold slack, slow library (1.08 V, 125 C) | at least 0 ns | 0.32 ns (hold) | 0.37 ns (hold) |
| Worst setup or hold slack, fast library (1.32 V, -40 C) | at least 0 ns | 0.10 ns (hold) | 0.12 ns (hold) |
| Placed cells, fillers left out | | 130 | 348 |
| Core | | 72.96 x 71.82 um | 115.20 x 113.40 um |

The testbench wraps cal_sar in a comparator model with an offset, the trim step of 1.06 mV, the
half step and a read-out delay. At one channel it checks the code for offsets across the trim
range and beyond it, the step table clock by clock, the switch rules at every change, FAST
through a search with RANGE edges, CAL_START while busy, and a reset in every step of the
sequence. At eight channels each channel has a comparator of its own offset, with cases where two
channels lie beyond the trim range, one on each side, and every channel's code is checked.

## Layout

The ota is drawn by `layout/ota.py` (klayout.db with the kit's PCells) into 145.5 x 196.8 um.
Both input pairs are common-centroid with dummies, the bottom mirror and the top sources are
interdigitated, and the PMOS pair's well is tied to its common source. DRC and LVS were clean in
the clean-clone `.ci/run` of commit 18e26cf (`signoff run signoff/ota.toml`), and the project's
own check of LU.b and the wide-metal spaces passed in the same run (`make kitrules`). Commit 7429d88 took the booster
clamps out of the drawing and pads short Metal2 tracks to Metal2's least area (the design
failures note M2.d). The other cells are simulated as schematics.

The ota's outline is 28,645 um2. The other analog cells are not drawn, and their area is
estimated at 4,019 um2 from their devices' W x L, scaled by the ota's ratio of outline to W x L
(2.66). flushrail's analog part is then about 32,660 um2, and one channel without the bank about
30,890 um2, without the wiring between the cells (`make area` at commit b5bd518,
`layout/area.txt`). Integration gives the area with cal_sar.

![ota layout](ota_layout.png)


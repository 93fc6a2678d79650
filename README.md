# flushrail

flushrail is one channel of the column driver of a segment and micro-LCD panel for a wearable
patch. A rail-to-rail unity-gain buffer copies the gamma voltage VIN onto a 30 pF column and
settles it within 6 us from 130 uA. The amplifier is a single-stage folded cascode with
complementary NMOS and PMOS input pairs, and the column capacitance is its compensation. A
current switch hands the share of the tail current that the PMOS pair does not take to the NMOS
pair through a nested mirror, so the two pairs share one tail current at every common mode. Gm
still rises from the PMOS end of the input range to the NMOS end, as the design notes give. The
offset is trimmed at the supply and temperature of use by a 5-bit current DAC that a
successive-approximation search (SystemVerilog, run in ngspice through d_cosim) sets while the
amplifier runs open loop as a comparator. The analog part uses the sg13_hv devices of IHP SG13G2
on VDD = 3.0 to 3.6 V, and the logic runs on VDDD = 1.08 to 1.32 V.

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

## Results

The datasheet (`doc/datasheet.md`) gives the pins, the operating conditions, every figure over
the three corners, the calibration timing, the model's offset spread and the main curves.

The ota is drawn (`layout/ota.py`) and every bench of `signoff/flushrail.toml` simulates its
extraction (capacitance only), with the other cells as hand-written schematics with the kit's
junction areas and estimated wire loads. flushrail is the bias bank, its FAST shifter and one
`channel`, the cell that the bank of eight channels will repeat. Every figure below was made by
the bench named in one run of `.ci/run` on a clean clone of commit 18e26cf (`make check`, which
runs `signoff run` on both configurations) at tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C) and
fast_hot (ff, 3.6 V, 85 C). Each result is the worst over every corner and mismatch sample of that
run, with the corner (and sample) where it was found. Where a limit applies at tt only, the row
says so, and the worst over the other corners is given beside it. In the Source column,
extracted means the extracted ota with the other cells as schematics.

| Row | Limit | Worst in the run | Bench | Source |
|---|---|---|---|---|
| settle_fast | at most 6 us | 3.69 us (fast_hot) | settle, trim codes 0, 16, 31 | extracted |
| settle_lp | at most 40 us | 21.3 us (fast_hot) | settle, trim codes 0, 16, 31 | extracted |
| phase_margin | at least 60 deg | 72.8 deg (fast_hot) | stability, double injection | extracted |
| dc_gain | at least 60 dB | 88.6 dB (fast_hot) | gain | extracted |
| dc_gain_stretch | at least 66 dB | 88.6 dB (fast_hot), met | gain | extracted |
| thd | at most -50 dBc | -69.7 dBc (fast_hot) | thd | extracted |
| offset_trimmed | at most 1.5 mV, over the 20 samples at tt | 0.61 mV (tt, sample 5); 0.77 mV at fast_hot (sample 14) | trim, 20 mismatch samples at tt and at fast_hot | extracted |
| offset_untrimmed | printed | 2.78 mV (fast_hot, sample 10) | trim | extracted |
| offset_rail_low, offset_rail_high | printed | 0.76 mV (fast_hot, sample 14) and 1.43 mV (tt, sample 20) | trim | extracted |
| offset_trimmed_lp (project) | at most 1.5 mV | 1.06 mV (fast_hot, sample 14) | trim | extracted |
| offset_forced_lp (project) | at most 1.5 mV | 0.24 mV (fast_hot, last bit from each rail) | trim_forced | extracted |
| iq_fast | at most 130 uA at tt | 115.7 uA (tt); 117.2 uA at fast_hot | iq | extracted |
| iq_lp | at most 25 uA at tt | 22.2 uA (tt); 22.4 uA at slow_cold | iq | extracted |
| function_tt | at most 5 mV at tt | 0.27 mV (tt) | system, tt | extracted |
| function | at most 5 mV | 0.31 mV (fast_hot) | system | extracted |
| startup | at most 50 us | 10.2 us (fast_hot) | startup, from cold in three supply orders and a reset in a search | extracted |
| booster_pm (project) | at least 60 deg | 70.5 deg (slow_cold) | boost | extracted |
| booster_start (project) | at most 10 mV | 0.67 mV (fast_hot) | boostup | extracted |
| output_swing_low, output_swing_high (project, printed) | printed | 0.18 V and VDD - 0.17 V (fast_hot), static error within 1 mV | swing | extracted |
| model_settle_fast | at most 15% | 6.5% (slow_cold) | model, codes 0, 16, 31 | model against extracted |
| model_settle_lp | at most 15% | 6.4% (slow_cold) | model, codes 0, 16, 31 | model against extracted |
| model_tail_fast (project) | 30 to 35.2 uA | 32.2 to 33.0 uA | model_bias | extracted |
| logic_bench | 0 failures | 0, at one and at eight channels | logic, Icarus | RTL |
| logic_reset | 0 unknowns | 0, at one and at eight channels | logic, Icarus | RTL |
| flow_violations, flow_violations_8ch (project) | 0 | 0 and 0 | flow, stock OpenROAD flow | routed cal_sar, one and eight channels |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.32 ns and 0.10 ns (hold) | flow, 5% derate | routed cal_sar, one channel |
| flow_slack_slow_8ch, flow_slack_fast_8ch (project) | at least 0 ns | 0.37 ns and 0.12 ns (hold) | flow, 5% derate | routed cal_sar, eight channels |
| ota_pm_10p (project, `signoff/ota.toml`) | at least 60 deg | 80.1 deg (slow_cold) | loop, double injection | extracted, with DRC and LVS clean |

That run ended in SIGNOFF PASS for both configurations, in 19.6 minutes on 8 cores and
133.1 CPU-minutes of user and system time (`/usr/bin/time bash .ci/run` with an empty HOME),
which is about 67 minutes on 2 cores. A second clean-clone run on commit 7806a03, whose swing deck
sweeps from VDD/2 out to each rail, passed with the same rows (the swing within 0.4 mV) in 131.0
CPU-minutes. `doc/records.md` compares its figures with the run before
the channel became a cell of its own and gives each bench's CPU time. The stretch rows print the
boosters' gate levels (booster_gate_bottom and booster_gate_top), Iq at every corner, the output
swing and the model's 40 mV steps. The datasheet's electrical table is typed out from the same
run by `make datasheet-table`. Four planted faults come with the parts that they test: a booster
with its inputs swapped (booster_start), the PMOS pair's well tied to VDD in the layout (LVS,
`signoff/ota.toml`), the bank's fast leg a unit too wide, which raises iq_fast and moves the
model's tail current out of its band (model_tail_fast), and a search that keeps a bit on the
wrong comparator level (logic_bench). `signoff/pending` lists every row that is not met and every
part that is not built, with its figure and reason, and CI prints it. It holds the bank of eight
channels, which is later work. The runs outside CI (the crossings, the trim over mismatch at
slow_cold, IBIAS's range, the pair crossover, the DR9 sweep and the model's offset spread) are in
`doc/records.md`, and the design notes are in `doc/design.md`.

## Use

Two commands, from a fresh clone on a machine with ngspice, Icarus Verilog, Yosys, OpenROAD
with its flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and signoff.
`.ci/run` also needs the following, and stops with a message if one is missing:

- root, because it installs make, git and python3 with apt-get, and then pytest and numpy (and
  klayout where python3 lacks it) with pip
- the EDA Python with the klayout module, named in `PYTHON_EXE` (`/opt/eda/bin/python3` by
  default), which draws the ota with the kit's PCells and runs the kit-rule check
- ngspice's Icarus bridge `/usr/local/lib/ngspice/ivlng.so`, through which d_cosim runs cal_sar

`make datasheet-plots` needs matplotlib as well.

```
bash .ci/run     # installs the packages, builds from source, runs the tests and the sign-off
make tt          # runs every bench at the typical corner in one signoff call across the cores, and prints its figures
```

`make tt` took 8.9 minutes on 8 cores (534 s, and 3,349 CPU-s of user and system time, from
`/usr/bin/time make tt` with an empty HOME in a clean clone of commit 306e1fd, the build
included). On 2 cores expect about 28 minutes.

The test command is `make check`: the tests of the scripts (measurement, model, the logic's and
the flow's report parsers, layout), the project's
own reading of LU.b and the wide-metal spacing on the drawn ota (`make kitrules`), then `signoff
run` whole on `signoff/flushrail.toml` and `signoff/ota.toml`, then the open items.

`make crossings` runs the short benches and the four decks with the logic in d_cosim at the
crossing corners of `records/crossings.toml`, `make trim-slow-cold` the trim's 20 mismatch
samples at slow_cold, `make ibias-range` the quiescent current and settling with IBIAS 10% either
side of 1 uA, and `make model-record` the model's offset spread over mismatch, all outside CI. `doc/records.md`
keeps what those runs and the other long runs gave. `make logic` and `make flow` run cal_sar's
testbenches and its OpenROAD flow by hand. `make datasheet-plots` draws the datasheet's curves
from a signoff run's tables (PLOT_RUN) and the model's record, and `make datasheet-table` types
out its electrical table from the same run's logs. SHEET_RUN names that run on the plots, in the
captions and above the table.

signoff is a tool that the project needs: it runs every bench at every corner and holds each
figure to the specification's limits, which are locked in `signoff/flushrail.limits.toml` and
`signoff/ota.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Layout of the sources

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a leaf cell (ota, biasbank, switchref, trimdac, outsw, tgate, interlock, lvlup, sense), the cells of instances `channel.sp` (everything of one channel but the bank) and `flushrail.sp` (the bank, its FAST shifter and one channel), and the logic's d_cosim wrappers `cal_sar_cosim.sp` (one channel) and `cal_sar_cosim8.sp` (eight). `trimdac.sp` and `cal_sar_cosim8.sp` are typed out by `trimdac.py` and `cal_sar_cosim8.py`. |
| `layout/` | `ota.py`, the klayout.db script that draws the ota into `build/gds/ota.gds`, `kitrules.py`, the project's own LU.b and wide-metal check, `plot.py`, which draws `doc/ota_layout.png`, `area.py`, which writes the channel's area into `area.txt` (`make area`), and `matching.py`, which prints the drawing's matching facts (`make matching`) |
| `rtl/` | `cal_sar.sv`, the calibration search for any number of channels (CHANNELS), `cal_sar_cosim.sv` and `cal_sar_cosim8.sv`, its d_cosim tops for one and eight channels, and in `tb/` its self-checking testbench and reset test, both run at one and eight channels |
| `flow/` | the stock OpenROAD flow's design configuration, constraints and hooks for cal_sar |
| `benches/` | plain ngspice decks, one a bench |
| `flushrail/` | `measure.py`, the figures of each bench from the tables its deck writes, the command benches `boost.py` (the boosters' loops), `model_bench.py` (block simulations and the model against a transistor step), `logic.py` (cal_sar's testbenches) and `flow.py` (the OpenROAD flow and its timing), the behavioural model `model.py`, `plots.py`, which draws the datasheet's curves, and `sheet.py`, which types out its electrical table |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `records/` | the configuration of the runs outside CI (crossings, forced trims) |
| `tests/` | tests of the scripts, their cases, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots, design notes, design review, design failures and the records of the long runs |

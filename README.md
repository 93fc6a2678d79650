# flushrail

flushrail is one channel of the column driver of a segment and micro-LCD panel for a wearable
patch. A rail-to-rail unity-gain buffer copies the gamma voltage VIN onto a 30 pF column and
settles it within 6 us from 130 uA. The amplifier is a single-stage folded cascode with
complementary NMOS and PMOS input pairs, and the column capacitance is its compensation. A
current switch hands the share of the tail current that the PMOS pair does not take to the
NMOS pair through a nested mirror, so Gm stays flat across the common mode. The offset is
trimmed once by a 5-bit current DAC that a successive-approximation search (SystemVerilog, run
in ngspice through d_cosim) sets while the amplifier runs open loop as a comparator. The analog
part uses the sg13_hv devices of IHP SG13G2 on VDD = 3.0 to 3.6 V, and the logic runs on
VDDD = 1.08 to 1.32 V.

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

## Results

Every figure of the first cut comes from the schematic, which is the hand-written cells with the
kit's junction areas and estimated wire loads, because no layout is drawn yet. Each was made by
the bench named, in one run of `signoff run signoff/flushrail.toml` at tt (3.3 V, 27 C),
slow_cold (ss, 3.0 V, -20 C) and fast_hot (ff, 3.6 V, 85 C). The result is the worst corner's,
and the corner is given beside it.

| Row | Limit | Result | Bench | Source |
|---|---|---|---|---|
| settle_fast | at most 6 us | 3.18 us (fast_hot) | settle | schematic |
| settle_lp | at most 40 us | 18.7 us (fast_hot) | settle | schematic |
| phase_margin | at least 60 deg | 71.7 deg (fast_hot) | stability | schematic |
| dc_gain | at least 60 dB | 52.9 dB (fast_hot), not met | gain | schematic |
| thd | at most -50 dBc | -69.3 dBc (fast_hot) | thd | schematic |
| offset_trimmed | at most 1.5 mV | 0.50 mV (tt, 20 samples) | trim, 20 mismatch samples at tt | schematic |
| offset_untrimmed | printed | 4.80 mV (tt, 20 samples) | trim, 20 mismatch samples at tt | schematic |
| iq_fast | at most 130 uA | 112.9 uA (tt) | iq, tt only | schematic |
| iq_lp | at most 25 uA | 21.3 uA (tt) | iq, tt only | schematic |
| function_tt | at most 5 mV | 0.35 mV (tt) | system, tt | schematic |
| function | at most 5 mV | 0.44 mV (fast_hot) | system | schematic |
| startup | at most 50 us | 10.2 us (fast_hot) | startup | schematic |
| model_settle_fast, model_settle_lp | at most 15% | not built | model | model |

The settling rows are meant for the extracted core. Until the core is drawn they are judged on
the schematic, and `signoff/pending` says so. Every row that is not met, and every part of the
specification that is not built yet, stands in `signoff/pending`, with its figure and reason.

## Use

Two commands, from a fresh clone on a machine with ngspice, Icarus Verilog, the IHP SG13G2 kit
under `$PDK_ROOT` and signoff:

```
bash .ci/run     # installs the packages, builds from source, runs the tests and the sign-off
make tt          # runs the whole channel at the typical corner, bench by bench, and prints its figures
```

The test command is `make check`: the measurement tests, then `signoff run
signoff/flushrail.toml` whole, then the open items.

signoff is a tool that the project needs: it runs every bench at every corner and holds each
figure to the specification's limits, which are locked in `signoff/flushrail.limits.toml`. Only
a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the sources

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a leaf cell (ota, biasbank, trimdac, outsw, tgate, interlock, lvlup, sense), the top cell `flushrail.sp` and the logic's d_cosim wrapper `cal_sar_cosim.sp`. `trimdac.sp` is typed out by `trimdac.py`. |
| `rtl/` | `cal_sar.sv`, the calibration search, and `cal_sar_cosim.sv`, its d_cosim top |
| `benches/` | plain ngspice decks, one a bench |
| `flushrail/measure.py` | the figures of each bench, from the tables its deck writes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |

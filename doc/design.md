# flushrail design notes

## Amplifier

The ota is a single-stage folded cascode. A PMOS tail source gives I_T = 32 uA in the fast
range. The PMOS pair (480/0.5 um a side) sits in its own n-well tied to its common source. A
current-switch PMOS beside it, with its gate at VSW, takes the share of I_T that the pair leaves,
and a 1:1 NMOS mirror hands that share back as the tail of the NMOS pair (200/1 um a side). So
I_n + I_p = I_T at every common mode. Gm is not flat, though. From 0.3 V, where the PMOS pair
works alone, to VDD - 0.3 V, where the NMOS pair does, it rises by 12% to 22% in the fast range
and by 29% to 39% in low power over the three corners. These figures, and the others below that
name the model bench's block decks, come from `signoff sim signoff/flushrail.toml model --corner
tt,slow_cold,fast_hot -j 2` at commit 842ea1e on the extracted ota. That run stopped with an
error in its settling comparison after every block deck had run, and the figures were read from
the decks' logs with the bench's own reader (`block_figures` in `flushrail/model_bench.py`).

The NMOS pair folds into two fixed cascoded PMOS sources of I_F = I_T. The PMOS pair folds into a
wide-swing cascoded NMOS mirror that makes the single-ended output, so the whole tail current
reaches AOUT in slew. The trim currents enter the two bottom folding nodes: ITRP on the mirror's
input side lowers AOUT, ITRN on the output side raises it. The bottom mirror and every cascode
but the two regulated output cascodes are at L = 2 um.

At VDD/2 the PMOS pair carries nearly all of I_T at tt (the NMOS share I_n / I_T is 0.15%), and
the NMOS pair carries most of it at slow_cold (87% in the fast range and 91% in low power at
VIN = 1.5 V), in the model bench's block decks. VSW sits near VDD - 1.42 V at tt (not recorded:
from an operating point that no deck or record keeps).

### Output stack

Each output stack is a regulated cascode with a drain guard above it.

- The bottom booster makes ITRN follow ITRP by driving the gate of XMN8 (gbn). Its PMOS input
  pair (10/1 um, wells on VDD) works at 0.1 to 0.25 V and loads into an NMOS mirror. The body
  effect of the wells puts its tail btail about 0.65 V above gbn, which leaves the output room to
  regulate at every corner (not recorded: both figures are from operating points that no deck or
  record keeps).
- The top booster makes foldr follow foldl by driving the gate of XMP6 (gbp). Its NMOS input pair
  sits in the substrate at VDD - 0.25 to VDD - 0.1 V (not recorded, as above) and loads into a
  PMOS mirror.
- Each booster's tail is 1 uA in the fast range, from VBP at the bottom and VBN at the top, so it
  follows FAST (0.17 uA in low power).
- The boosters have no clamps. The weak twins first drawn on each booster's output (0.3/20 um,
  about 1/13,000 of their cascodes' W/L) never clamped and were taken out at commit 7429d88.
  While a cascode is in triode, as in calibration with AOUT at a rail, its booster's tail
  headroom alone limits how far the gate runs: gbn cannot rise above btail, and gbp cannot fall
  below ptail.
- XMN8 and XMP6 are short (160/0.8 um and 240/0.6 um) at the first cut's W/L, so their gates load
  the boosters lightly. They need no length for gain, because the booster gives it.
- The drain guards XMN11 (gate on VCP) and XMP11 (gate on VCN) each take about half of the supply
  from the cascode at the far end of the swing. Without them the impact-ionisation current from
  XMN8's drain to the substrate, which bypasses the regulation, held the gain near 58 dB at
  fast_hot with the output at VDD - 0.3 V (not recorded: a gain bench run on the circuit before
  the guards, which no record keeps). At its own end of the swing each guard is fully on.

### Layout

The ota is drawn by `layout/ota.py`, a klayout.db script that places the kit's PCells one at a
time and draws the wiring as rectangles on hand-chosen tracks. The cell is 145.5 by 196.8 um
(`signoff run signoff/ota.toml`, area 28,645 um2), and its extraction carries capacitance only.

- The left column holds both input pairs between the two boosters, each booster level with the
  cascode that it drives. The right column holds the wide sources, cascodes and mirrors.
- The PMOS pair is drawn as ABBA over BAAB in its own n-well, which is tied to `tail`, with a
  dummy at each row end. The current switch shares the diffusion at the far end of both rows.
- Ten fingers a side of the NMOS pair cannot be split evenly over two rows, so one row holds both
  sides with equal centroids about a dummy pair in the middle, and dummies at both ends.
- The top sources XMP3 and XMP4 are interdigitated with the tail source at both ends of each row,
  and the bottom mirror XMN5 and XMN6 alternate finger by finger over two rows.
- Matched nets (ITRP and ITRN, foldl and foldr, INP and INN) take Metal3 spines mirrored about
  each column's axis. Every row has substrate or well ties above and below it.
- Every port is labelled on its Metal3 spine in the top cell.

The drawing leaves three things that the benches do not see. `make matching` prints them from
the placement of `layout/ota.py` (`layout/matching.py`, in the EDA Python), and the figures below
are its output at commit 842ea1e.

- The bottom mirror's two rows are not a common centroid vertically. The upper row holds 16
  fingers on ITRP and 14 on ITRN, the lower row the reverse, so the ITRP and ITRN halves share
  one horizontal centroid but lie 1.67 um apart vertically (rows 25.04 um apart).
- Each booster's input pair is two separate two-finger devices side by side, with their
  centroids 4.26 um apart and no dummy fingers. XB1 and XB2 sit beside the booster's tail
  source, and XP1 and XP2 likewise.
- The PMOS pair's n-well is tied to `tail` and covers 2,196 um2 with a perimeter of 192 um. Its
  junction to the substrate is in neither netlist. The schematic ties the pair's bodies to
  `tail` without a well element, and the extracted ota (Magic, capacitance only, as every bench
  of the sign-off configuration simulates it) holds no element between `tail` and VSS. That
  junction capacitance has not been estimated.

![ota layout](ota_layout.png)

## Bias bank

IBIAS (1 uA) enters a stacked NMOS diode. Its legs sink the VBP branch: 0.5 uA always and 2.5 uA
more through a transmission gate on FAST and FASTB, so the two ranges differ by 6:1. VBN, VCP,
VCN and VBD all follow the VBP branch. VCP and VCN come from self-cascode stacks whose upper
device has the density of the ota's cascodes and whose lower device, in triode, sets the drop
that the protected device keeps. Each stack also carries a share of 0.25 uA from IBIAS alone
(XMVF, a copy of the first VSW diode, into VCN, and XMCF and XMCG from IBIAS out of VCP). Without
it the drop fell with the sixth of the current in low power, the ota's bottom mirror and top
sources sat in triode there (ITRP at 0.105 V at fast_hot against 0.124 V of saturation), and
the boosters' offsets moved the trim between the ranges. With it ITRP sits at 0.161 V in low
power and 0.199 V in the fast range at fast_hot. These ITRP levels are not recorded: they come
from operating points that no deck or record keeps.

VSW comes from two PMOS diodes on 0.5 uA taken from IBIAS alone, so it does not move with FAST
and the code found in the fast range holds in low power. Each channel makes its own VSW in the
cell `switchref`, because a line shared by eight channels would carry every neighbour's tail
swing through its XMSW gate into the victim's current switch. The bank keeps one copy of the two
diodes for the gate of XMVF, so a single channel carries 0.5 uA more than when it shared the
bank's VSW.

Every branch of the bank but the reference pair takes a parameter `scale`, 1 in flushrail and 4
in the bank of eight channels. The widths (and the finger counts of XMB and of the trim-unit
copies) scale, so the branches run at four times their currents from the same 1 uA and the bias
lines, loaded by eight channels' gates, keep their time constants near those of one channel.
flushrail keeps scale = 1 and its current rows.

## Cells

flushrail is the bank, the FAST shifter and one `channel`. The channel holds the trim shifters
and DAC, the ota, the three switches with their shifters and the interlock, the sense and its own
`switchref`. It takes the bias lines VBP, VCP, VBN, VCN and VBD and the reference node IBIAS from
the bank. The benches that drive the leaf cells directly (gain, stability, swing, boost, the
model's block decks and trim_forced) place the bank and a `switchref` beside the ota in the same
way. Only the leaf cells are listed in signoff's library, so the ota keeps its layout and its
extraction inside the channel.

VBN biases the bank's own VCP and VBD sinks and the tail of the ota's top booster. The ota's
bottom mirror biases itself.

## Trim

The DAC has 31 unit PMOS sources (1/5 um, 0.19 uA in the fast range), each its own instance for
its own mismatch draw, grouped as 1, 2, 4, 8 and 16 under cascodes of equal width a unit. D high
steers a group to ITRP. A half unit (two units in series) sits on ITRN while S (sense_en) is high
and on ITRP in drive, which moves the drive level half a step beyond the level found. One step is
1.06 mV at tt in the fast range, 0.82 mV at slow_cold and 1.27 mV at fast_hot on the first cut's
schematic (not recorded: from operating points that no deck or record keeps). On the extracted
ota the model bench's trim deck gives 0.99 mV, 0.78 mV and 1.18 mV in the run named under
Amplifier, and the DR9 sweep in the records of the long runs gives 1.18 mV at fast_hot. The
datasheet compares the trim range at each corner with the ±16 mV of the specification.

## Switches and control

| Cell | Function |
|---|---|
| lvlup | 1.2 V to VDD shifter, cross-coupled hv PMOS over hv NMOS inputs with weak NMOS keepers. Its `set` parameter swaps two MIM skew capacitors so that it powers up with OUT = set while VDDD is off. |
| interlock | cross-coupled NOR gates with fast break and slow make, so FBEN and CALEN never overlap |
| tgate | SW_FB and SW_CAL, under 1 kOhm from 0.3 V to VDD - 0.3 V |
| outsw | SW_OUT, under 500 Ohm over the same range, with the 200 fF OUT route estimate |
| sense | hv NAND of AOUT and sense_en, an hv gain inverter, then a stage on VDDD; no current while sense_en is low |

The shifters of FAST, TRIM4, SW_OUT and SW_FB have set = 1, the others set = 0, which is the
state that cal_sar resets to: drive, with the trim at mid-code.

cal_sar drives sw_out and sw_fb from one flop, and sw_cal and sense_en from another, so SW_FB
never conducts without SW_OUT. Its fast output is range OR busy, which follows RANGE while reset
is held and stays at 1 through a search.

CAL_START passes a two-flop synchroniser with busy carried beside it, so an edge sampled while a
search runs is dropped even when it leaves the synchroniser after busy falls. RST_N is released
without regard to CLK. In the reset state every flop's next value equals its reset value, so a
release close to a clock edge cannot move the state. The flow's constraints still time recovery
and removal for a release 2 to 200 ns after a rising edge.

cal_sar takes a parameter CHANNELS, 1 in flushrail and 8 in bank8. The step sequence, trial_bit,
the switch flops, busy, done and fast are shared. Each channel has its own two-flop synchroniser on
its bit of cmp and its own 5-bit code, so every channel runs its search in the same 101 clocks.
cmp is CHANNELS bits wide and trim 5 x CHANNELS, with channel n on trim[5n+4:5n], so at
CHANNELS = 1 the ports are those of the single channel. The eight-channel d_cosim top
(`rtl/cal_sar_cosim8.sv`) has one input vector but two output ports, because ngspice's Icarus shim
carries at most 32 bits a port and hangs on a wider one. The shim numbers the ports in declaration
order, so the instance in `spice/cal_sar_cosim8.sp` still lists its 47 outputs as one vector. The
testbench, the reset test and the flow run at both sizes.

## Logic verification and flow

`rtl/tb/cal_sar_tb.sv` wraps cal_sar in a comparator model (an offset, a step of 1.06 mV, the
half step steered by sense_en, and a read-out delay from a trim change to CMP). It sweeps the
offset over -20 to +20 mV in 173 uV steps and to ±60 mV, each at a read-out delay of 2.3 us and
at 20 ps either side of a clock edge, and takes each search level 2 uV either side. The expected
code is found by scanning all 32 levels in the testbench. It checks the step table clock by
clock, the switch rules at every change of the outputs, FAST against RANGE, CAL_START at 13
positions through a search, and a reset at 22 positions, each 1/4 period after a falling edge and
20 ps either side of the next rising edge. `rtl/tb/cal_sar_reset_tb.sv` starts with every input
unknown and counts unknown output bits after reset over 16 input cases. Neither testbench catches
a missing reset on start_sync, cmp_sync or trial_bit, because an unknown condition in Verilog
reads as false and those flops refill within three clocks.

The flow (`flow/config.mk`, `flow/cal_sar.sdc`) follows the corner settings of the kit's stock
OpenROAD flow for two library corners, with the track pitches and layer adjustment that IHP
needs, and reads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of sg13g2_stdcell from
the kit. CLK is 1 MHz, the outputs must settle within 200 ns of a clock edge, CMP and
CAL_START must reach their first synchroniser stage within 5 ns, and RANGE must reach FAST
within 10 ns. `flushrail/flow.py` runs the flow in a work folder of its own, then counts the
router's DRC markers, antenna violations, unrouted nets and nets that the extracted SPEF leaves
open, and times the routed block in OpenSTA with one library loaded at a time.

## Behavioural model

The model (`flushrail/model.py`) treats the ota as a transconductor behind one pole at f_nd. The
pairs steer I_T tanh(Gm(V_cm) v_d / I_T) to the output, and the trim takes its difference
ITRP - ITRN off it. The output therefore sources I_T less the difference and sinks I_T plus it,
and XMP6 caps the source current at I_F = I_T. The current drives C_out at AOUT, then R_sw, the
OUT route C_route and the three-section column, behind R_in and C_in at the input. The linear
part is discretised exactly over 20,000 fixed steps a window, and the loop starts settled at its
own trim offset, I_T / Gm atanh(difference / I_T). Full steps are read with the 5 mV band of the
settle bench and small steps with 0.5 mV. The offset is
V_os = (gm_n V_os_n + gm_p V_os_p) / (gm_n + gm_p), with each pair's gm taken as its current times
the gm/I that it shows alone at its rail. The trim adds (I_ITRN - I_ITRP) / Gm(V_cm), so a step is
2 I_u / Gm. The search keeps a bit while the comparator reads high, and the half unit moves to
ITRP in drive.

At codes up to 15 ITRN carries more than ITRP. Late in a rising step XMN8 would then have to
carry current upwards, from ITRN to AOUT, and it turns off instead. The model gives the output
XMP6's current alone from then on and lets ITRN take the rest, up to the charge Q_trn that lifts
ITRN from ITRP's level to its own free level near VDD. XMN8 conducts again only once ITRN has
given that charge back, and after that the bottom booster still needs t_gate to lift XMN8's gate
from VSS. At tt the transistor column overshoots by 49 mV at the end of the fast rise at code 0,
and a transient that saved ITRN showed it falling to about 10 mV before XMN8 conducts (not
recorded: from a run that no deck or record keeps). Falling steps and codes 16 and above never turn
XMN8 off.

| Block deck | What it gives the model |
|---|---|
| `benches/model_ota.sp`: the ota with 0 V sources at the tail cascode and the current switch, AOUT held | Gm and V_os across the common mode (±1 mV DC sweeps), I_T and I_n / I_T, R_sw (a second outsw carrying 10 uA), and at 0.3 V, VDD/2 and VDD - 0.3 V f_nd (from Gm's phase at the loop's crossover), C_out and C_route, C_in at VDD/2 |
| `benches/model_trim.sp`: the unity-gain loop at VDD/2, codes 16, 17, 0 and 31, both ranges | I_u, the half unit, the step and the range, and ITRP - ITRN in drive at each code |
| `benches/model_charge.sp`: the ota at the top of a rising step, code 0, both ranges | Q_trn from a down and up ramp of ITRN, and t_gate as the time until XMN8 carries a quarter of I_T once ITRN drops to VSS |
| `benches/model_noise.sp`: the loop into the column, the driver kept quiet, then AOUT open loop at AC with SW_OUT open | output noise at the column, and the search's open-loop gain and input-referred density |
| `benches/model_settle.sp`: the top cell at codes 0, 31 and 16 | the transistor steps that the model is compared with |
| `benches/model_bias.sp`: the ota's tail alone | I_T of both ranges, for the model_tail_fast row |

The source, column and step levels reach every deck as one `.param` line from
`model.deck_parameters()`. Each code gets a full step up and down from 0.3 V to VDD - 0.3 V in
each range, in windows of 8 us (fast) and 40 us (low power). Code 16 adds 40 mV steps about VDD/2
in windows of 10 us and 3 us. The model bench (`flushrail/model_bench.py`) fits the model at the
corner and runs it on each step. model_settle_fast and model_settle_lp take the largest
disagreement over codes and edges, and the small steps are printed beside them.

The search's noise is an estimate, because ngspice has no periodic noise analysis. In the search
SW_OUT and SW_FB are open and SW_CAL ties INN to VIN, so the ota decides open loop with only C_out
at AOUT. The search part of `benches/model_noise.sp` keeps the loop's operating point but opens
it at AC, with the feedback gate fed from AOUT through 1e18 H and returned to VSS through 1 F.
INN then sits at AC ground, an AC run gives the open-loop gain from VIN to AOUT, and .noise gives
the density S_in referred to VIN open loop. Both sweeps start at 0.01 Hz. The bench takes A0 as
the gain at 0.01 Hz and AOUT's open-loop pole f_p where the gain falls 3 dB below it. It refuses
a gain table that never falls 3 dB, stays at 40 dB or less, or starts less than a decade below
f_p.

A bit of the search lasts T_bit = 16 us (16 clocks at 1 MHz), and f_p lies at 1.5 Hz to 1 kHz,
far below 1 / T_bit. AOUT therefore integrates VIN over a decision, and the comparator reads the
mean of the input over T_bit, whose power response is sinc^2(pi f T_bit). The whole search takes
about T_search = 100 us. Noise below 1 / T_search hardly moves within one search and acts on it
as an offset would, so it is drawn once a search and added to every decision. Each decision adds
its own draw of the rest:

- sigma_decision^2 is the integral of S_in sinc^2(pi f T_bit) from 1 / T_search (10 kHz) up.
- sigma_held^2 is the same integral from the sweep's 0.01 Hz up to 1 / T_search.

The equations are in `model.py` and the integration in `model_bench.py`, which follows sinc^2's
lobes on a linear grid up to 400 / T_bit (25 MHz). Beyond that less than 3e-4 of a white density's
power is left. The bench refuses an f_p above 1 / T_bit, where the ota would no longer integrate
a decision. The held part is mostly flicker noise and so depends on the sweep's 0.01 Hz start,
through the number of decades below 10 kHz. Until this split the bench integrated S_in from
0.01 Hz to f_p and drew that afresh for each decision. That band is one that a 16 us decision never
sees, and it left out the white noise above f_p that a decision does see.

| Search, open loop at VDD/2 | tt | slow_cold | fast_hot |
|---|---|---|---|
| A0, fast / low power (dB) | 145.0 / 124.9 | 158.0 / 162.1 | 105.8 / 99.3 |
| f_p, fast / low power (Hz) | 38.6 / 56.5 | 11.3 / 1.50 | 942 / 236 |
| Earlier estimate, 0.01 Hz to f_p, fast / low power (uV rms) | 11.2 / 12.3 | 7.0 / 6.2 | 13.4 / 14.0 |

These figures come from `signoff sim signoff/flushrail.toml model --corner CORNER` at each corner,
at commit c65d0d6, on the extracted ota (model figures from .noise and AC). The bench took
380 CPU-s at tt (`/usr/bin/time` around `signoff sim`). The boosted output cascodes give far
more gain than the plan's 90 dB, which puts f_p so low. The same runs meet model_settle_fast and
model_settle_lp at 5.5% and 6.3% (tt), 6.6% and 6.4% (slow_cold), and 4.6% and 4.6% (fast_hot).

The split estimate was run at tt alone, as the model bench of `make model-record` at commit
2c3de56 (`signoff sim signoff/flushrail.toml model --corner tt`, extracted ota, 203 CPU-s). The
same bench at commit 5142643, before the split, took 218 CPU-s. Every other figure that the bench
prints is the same in both runs, to the printed digit. slow_cold and fast_hot were not rerun with
the split.

| Search noise at tt, VDD/2 (uV rms) | Fast | Low power |
|---|---|---|
| Earlier estimate, 0.01 Hz to f_p, each decision (commit 5142643) | 11.2 | 12.3 |
| Each decision, sinc^2 from 10 kHz up (commit 2c3de56) | 3.9 | 7.6 |
| Held over a search, sinc^2 from 0.01 Hz to 10 kHz (commit 2c3de56) | 13.2 | 15.1 |

The model record of the same run (`make model-record` at commit 2c3de56, 10,000 draws, numpy
seed 1, see the records) takes the same draws through the search three times. The split moves
nothing at VDD/2 to the printed digit: the trimmed sigma is 0.290 mV and the worst 0.724 mV with
the split, with the earlier estimate and with no noise at all. At VDD - 0.3 V the sigma is 0.938,
0.937 and 0.937 mV, with 11.62%, 11.51% and 11.57% of the draws beyond 1.5 mV. Either estimate
lies two orders below the 1 mV trim step, so mismatch alone sets the spread.

The settling figures below come from `signoff sim signoff/flushrail.toml model --corner CORNER`
at tt, slow_cold and fast_hot, at commit a5bc354, on the extracted ota (the model against
transistor steps of the top cell). Times are in us, transistor against model.

| Fast range | tt | slow_cold | fast_hot |
|---|---|---|---|
| Full step up, code 0 | 3.26 / 3.14 | 2.99 / 2.86 | 3.50 / 3.45 |
| Full step down, code 0 | 3.34 / 3.35 | 3.00 / 2.99 | 3.69 / 3.72 |
| Full step up, code 16 | 2.68 / 2.82 | 2.38 / 2.54 | 2.98 / 3.11 |
| Full step down, code 16 | 2.78 / 2.79 | 2.50 / 2.50 | 3.06 / 3.09 |
| Full step up, code 31 | 3.20 / 3.37 | 2.84 / 3.03 | 3.56 / 3.72 |
| Full step down, code 31 | 2.42 / 2.43 | 2.17 / 2.18 | 2.67 / 2.70 |
| 40 mV step up, code 16 | 0.44 / 0.48 | 0.39 / 0.42 | 0.50 / 0.54 |
| 40 mV step down, code 16 | 0.44 / 0.48 | 0.39 / 0.42 | 0.50 / 0.54 |
| Largest disagreement, full steps | 5.5% | 6.6% | 4.6% |
| Largest disagreement, 40 mV steps | 10.0% | 9.8% | 6.9% |

| Low power | tt | slow_cold | fast_hot |
|---|---|---|---|
| Full step up, code 0 | 18.74 / 17.56 | 16.77 / 15.70 | 20.74 / 19.80 |
| Full step down, code 0 | 19.10 / 19.05 | 16.76 / 16.63 | 21.34 / 21.43 |
| Full step up, code 16 | 15.97 / 15.92 | 13.97 / 14.01 | 17.28 / 17.75 |
| Full step down, code 16 | 15.79 / 15.75 | 13.90 / 13.79 | 17.59 / 17.66 |
| Full step up, code 31 | 18.58 / 19.19 | 16.62 / 16.82 | 20.86 / 21.48 |
| Full step down, code 31 | 13.67 / 13.64 | 12.05 / 11.96 | 15.22 / 15.29 |
| 40 mV step up, code 16 | 2.00 / 2.01 | 1.45 / 1.48 | 2.41 / 2.41 |
| 40 mV step down, code 16 | 2.00 / 2.00 | 1.49 / 1.49 | 2.40 / 2.40 |
| Largest disagreement, full steps | 6.3% | 6.4% | 4.6% |
| Largest disagreement, 40 mV steps | 0.3% | 1.7% | 0.3% |

| Model figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| I_T, fast (uA) | 32.6 | 32.2 | 33.0 |
| I_T, low power (uA) | 5.60 | 5.64 | 5.62 |
| ITRP - ITRN at code 0 / 31, fast (uA) | -5.65 / +5.83 | -5.53 / +5.72 | -5.78 / +5.97 |
| Q_trn, fast / low power (pC) | 1.74 / 1.63 | 1.52 / 1.53 | 1.96 / 1.82 |
| t_gate, fast / low power (us) | 0.20 / 0.90 | 0.21 / 0.99 | 0.20 / 1.18 |

Both rows are met at every corner, with 6.6% (fast, slow_cold, code 16 rising) and 6.4% (low
power, slow_cold, code 0 rising) at worst. The bench took 375 CPU-s at tt (`/usr/bin/time` around
`signoff sim`, with another run beside it). The model is slower than the transistors on the
rising fast step at codes 16 and 31, and on the 40 mV fast steps by 7% to 10%. A run at slow_cold that saved VBP showed it dipping by 2.8 mV for about 0.7 us as the NMOS
pair takes over, which lifts I_T from 32.2 to about 34.6 uA for that time (not recorded: from a
run that no deck or record keeps). The model holds I_T at its DC value.

The plan expected Gm to stay within ±10% across the common mode, from the two slope factors
alone. The same runs give rises of 12% to 22% in the fast range and 29% to 39% in low power from
the PMOS end to the NMOS end. The settling and stability rows are met with it.

## Benches

The settle, thd, trim, trim_forced, system, startup, iq and boostup benches drive VIN through 5
kOhm, with 50 ns edges in the settle, trim and system benches, and the stability, gain, swing and
boost benches from an ideal source. Every bench but startup, which sources IBIAS from a cascoded hv
PMOS mirror on VDD, models IBIAS as 1 uA with 100 MOhm and 0.2 pF returned to VDD. The settle, thd,
trim, trim_forced, system, startup and iq benches load OUT with the three-section column (1 kOhm, 30
pF), as do the model bench's settling and noise decks. The stability bench loads OUT with 10, 30 and
100 pF lumped, and the gain, boost and boostup benches with 30 pF lumped. The stability and gain
benches break the loop at INN, which the top cell cannot expose, so they instance the analog cells
directly and set the switch gates with DC sources on VDD. The gain bench reads the loop gain at 1 Hz
by series voltage injection. The stability bench injects a voltage and then a current at the same
break and combines the two (Middlebrook's double injection), because voltage injection alone
overstated the phase margin by 4 degrees (design review R4.3). The trim, trim_forced, system and
startup benches run cal_sar in d_cosim. The trim, trim_forced and system benches ramp the supplies
from zero, because the operating point of the ten latching shifters with the logic around them does
not converge.

# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that the
sources now carry. Figures come from schematic runs at tt unless an entry names another corner.

## Amplifier and bias

- **Gain near 55 dB at the swing ends.** The bottom folding nodes sat at 50 mV, so the lower
  mirror devices were in triode. VCN was one diode at a density far above the cascodes'.
  The bottom devices were widened (600 um and 400 um at L = 2 um) and VCN was raised.
- **Biases that held in one range only.** With plain diodes for VCN and VCP, the devices
  that the biases protect had 130 mV of margin in the fast range and none in low power, because
  a diode in strong inversion moves more with a 6:1 current change than a cascode near weak
  inversion. Both biases are now self-cascode stacks at the cascodes' density, whose lower
  device sets the drop. The lower widths (2 um and 6 um) were chosen by sweeping the gain at
  the swing ends in both ranges.
- **Tail source in triode.** Its cascode was a quarter of the width of the top cascodes on the
  same VCP, so it took 0.19 V more of the headroom. It now matches them at 800 um.
- **VSW 0.27 V low.** The second VSW diode had its body at VDD. It now sits in its own well,
  which puts VSW at VDD - 1.42 V.
- **Trim step 1.5 times the design.** The reference copy of the trim unit had a cascode half as
  wide per unit as the DAC's, and the units at L = 10 um were in triode under it, so the DAC's
  units carried more than the reference. Units are now W/L = 1/5 with the same cascode width
  per unit in the DAC and in the bank, which gives 1.06 mV a step in the fast range.

## Switches, shifters and read-out

The figures in this part are not recorded. They come from schematic runs of the cells alone that
no deck or record keeps.

- **Floating latch node in lvlup.** With VDDD off, the low side of the latch had no pull-down,
  floated to 1.46 V and let the output inverter draw 65 uA. Weak cross-coupled NMOS keepers
  (0.3/2 um) now hold it.
- **Unequal shifter delays.** With one skew capacitor a node, the set = 0 and set = 1 copies
  differed by up to 1.7 ns. Each latch node now carries one large and one small MIM capacitor,
  and `set` only swaps them, so both copies have the same delay.
- **Shifter too weak at the DR7 crossing.** A 1.5 um input NMOS gave 1.27 times the latch
  current at sf, -20 C, VDD 3.6 V, VDDD 1.08 V. At 2.5 um it gives 2.17 times.
- **Interlock gap of 0.6 ns.** Strong NOR pull-downs with weak series pull-ups now break fast
  and make slowly (1.7 to 3.4 ns), and a longer make path on the CAL side keeps CALEN at 22 mV
  when both requests rise on one edge, where it had reached 1.66 V.
- **Slow comparator read-out.** With the NAND driving the VDDD stage directly, the read-out
  took 253 ns at the DR7 crossing, because the VDDD stage trips low on the NAND's curve. An hv
  inverter on VDD between them brings it under 12 ns. Shorter devices (1.5 um) cut its load on
  AOUT from 59 fF to 29 fF.
- **Switch resistance at ss, 85 C, 3.0 V.** tgate reached 1.28 kOhm and outsw 559 Ohm there.
  Both are now 1.3 times wider (974 Ohm and 439 Ohm at that point).

## Logic

- **Output vector one bit too wide.** The d_cosim top declared 13 output bits for 12 signals, and
  ngspice warned of mismatched counts. It is now [11:0].
- **Constant select in always_comb.** Icarus refuses `trial_bit[0]` there. The decode moved to a
  continuous assignment.
- **A late CAL_START started a second calibration.** cal_sar's testbench sends a CAL_START pulse
  at positions through a search and compares the code with a reference run. A pulse that rose in
  the last two clocks of busy (clock 96 or 97 after busy rose) passed the two-flop synchroniser
  after busy fell, and the logic took it as a new request: done stayed high for one clock and a
  second search began (`make logic`, 10 failures). Every earlier pulse was ignored. The
  synchroniser now carries busy beside CAL_START, and an edge sampled while busy is dropped, so
  a pulse while busy is ignored wherever it falls (`make logic`, 0 failures).

## Benches

- **Operating point of the whole channel with the logic.** With the d_cosim logic, its output
  buffers and ten latching level shifters, neither the DC operating point nor ngspice's
  transient fallback converged. The trim and system benches now ramp VDD, VDDD, IBIAS and VIN
  from zero over 5 us and hold RST_N low until 8 us, which is also what the part sees.
- **A DC sweep step on a wrong solution.** At slow_cold in low power one step of the gain
  sweep landed 10 mV off, which read as 12 dB of gain. The gain bench now takes each output level
  as its own operating point, with the loop closed at DC through a series source at INN, and
  reads the loop gain at 1 Hz from an AC run (the series-injection ratio -v(fbb)/v(inn)).
- **ngspice control language.** `$range_` reads as a variable named `range_`, and a vector set
  in one plot is not seen from the next. Names are now written with braces, and each case is
  written to its own file for the measurement script.
- **Model bench at slow_cold on reltol 1e-5.** The model's block decks first ran with reltol
  1e-5. At slow_cold the operating point of `benches/model_ota.sp` failed source stepping
  ("Warning: source stepping failed") and the run was void. At reltol 1e-4, as in the other
  benches, every corner converges, and the tt figures were unchanged to four digits.
- **Output capacitance read inside the pair handover.** The model bench first read C_out with the
  common mode at VDD/2. At slow_cold that level lies in the handover between the pairs, and the
  reading (1.7 pF) held a lagging current of the handover as well as the node's capacitance. C_out
  is now read at 0.3 V and VDD - 0.3 V, with the ota's own current from the feedback gate's lag
  taken out. The small steps need it at VDD/2 as well, where at slow_cold it still holds the
  handover (1.92 pF in the fast range).
- **Model fast on the rising step at trim code 0.** With the trim's ITRP - ITRN in the slew
  currents and ITRN's charge Q_trn given back before XMN8 conducts, the model settled 15.7% ahead
  of the transistors at slow_cold in the fast range (code 0, rising), against the 15% limit, and
  13.2% at tt (model bench on the extracted ota, commit 11d5aa5). The transistor column overshot
  by 49 mV at the end of the rise, which the model did not. A second try timed XMN8's gate with
  ITRN dropped to 0.1 V below ITRP, and gave 1.44 us at tt, 0.40 us at slow_cold and 0.71 us at
  fast_hot, where the transistor rise at code 0 takes 0.52 to 0.61 us longer than at code 16 at
  every corner. A transient at tt that saved ITRN showed why (not recorded: from a run that no
  deck or record keeps). ITRN falls to about 10 mV, not to ITRP's level, before the booster lifts
  the gate. The charge deck now drops ITRN to VSS, which gives
  t_gate of 0.20 us (fast) and 0.90 to 1.2 us (low power) at the three corners, and the model
  holds XMP6's current for that time. The largest disagreement is now 6.6% (fast) and 6.4% (low
  power), both at slow_cold (commit a5bc354).
- **Search noise over the drive loop's band.** The model bench integrated the search's
  input-referred density up to Gm / (2 pi C_out), the unity-gain frequency of the loop with C_out
  alone, from a .noise run with the loop closed. That band (39 to 110 MHz in the fast range) lies
  above f_nd, where the referred density rises, and gave 762 uV rms at tt, 251 at slow_cold and
  613 at fast_hot (model bench, extracted ota, commit a5bc354), close to the 1 mV trim step. In the
  search the ota runs open loop with SW_OUT open, so the band is AOUT's open-loop pole. The noise
  deck now opens the loop at AC behind a large inductor, reads A0 and the pole f_p from an AC
  run, and integrates the density referred to VIN open loop from 0.01 Hz to f_p. This gives
  11.2 uV rms at tt (fast range, f_p 38.6 Hz), with 7.0 and 13.4 uV rms at slow_cold and fast_hot
  (commit c65d0d6). A first cut swept from 1 Hz. Behind 1e9 H the inductor loaded AOUT's
  resistance of about 50 GOhm below 20 Hz (not recorded: a run of the noise deck alone at tt), and
  behind 1e15 H the slow_cold pole in low power lay within a decade of 1 Hz, which the bench
  refuses (commit a43c89d). The sweeps now start at 0.01 Hz behind 1e18 H.

- **Operating points at slow_cold from the transient fallback.** At slow_cold the fast range's
  operating point with the output at 0.3 V failed gmin and source stepping, and ngspice fell back
  on a transient one: three of the stability bench's 38 points (one at each load) and one of the
  gain bench's ten (`signoff sim signoff/flushrail.toml stability --corner slow_cold`, and `gain`,
  commit 5142643, extracted ota). At 0.3 V the NMOS pair and its tail device are both off, and the
  fallback left the pair's common source (ntail) at 1.63 V where the DC solution has 0.56 V, and
  swd at 0.34 V against 0.08 V (not recorded: an operating point of the stability deck alone).
  Those three cases read their gain margins up to 1.7 dB apart from the DC point (36.35 dB
  against 37.83 dB at 10 pF). Both decks now carry a `.nodeset` of the bias lines and the column
  from the fast range's point at slow_cold, and every point converges by dynamic gmin stepping at
  slow_cold, tt and fast_hot (commit 5b87a00). The rows' figures are unchanged: 74.31 deg of phase
  margin, 30.44 dB of gain margin and 104.59 dB of DC gain at slow_cold.
- **'Timestep too small' in the d_cosim decks.** ngspice lowers trtol to 1 in any deck with
  XSPICE devices, and the trim, trim_forced, system and start-up decks had raised it again with
  `.option xtrtol=4`, which saved 16 to 19% of their time points. At xtrtol=4 the system deck of
  commit 5142643 stopped at ss, 3.6 V, -20 C at 272.6 us ("cause unrecorded"), with or without
  KLU, and at xtrtol=3 at the same place. After the channel was split out the first `make
  trim-slow-cold` stopped sample 14 at 30.4 us ("trouble with node ibias"). An abstol of 0.1 pA
  ran both of those and stopped sample 7 at 29.9 us instead, where the default had run it.
  xtrtol=2 ran all three, but the crossing run then stopped the trim deck at ff_cold at 151.1 us.
  Each stop came while AOUT slewed through about 1 V at 1 to 2 V/us, in the short step of the
  search or on a falling step. With "cause unrecorded" ngspice names no node that failed to
  converge, so the cuts need not come from Newton's iteration. A dump of every node at the
  last accepted point showed no floating or out-of-range node. On sample 14 at xtrtol=4 the
  default solver, gmin of 1e-14 S, rshunt of 1e12 Ohm, cshunt of 1 fF, method=trap and itl4 of 40
  and 100 each stopped the same way. chgtol of 1e-13 C stopped samples 7 and 14 within the first
  microsecond, and 1e-16 C ran sample 14 and the ff_cold trim at 1.6 to 2 times the CPU time
  (runs of those decks alone, not kept). The cause in the simulator was not found. The four decks
  now keep ngspice's trtol of 1, which ran each of these cases, at about 10% more CPU time than
  xtrtol=2 for a trim sample (107.8 against 97.9 CPU-s at slow_cold, sample 3).
- **Start-up stopped by an input edge in the supply ramp.** With RANGE tied to VDDD through 1 kOhm,
  the start-up deck stopped at ss, 3.6 V, -20 C and at fs, 3.6 V, -20 C with "time reversal in
  Icarus Shim VPI" at 5.0 us, where RANGE crossed the logic's input threshold halfway up the
  ramp, and at ff, 3.0 V, 85 C with 'timestep too small' at 4.1 us. Icarus cannot take back an
  event that ngspice passed to it before rejecting the time step. RANGE is now held at the logic
  level throughout, which drives nothing analog while VDDD is off, and the deck runs at all six of
  those corners (`signoff sim` of the start-up bench at tt, slow_cold, fast_hot, ss_cold_hi,
  fs_cold and ff_hot_lo).
- **Booster start-up on KLU.** With `.option klu`, which takes about a quarter less time a step
  in the other transient benches, `benches/boost_start.sp` stopped at tt with 'timestep too
  small' on node ibias1 at 10.8 us, just after the supply ramp. That bench keeps ngspice's
  default solver.
- **Booster start-up with a maximum step.** `benches/boost_start.sp` at `tran 10n 60u 0 200n`
  took about a quarter of the CPU time of the plain `tran 10n 60u`, but the clean-clone `.ci/run`
  of commit 8a046e5 stopped it at fast_hot with 'timestep too small' on node ibias1 at 9.6 us,
  at the end of the supply ramp, so booster_start gave no value and its planted fault could catch
  nothing. A maximum step of 500 ns stopped the same way at tt at 10.8 us, and 300 ns ran at all
  three corners (`signoff sim signoff/flushrail.toml boostup --corner tt,slow_cold,fast_hot`).
  The stop moves with the step. With no largest step given, ngspice takes the printing step as
  the largest, and `tran 10n 60u` ran at every corner in that run and in the clean-clone runs
  before it: 0.509, 0.561 and 0.671 mV at slow_cold, tt and fast_hot, 410.7 CPU-s for the three
  corners. `tran 20n 60u` and `tran 40n 60u` gave the same three figures in 257.9 and 141.7 CPU-s,
  and with the swapped-booster fault patched into a copy, `tran 40n 60u` gave the same 182.8 to
  1554.4 mV as the CI run's fault check at 10 ns. The deck now runs at 40 ns.

## Output stack

Figures in this part come from the schematic, in `signoff sim signoff/flushrail.toml gain` (or the
bench named) at the corner given.

- **dc_gain at fast_hot with a plain stack.** With two plain devices in each output stack the best
  figure at fast_hot was 52.9 dB (fast range, output at 0.3 V), against the 60 dB of the
  specification. Three attempts on the plain stack are recorded here:
  1. Bottom devices widened to 600 um and 400 um at L = 2 um, with VCN raised: 60.5 dB at tt,
     52.9 dB at fast_hot (DC sweep of the core with ideal gate levels).
  2. VCN swept over about 0.1 V (its diode 2.4 to 3.2 um wide) at fast_hot: 52.2 to 53.6 dB.
     Lower VCN puts the bottom device in triode and higher VCN the output cascode, because the
     two need more than the 0.3 V between them at 53 uA and 85 C.
  3. VCN and VCP from self-cascode stacks, with the lower widths swept over eight pairs at tt.
     The chosen pair gives 60.9 dB at tt and 65.4 dB at slow_cold, and 52.9 dB at fast_hot.
  The fix is the regulated output cascode of the plan. A booster drives each output cascode's gate
  so that its source follows its mirror-side twin.
- **Gain still 58.4 dB at VDD - 0.3 V with the boosters in.** The bottom end rose to 67.5 dB at
  fast_hot, but the top end stayed near 58 dB, and lengthening the output cascode to 2 um gained
  0.5 dB. An operating point showed XMN8 with 3.1 V across it and 0.17 uA of drain-to-body current
  (impact ionisation, PSP's idb) at 16 uA of drain current. That current leaves for the substrate
  ahead of the source, so the booster cannot regulate it, and its slope gave about 2 MOhm at AOUT.
  A drain guard on each side (XMN11 with its gate on VCP, XMP11 on VCN) now takes half of the
  supply. The lowest figure became 83.6 dB at tt, 89.4 dB at slow_cold and 68.9 dB at fast_hot.
- **A booster loop broken on the wrong side.** The first loop-gain bench injected between the
  booster's output and the cascode gate. The gate's capacitance then loaded the injection, and the
  loop gain never fell below 20 dB up to 1 GHz. The bench now breaks each loop at the booster's
  sensing input, whose source (the cascode's source node) is far lower in impedance than the gate.
- **Booster offset in low power at fast_hot.** The bottom booster's lower clamp, a follower from
  btail, leaked about 8 nA, which is a small share of the 1 uA tail in the fast range but not of
  0.17 uA in low power. ITRN then sat 8.8 mV from ITRP (boostup bench, fast_hot). The clamp is now
  20 um long, which gives 3.6 mV.
- **Low-power offset at fast_hot after a fast-range trim.** The first records run of
  `trim_forced` (20 mismatch samples at fast_hot, on the schematic with both follower clamps in)
  read -2.39 mV in low power for sample 11, against the 1.5 mV limit, and the low-power reading
  sat 0.56 to 0.71 mV below the fast one without mismatch. The cause was the leak of the bottom
  booster's follower clamp, which does not fall with FAST, so the booster's offset and ITRN moved
  between the ranges. The followers are gone. Without mismatch the low-power reading now lies
  within 0.08 mV of the fast one at fast_hot (`signoff sim records/crossings.toml trim_forced
  --corner fast_hot --samples 0`, schematic). The trim bench now reads the low-power offset as
  well, and the project's own row offset_trimmed_lp holds it at tt and fast_hot.
- **Booster offsets moved the trim between the ranges.** With the follower clamps gone, the
  extracted ota still read up to 2.02 mV in low power at fast_hot after a fast-range trim
  (`trim_forced`, 20 samples, sample 4), with 0.51 mV in the fast range. Threshold shifts of 2 mV
  forced on one device at a time (schematic, fast_hot) showed the boosters' input offsets moving
  the low-power reading by 0.17 to 0.27 mV each against the fast one. In low power the bank left
  the ota's bottom mirror and top sources in triode (ITRP at 0.105 V against a saturation voltage
  of 0.124 V), so their output conductance over Gm was about four times that of the fast range,
  and each booster's offset, which sets ITRN against ITRP, reached the input four times as hard.
  The VCN and VCP stacks now carry a share of 0.25 uA from IBIAS alone, which lifts ITRP to
  0.161 V in low power at fast_hot. The same shifts then move the low-power reading by under
  0.02 mV.

## Layout

- **Metal2 track under its least area (M2.d).** Taking the booster clamps XBU and XPL out of the
  drawing (commit 7429d88) left a Metal2 track on gbp that met one spine alone. It was 0.47 um
  long at the 0.3 um track width, which is under Metal2's least area of 0.144 um2, and failed
  M2.d in DRC. `layout/ota.py` now pads every short Metal2 track to MIN_TRACK = 0.5 um, in the
  same commit.

Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only, and
again later from a second reading of the plan and the specification. Each finding below held
for the plan. The table gives the case that failed, how much it mattered, the fix that the first
cut carries, and the test or run that covers it. The logic bench is cal_sar's self-checking
testbench in Icarus (``signoff sim signoff/flushrail.toml logic``).

DR8 was found on the first cut. Its fix, the regulated output stack, changed the architecture and
was reviewed again by reading, which gave DR9 to DR11. The circuit as built departs from that
plan with drain guards and differently referenced clamps, and that change was reviewed once more
in the same way (R3.1 and R3.2). The clamps were later found never to clamp and were removed
(R4.2), so DR9 and DR10 below give what the circuit without them does. The built circuit, its benches, their measurements and the
datasheet were then reviewed a fourth time, which gave the R4 findings. Figures marked extracted come from ``signoff run
signoff/flushrail.toml`` in ``.ci/run`` on a clean clone, which simulates the extracted ota with the other cells as schematics.

A fifth review read the released design, its benches, measurements, model and documents, and
gave the R5 findings. The plan for the bank of eight channels was reviewed by reading, by a
reviewer given only the specification and the plan, which gave DR17 to DR19. The channel's own
switch reference and the bank's scale are built. The bank itself is not, so the rows that cover
DR17 to DR19 wait with it in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix in the first cut
     - Covered by
   * - DR1
     - At 4 clocks a bit the comparator has 2 us to move AOUT (0.45 pF) from a rail to the
       sense threshold, so residues under about 1 mV are read wrongly. Because the search keeps
       the last level judged under-trimmed, a sample can end 1.7 mV off.
     - blocks offset_trimmed
     - 16 clocks a bit, calibration in the fast range only, I_u sized from the Gm at VDD/2
       (1.06 mV a step at tt), and a half-step element steered by sense_en that moves the
       drive level half a step beyond the level found.
     - trim bench over 20 mismatch samples; ``make model-record`` (10,000 draws, worst 0.71 mV
       after the trim on the circuit of commit 18e26cf, recorded in doc/records.md); logic bench (half step steered by sense_en,
       each bit judged on its last clock, CMP changing 20 ps either side of an edge).
   * - DR2
     - Output at 0.3 V at fast_hot: the PMOS pair alone and a bottom device at about 48 uA
       with 0.3 V for two devices. At L = 0.45 um the gain falls to 51 to 55 dB.
     - blocks dc_gain
     - Bottom mirror and every cascode at L = 2 um, input pairs at an inversion coefficient
       near 0.1 to 0.15, and the cascode biases VCN and VCP taken from self-cascode stacks at
       the cascodes' own density.
     - gain bench, five output levels, both ranges, every corner; ``make crossings`` at ss_hot
       and ff_hot_lo (3.0 V, 85 C), 78.9 dB and 81.0 dB on the ota's schematic.
   * - DR3
     - A 10 MOhm IBIAS source returned to VDD feeds 1.26 uA at tt, and iq_fast reaches
       132 uA.
     - risks iq_fast
     - Every bench models IBIAS as a cascoded mirror: 1 uA with 100 MOhm and 0.2 pF to VDD.
     - iq bench.
   * - DR4
     - SW_FB closing while SW_OUT is open leaves 0.3 to 0.8 pF on the loop, whose crossover
       then lies beyond the folding and mirror poles.
     - risks function
     - sw_out and sw_fb come from one flop of cal_sar, so SW_FB never conducts without
       SW_OUT, and release goes straight to drive. The sw_out and sw_fb shifters are the same
       cell.
     - system bench (column error after calibration); logic bench (sw_fb never high while
       sw_out is low, checked at every change of the outputs).
   * - DR5
     - RANGE falls during a search, I_T drops to 5 uA mid-bit and DONE rises with a wrong
       code.
     - costs margin
     - cal_sar drives the bank's FAST input and holds it at 1 while busy.
     - system bench, with a RANGE edge during the search; logic bench (FAST held at 1 through
       a search while RANGE toggles).
   * - DR6
     - VDD up before VDDD leaves the level shifters latched by their own imbalance, so SW_FB,
       SW_CAL and SW_OUT can all close. A reset inside a bit swaps sw_cal and sw_fb on one
       edge.
     - costs margin
     - Each lvlup is skewed by its ``set`` parameter to power up in its control's reset
       state, a break-before-make interlock on VDD keeps SW_FB and SW_CAL apart, and RST_N is
       released once VDDD is in range.
     - startup bench: supplies together, VDD 20 us ahead of VDDD, and a reset in bit 2; logic
       bench (a reset at 22 positions through the sequence) and the Icarus reset test.
   * - DR7
     - ss or sf at -20 C with VDD = 3.6 V and VDDD = 1.08 V: the shifter's input NMOS has
       about 0.23 V of overdrive against a stronger latch, so a shifter sized at slow_cold can
       stick.
     - costs margin
     - The input NMOS of lvlup is sized for twice the latch current at that point.
     - Crossing run of lvlup and sense at that point on the schematic, outside CI: the input
       NMOS gives 2.17 (sf) and 2.22 (ss) times the latch current, the shifter flips within
       4.2 ns and sense resolves 50 mV within 12 ns. These figures are not recorded, because
       no deck or record keeps that run. The crossings in the records run the system bench at
       ss_cold_hi and sf_cold (extracted ota, commits 020f65e and f6a0666), where calibration
       through every shifter and sense held the column error within 0.24 mV.
   * - R2.1
     - slow_cold, VIN = 1.5 V. If the VSW diodes carried a bank current that follows FAST,
       VSW would rise by about 0.12 V in low power, the NMOS share of I_T would fall from 86%
       to 14%, and a code found on the NMOS pair would be used on the PMOS pair.
     - blocks offset_trimmed in low power
     - The VSW diodes are fed from IBIAS alone, so VSW does not move with FAST. An operating
       point at slow_cold, VIN = 1.5 V, gave VSW = 1.374 V in both ranges (not recorded,
       because no deck or record keeps that run).
     - The model bench's block decks at slow_cold (``signoff sim signoff/flushrail.toml model
       --corner slow_cold``, commit 842ea1e, extracted) give the NMOS share of I_T at VDD/2
       as 87% in the fast range and 91% in low power. The pair-crossover runs of
       ``trim_forced`` at slow_cold in the records of the long runs.
   * - DR8
     - fast_hot, fast range, output at 0.3 V: XMN8 has 0.125 V against a saturation voltage of
       0.138 V and XMN6 0.174 V, so the plain stack gives 52.9 dB, and 54.3 dB at VDD - 0.3 V.
     - blocks dc_gain
     - Regulated output cascodes. A booster drives each output cascode so that ITRN follows
       ITRP and foldr follows foldl. With the boosters in, the impact-ionisation current of
       XMN8 still held the top end near 58 dB, so a drain guard (XMN11, XMP11) now takes half
       of the supply from each output cascode.
     - gain bench at every corner, extracted: lowest 88.6 dB at fast_hot (stretch row met),
       and 87.4 dB at fs_hot over the crossings in the records (clean-clone run of 18e26cf and
       ``make crossings`` at 020f65e).
   * - DR9
     - fast_hot, last bit entered from a rail with a 0.3 mV residue. A railed booster gate
       takes about 29 us to pull back, twice the 14 us bit.
     - blocks offset_trimmed at fast_hot
     - The output cascodes are shortened at the same W/L, which cuts their gate capacitance
       about sevenfold. No clamp holds the gates (R4.2). What bounds gbn is the bottom
       booster's own tail headroom: with AOUT at a rail it stops near btail, at 1.44 to 1.46 V
       at fast_hot against 0.78 V in drive, and the last trial still leaves the rail within
       its bit.
     - Row offset_forced_lp of the ``trim_forced`` bench at fast_hot, extracted, with the input
       offset forced to -1.25 mV and +1.75 mV so that the last bit starts at each rail with a
       residue of about 0.3 mV of the other sign: codes 14 and 17, 0.124 mV and 0.238 mV in
       low power, and gbn at most 1.461 V (stretch row booster_gate_bottom), in the runs of
       commit cafee7d entered under Bench CPU time in ``doc/records.md``. The trim bench's 20
       samples at fast_hot (row offset_trimmed_lp).
   * - DR10
     - tt, fast range, full rising step at trim codes 0 to 15: XMN8 is cut off late in the
       slew, and the top booster rails its gate low, which adds about 1 us (fast) and 6 us
       (low power) of settling.
     - costs margin
     - The settle bench runs at codes 16, 0 and 31. Neither the follower clamps (R3.1) nor the
       twin clamps (R4.2) ever held a gate, and both were removed. gbp falls until the top
       booster's tail runs out of headroom, to 0.870 V at tt, 0.397 V at slow_cold and
       1.215 V at fast_hot on the rising steps at code 0, and
       the settling at codes 0 and 31 still holds both rows with margin. The model takes the
       cut-off and the gate's return into account (R4.1).
     - settle bench at codes 0, 16 and 31 at every corner, extracted, with gbp's lowest level
       as the stretch row booster_gate_top (the gbp figures above are from the settle runs of
       commit cafee7d entered under Bench CPU time in ``doc/records.md``). Model rows
       model_settle_fast and model_settle_lp at codes 0, 16 and 31.
   * - DR11
     - A booster crossover rule of 6.4 MHz needs 6 to 10 uA a booster, which takes iq_fast to
       about 129 uA.
     - blocks iq_fast
     - No crossover rule. The boosters keep 1 uA (0.17 uA in low power), the output cascodes are
       shortened, and each booster's loop has rows of its own.
     - iq bench, extracted: 115.7 uA and 22.2 uA at tt. stability bench: 72.8 deg at
       fast_hot. booster_pm: 70.5 deg at slow_cold. booster_start: 0.67 mV at fast_hot (all
       from the clean-clone run of 18e26cf).
   * - R3.1
     - Rising step at code 0, fast range: the follower clamps (0.3/10 um, gates on each
       booster's tail) need 0.7 to 0.8 V above threshold to carry the booster's 1 uA but have
       0.6 to 0.7 V, so gbn falls to about 0.2 V and gbp rails. The top gate's pull-back in low
       power (about 2 us) misses the 0.3 us budget at slow_cold.
     - costs margin
     - The followers are removed. The settle rows hold at codes 0 and 31 with margin, so the
       budget of the plan is not needed to meet them.
     - settle bench at codes 0, 16 and 31 at every corner, and the crossings in the records.
   * - R3.2
     - fast_hot, output at 0.3 V: the clamps' leakage (about 8 nA from the bottom follower,
       which does not fall with FAST) loads the bottom booster to a gain of about 25 dB in the
       fast range and 15 dB in low power, and offsets ITRN from ITRP by 4 mV or more in low
       power, which calibration in the fast range does not see.
     - risks offset_trimmed in low power
     - The followers are removed and the twin clamps lengthened to 20 um. The records run of
       ``trim_forced`` before this fix read -2.39 mV in low power for one sample at fast_hot
       (``doc/failures.md``).
     - boost bench: booster loop gain at least 33.0 dB at every corner, extracted. Row
       offset_trimmed_lp of the trim bench, 20 samples at tt and at fast_hot: at most 1.06 mV
       (both from the clean-clone run of 18e26cf).
       The offset that moved between the ranges after this fix came from the bank and is
       entered in ``doc/failures.md``.
   * - R4.1
     - Model bench at tt on the schematic: the model, compared at code 16 alone with one
       symmetric slew current and 29.9 us low-power windows, was 16.7% off the transistors in
       the fast range (code 0, falling) and 18.5% in low power (code 31, rising), the codes and
       edges that settle_fast and settle_lp bind.
     - hides a failure of model_settle_fast and model_settle_lp
     - The output sources I_T less the trim's ITRP - ITRN and sinks I_T plus it, from the trim
       deck in both ranges. At codes up to 15 XMN8 turns off late in a rising step, and the
       model lets ITRN take the charge Q_trn and then waits t_gate for the bottom booster to
       bring XMN8's gate back, both read from a charge deck. The transistor steps run at codes
       0, 16 and 31 with 40 us low-power windows, and each row takes the largest error over
       codes and edges.
     - Rows model_settle_fast and model_settle_lp at every corner, extracted. ``signoff sim
       signoff/flushrail.toml model`` at commit a5bc354 gave at worst 6.6% (fast) and 6.4%
       (low power), both at slow_cold, as tabled under Behavioural model in
       ``doc/design.md``. The row model_tail_fast catches the bank fault in the model.
   * - R4.2
     - Calibration at fast_hot with AOUT at a rail. The booster clamps XBU and XPL, twins of
       XMN8 and XMP6 at about 1/13,000 of their W/L, carry far too little current to hold gbn
       or gbp, so they never clamped and DR9's fix did not rest on them.
     - costs margin
     - XBU and XPL removed (commit 7429d88). gbn can rise no higher than btail and gbp fall no
       lower than ptail, so each booster's tail headroom limits its gate.
     - The stretch rows on gbn's highest level in the trim_forced bench and on gbp's lowest in
       the settle bench, and ``trim_forced``'s row at fast_hot, where the last bit is entered
       from each rail.
   * - R4.3
     - Schematic, tt, fast range, output at VDD/2, 10 pF: series voltage injection alone gave
       87.8 deg of phase margin, against 83.8 deg from Middlebrook's double injection at the
       same break, so phase_margin read about 4 deg high.
     - risks phase_margin
     - Double injection in the stability and ota loop benches (commit 9cc4417), with the gain
       margin printed beside the phase margin.
     - stability bench at every corner and the ota's own loop row. On the extracted ota at tt
       (``signoff sim signoff/flushrail.toml stability --corner tt``, commit a26f808) the
       lowest phase margin is 73.5 deg (fast range, 10 pF, output at VDD - 0.3 V) and the
       lowest gain margin 33.5 dB.
   * - R4.4
     - Settle bench: a flat record read 0 us, so a column that never moved, or stopped 50 mV
       short of VIN, passed settle_fast and settle_lp.
     - hides a failure of settle_fast and settle_lp
     - measure.settle_time now needs the record to start most of the step away from its end,
       and to end within the trim's reach (25 mV) of the driven level (commit 66fd858).
     - tests/test_measure.py: a flat record, a column that stops short and a step the wrong
       way each fail.
   * - R4.5
     - Kit-rule check (``make kitrules``): halving any of six width and run thresholds of the
       wide-metal spaces still passed every test case, so a wrong threshold went unseen.
     - hides a kit-rule violation
     - A just-clean case under each of those thresholds (commit fbc9a94).
     - tests/test_kitrules.py.
   * - R4.6
     - The datasheet gave tt's offsets under a title of the worst of three corners, showed
       plots older than the run that its table named, and had IBIAS sunk from the IP.
     - misleads the user
     - The electrical table is typed out from one run's logs by ``make datasheet-table``,
       with every corner, the worst with its corner and every sample. The plots are drawn from
       the same run, and each plot and caption names it. The pin table has 1 uA sourced into
       IBIAS and sunk by an NMOS diode in the bank.
     - tests/test_sheet.py, on a run folder of the test cases; ``make datasheet-plots`` and
       ``make datasheet-table`` on the run that signs the design off.
   * - R4.7
     - A clone under a path with capitals: ngspice lowercases the deck, quoted paths included,
       so d_cosim could not open cal_sar's compiled model, and the trim, system and startup
       benches failed there.
     - blocks offset_trimmed, function and startup in such a clone
     - The benches copy the compiled model into their run folder and open it from there
       (commit 7629619).
     - tests/test_cosim.py, which runs cal_sar in d_cosim from a project under a path with
       capitals.
   * - R5.1
     - ``measure.stability`` never checked the sign of the loop gain. Eighteen tables of an
       inverted five-pole loop, T = -10^4/((1+s/w1)...(1+s/w5)) from 10 Hz to 1 GHz, read
       268.8 deg of phase margin and 144.6 dB of gain margin, against 88.8 deg and 57.2 dB for
       the right sign.
     - hides a failure of phase_margin
     - ``measure.phase_margin`` and ``gain_margin`` refuse a loop whose real part at the lowest
       frequency is not positive. At 1 kHz the real loops are integrators within 0.3 deg of
       -90 deg, and one read -0.15 - 1411j at slow_cold, so the stability and ota loop benches
       now sweep from 1 mHz (commit ec0c1cd and 5b87a00).
     - tests/test_measure.py and tests/test_boost.py: the inverted loop is refused as a table,
       as eighteen stability tables and as ota loop tables, and the right sign gives 88.78 deg
       and 57.21 dB. The stability, ota loop and boost benches at every corner.
   * - R5.2
     - The tests of measure.py took their expected settling from ``measure.BAND``, so a 10 mV or
       2.5 mV band passed them. Nothing tested ``iq`` or ``startup``, so a sign flip of Iq, Iq
       halved or a start-up reading that took the fastest case passed, and ``system`` without
       its magnitude let a step 6 mV short read -6 mV.
     - hides a failure of settle_fast, iq_fast, startup and function
     - The tests write the 5 mV band as a literal, and table tests cover ``iq``, ``startup``
       (every order of the cases) and a ``system`` error of -6 mV at the fast2 step.
     - tests/test_measure.py. Each of those faults, applied to a copy of measure.py, fails a
       test.
   * - R5.3
     - ``measure.settle_time`` accepted a column that creeps: fast settling to +8 mV and a 100 us
       creep read 3.09 us, though the column stays outside 5 mV of its end until 47 us.
     - hides a failure of settle_fast and settle_lp
     - A window whose last 30% moves by more than a fifth of the band is refused.
     - tests/test_measure.py with the creeping case. The settle tables at tt move by under
       0.001 mV in their last 30% (settle bench at tt, commit ec0c1cd).
   * - R5.4
     - The start-up bench sourced an ideal 1 uA into IBIAS from t = 0 and through the supplies'
       off interval, so the reference was biased before the supply rose, and VDDD ahead of VDD
       was not run.
     - hides a failure of startup
     - IBIAS comes from a cascoded hv PMOS mirror on VDD in the bench, whose master current
       reaches 1 uA once VDD passes 2.5 V, so IBIAS rises and falls with VDD. The bench runs
       both supplies together, VDDD 20 us ahead of VDD, VDD 20 us ahead of VDDD, and a reset
       inside a search, with RST_N released once VDDD is in range.
     - Row startup at every corner, from the slowest of the four cases (figures under Bench
       changes in the records of the long runs).
   * - R5.5
     - The system deck at xtrtol=4 stopped with 'timestep too small' at ss, 3.6 V, -20 C, with
       and without KLU, so the d_cosim decks had a solver setting that did not run at every
       crossing.
     - blocks function at a crossing
     - The trim, trim_forced, system and start-up decks keep ngspice's own trtol of 1 for
       decks with XSPICE devices. At xtrtol 2, 3 and 4, and with a smaller abstol, trim samples
       at slow_cold and ff_cold stopped as well, each at another setting (``doc/failures.md``).
       The cause in the simulator was not found. The start-up deck holds RANGE high, because
       tied to the ramping VDDD it stopped the run with a time reversal in Icarus.
     - The four decks at the ten crossings (commit f6a0666, 40 runs), ``make trim-slow-cold``
       (20 samples) and the clean-clone ``.ci/run`` of 18e26cf all went through, recorded in
       ``doc/records.md``. It costs about 10% of a trim sample's CPU time against xtrtol=2.
   * - R5.6
     - At slow_cold the operating points of the stability bench (three of its points) and the
       gain bench (one) came from ngspice's transient fallback, which left the NMOS pair's
       common source at 1.63 V against 0.56 V at the DC solution and moved three gain margins
       by up to 1.7 dB.
     - risks phase_margin and dc_gain
     - A ``.nodeset`` of the bias lines and the column in both decks, from the fast range's
       point at slow_cold.
     - Every point of both benches converges by gmin stepping at the three corners
       (``signoff sim`` of each at slow_cold, tt and fast_hot, commit 5b87a00), and
       ``doc/failures.md``.
   * - R5.7
     - The model's pair correlation came from 20 samples (95% interval about 0.41 to 0.88), which
       moves its trimmed sigma at VDD - 0.3 V from 0.55 to 0.99 mV, and the model deck drew other
       dies than the trim bench.
     - misleads the offset record
     - The record takes 200 samples of the DC offset deck, which places the devices that draw
       ahead of the ota in the trim bench's order, so sample N holds the trim bench's dies. It
       prints each sigma, the correlation and the share beyond 1.5 mV with their 95% intervals.
     - ``make model-record``, recorded in ``doc/records.md``.
   * - R5.8
     - The search noise was integrated from 0.01 Hz to AOUT's open-loop pole, a band that a
       16 us decision never sees, and drawn afresh for each decision.
     - misleads the offset record
     - Each decision's own noise is the density through sinc^2(pi f T_bit) from 1/T_search up,
       and the noise below 1/T_search is drawn once a search.
     - Model bench (noise_decision and noise_held) and ``make model-record``, which gives the
       trimmed spread with the new noise, the old noise and none.
   * - R5.9
     - tests/test_model.py compared SI values with ``pytest.approx`` and its absolute tolerance of
       1e-12, so C_out of 0.8 pF passed for any value from -0.2 to 1.8 pF, and 17 of 49 mutants
       of model.py and model_bench.py survived.
     - hides a model fault
     - abs=0 throughout, and known answers for the offset chain's means, the two-pole linear
       settling with unequal values and ``record_runs`` on synthetic samples.
     - tests/test_model.py. 34 hand-made mutants, each kind of survivor among them, applied to a
       copy, each fail a test.
   * - R5.10
     - The design review and the records gave figures of commit 44be478, from before the
       boosters' clamps were removed, as current. The README's table called tt offsets the worst
       corner's, the datasheet's slow_cold offsets came from that old record, and its output
       swing row gave a gain in dB.
     - misleads the user
     - The figures are refreshed from the clean-clone run that the datasheet names, or carry the
       commit they come from. The datasheet takes slow_cold's trim from ``make trim-slow-cold``,
       gives the swing in volts from a new swing bench, and gives IBIAS's range, CLK, the
       supply and reset order, the views and the area with cal_sar.
     - tests/test_sheet.py; ``make datasheet-table`` on the run that signs the design off.
   * - DR17
     - A VSW line shared by eight channels: seven aggressors stepping from VDD - 0.3 V to 0.3 V
       couple about 2.7 pC through their XMSW gates into VSW, a dip of several hundred mV, and
       at tt the victim at VDD/2 hands its tail to the NMOS pair and back, about 5 mV on its
       column.
     - blocks bank_crosstalk
     - Each channel makes its own VSW in ``switchref`` (two diodes and a 0.5 uA leg from
       IBIAS). The bank keeps one copy for XMVF.
     - flushrail's rows with the channel's own VSW (iq_fast rises by the leg's 0.5 uA). The
       bank's crosstalk row comes with bank8, which signoff/pending lists as not built.
   * - DR18
     - One bank cell scaled four times for eight channels would take flushrail to about 137 uA
       and 29.5 uA at tt, over iq_fast and iq_lp.
     - blocks iq_fast and iq_lp
     - The bank's branches take a parameter ``scale``, 1 in flushrail and 4 in bank8; the
       reference pair does not scale.
     - iq_fast and iq_lp of flushrail at scale = 1, and the planted fast-leg fault, which still
       fails iq_fast and model_tail_fast. bank_iq_fast and bank_iq_lp come with bank8.
   * - DR19
     - 960 us of eight-channel transient at 0.33 CPU-s a channel-microsecond and a parallel
       search take the whole run to about 190 CPU-minutes before the faults rerun their rows.
     - blocks CI's budget
     - One eight-channel deck a corner for crosstalk, settling, range change and Iq, the rail
       victims in tt's deck, one parallel search at tt with the clock held once the logic
       waits, and a budget of 190 CPU-minutes with the bank.
     - The CPU time of each clean-clone run, in the records of the long runs. bank8 is not
       built yet, so no run covers its share.

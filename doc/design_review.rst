Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only, and
again later from a second reading of the plan and the specification. Each finding below held
for the plan. The table gives the case that failed, how much it mattered, the fix that the first
cut carries, and the test or run that covers it. Where that test belongs to a part that is not
built yet, the row says so, and the part stands in ``signoff/pending``.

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
     - trim bench over 20 mismatch samples. The model's spread over many draws and the logic
       testbench belong to later parts.
   * - DR2
     - Output at 0.3 V at fast_hot: the PMOS pair alone and a bottom device at about 48 uA
       with 0.3 V for two devices. At L = 0.45 um the gain falls to 51 to 55 dB.
     - blocks dc_gain
     - Bottom mirror and every cascode at L = 2 um, input pairs at an inversion coefficient
       near 0.1 to 0.15, and the cascode biases VCN and VCP taken from self-cascode stacks at
       the cascodes' own density.
     - gain bench, five output levels, both ranges, every corner. The crossing run hot at
       3.0 V is not run yet.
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
     - system bench (column error after calibration). The logic testbench is a later part.
   * - DR5
     - RANGE falls during a search, I_T drops to 5 uA mid-bit and DONE rises with a wrong
       code.
     - costs margin
     - cal_sar drives the bank's FAST input and holds it at 1 while busy.
     - system bench, with a RANGE edge during the search.
   * - DR6
     - VDD up before VDDD leaves the level shifters latched by their own imbalance, so SW_FB,
       SW_CAL and SW_OUT can all close. A reset inside a bit swaps sw_cal and sw_fb on one
       edge.
     - costs margin
     - Each lvlup is skewed by its ``set`` parameter to power up in its control's reset
       state, a break-before-make interlock on VDD keeps SW_FB and SW_CAL apart, and RST_N is
       released once VDDD is in range.
     - startup bench: supplies together, VDD 20 us ahead of VDDD, and a reset in bit 2.
   * - DR7
     - ss or sf at -20 C with VDD = 3.6 V and VDDD = 1.08 V: the shifter's input NMOS has
       about 0.23 V of overdrive against a stronger latch, so a shifter sized at slow_cold can
       stick.
     - costs margin
     - The input NMOS of lvlup is sized for twice the latch current at that point.
     - Crossing run of lvlup and sense at that point on the schematic, outside CI: the input
       NMOS gives 2.17 (sf) and 2.22 (ss) times the latch current, the shifter flips within
       4.2 ns and sense resolves 50 mV within 12 ns.
   * - R2.1
     - slow_cold, VIN = 1.5 V. If the VSW diodes carried a bank current that follows FAST,
       VSW would rise by about 0.12 V in low power, the NMOS share of I_T would fall from 86%
       to 14%, and a code found on the NMOS pair would be used on the PMOS pair.
     - blocks offset_trimmed in low power
     - The VSW diodes are fed from IBIAS alone, so VSW does not move with FAST. An operating
       point at slow_cold, VIN = 1.5 V, gave VSW = 1.374 V in both ranges and an NMOS share
       of 87% (fast) and 91% (low power).
     - That operating-point run, outside CI. The two-pair run with opposite forced offsets,
       trimmed in the fast range and measured in both, is listed in ``signoff/pending``.

flushrail whole channel, calibration with a RANGE edge during the search, then three steps in each range
.include spice/flushrail.sp
.include spice/channel.sp
.include spice/cal_sar_cosim.sp
.csparam vddc={vdd}
.csparam vdddc={vddd}
.option method=gear reltol=1e-4
* KLU takes about a quarter less time a step than the default solver on the extracted core,
* with the same figures.
.option klu
* ngspice drops trtol to 1 wherever XSPICE devices are present, and the deck keeps that. With
* xtrtol at 2, 3 or 4 a few runs at -20 C stopped with 'timestep too small', each at a different
* setting and corner, and xtrtol=1 ran every one of them.

* SUPPLIES AND BIAS
* Ramped from zero, because the operating point of the latches with the logic around them
* does not converge.
VDD  vdd  0 pwl(0 0 5u {vdd})
VDDD vddd 0 pwl(0 0 5u {vddd})
Ibias vdd ibias pwl(0 0 5u 1u)
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* CLOCK, RESET, REQUESTS AND RANGE
* RANGE falls in the middle of the search and is raised again after the low-power steps.
* The clock runs from 9.5 us, before CAL_START, to 118.5 us, after DONE. Outside that the logic
* waits in DRIVE and its outputs stay the same (FAST follows RANGE without a clock), while every
* edge costs fine time steps.
* Edges of 20 ns (2% of the period) cost fewer time steps than 2 ns ones. The logic's input
* bridge has one threshold at VDDD/2, so a slow edge passes no unknown state.
Vclk clk_s 0 pulse(0 {vddd} 9.5u 20n 20n 480n 1u 110)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 8u 0 8.002u {vddd})
Rrst rst_s rst_n 1k
Vstart start_s 0 pwl(0 0 12u 0 12.002u {vddd} 14u {vddd} 14.002u 0)
Rstart start_s cal_start 1k
Vrange range_s 0 pwl(0 {vddd} 50u {vddd} 50.002u 0 258u 0 258.002u {vddd})
Rrange range_s range 1k

* INPUT STEPS
Vin vin_s 0 pwl(0 0 5u {vdd/2} 125u {vdd/2} 125.05u 0.3 170u 0.3 170.05u {vdd-0.3} 215u {vdd-0.3} 215.05u {vdd/2}
+ 262u {vdd/2} 262.05u {vdd-0.3} 270u {vdd-0.3} 270.05u 0.3 278u 0.3 278.05u {vdd/2})
Rin vin_s vin 5k

Xlogic clk rst_n cal_start range cmp trim4 trim3 trim2 trim1 trim0 fast sw_out sw_fb sw_cal sense_en busy done
+ vddd 0 cal_sar_cosim vddd={vddd}
Xdut vin out ibias cmp fast trim4 trim3 trim2 trim1 trim0 sw_out sw_fb sw_cal sense_en vdd vddd 0 flushrail

Rc1 out c1 333
Cc1 c1 0 10p
Rc2 c1 c2 333
Cc2 c2 0 10p
Rc3 c2 col 334
Cc3 col 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(vin) v(done)
* the logic's compiled model, opened from the run folder (see the wrapper)
shell cp "$ROOT/build/cal_sar_cosim.vvp" cal_sar_cosim.vvp
tran 20n 286u 0 500n
let error = v(col) - v(vin)
wrdata error.txt error v(done)

* column error at each step's settling time, 40 us low power and 6 us fast
let done_by = 120u
let lp1_at = 165u
let lp2_at = 210u
let lp3_at = 255u
let fast1_at = 268u
let fast2_at = 276u
let fast3_at = 284u
print vdddc done_by lp1_at lp2_at lp3_at fast1_at fast2_at fast3_at
.endc
.end

flushrail offset trim, the logic's search on the transistor buffer, then closed-loop offsets in both ranges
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

* CLOCK, RESET AND REQUESTS
* The clock runs from 22.5 us, before CAL_START, to 134.5 us, after DONE. Outside that the logic
* waits in DRIVE and its outputs stay the same, while every edge costs fine time steps.
* Edges of 20 ns (2% of the period) cost fewer time steps than 2 ns ones. The logic's input
* bridge has one threshold at VDDD/2, so a slow edge passes no unknown state.
Vclk clk_s 0 pulse(0 {vddd} 22.5u 20n 20n 480n 1u 113)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 8u 0 8.002u {vddd})
Rrst rst_s rst_n 1k
Vstart start_s 0 pwl(0 0 25u 0 25.002u {vddd} 27u {vddd} 27.002u 0)
Rstart start_s cal_start 1k
* RANGE falls at 190 us, after the rail readings, for the low-power offset at VDD/2.
Vrange range_s 0 pwl(0 {vddd} 190u {vddd} 190.002u 0)
Rrange range_s range 1k

* INPUT, VDD/2 IN CALIBRATION, THEN THE RAILS, THEN VDD/2 IN LOW POWER
Vin vin_s 0 pwl(0 0 5u {vdd/2} 150u {vdd/2} 150.05u 0.3 170u 0.3 170.05u {vdd-0.3}
+ 190u {vdd-0.3} 190.05u {vdd/2})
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
tran 20n 220u 0 500n
let error = v(col) - v(vin)
wrdata error.txt error v(done)

* DONE must be high by the end of the search, and each offset is averaged over a settled window
let done_by = 140u
let untrimmed_start = 20u
let untrimmed_end = 24u
let offset_start = 144u
let offset_end = 149u
let rail_low_start = 164u
let rail_low_end = 169u
let rail_high_start = 184u
let rail_high_end = 189u
let lp_start = 214u
let lp_end = 219u
print vdddc done_by
print untrimmed_start untrimmed_end offset_start offset_end
print rail_low_start rail_low_end rail_high_start rail_high_end lp_start lp_end
.endc
.end

flushrail start-up, supplies together, VDD ahead of VDDD, and a reset inside a calibration
.include spice/flushrail.sp
.include spice/channel.sp
.include spice/cal_sar_cosim.sp
.csparam vddc={vdd}
.csparam vdddc={vddd}
.option method=gear reltol=1e-4
* KLU takes about a quarter less time a step than the default solver on the extracted core,
* with the same figures.
.option klu
* ngspice drops trtol to 1 wherever XSPICE devices are present, which costs time points that the
* analog part does not need.
* At 4 the settling times match those at 2 within 1 ns (tt) with a sixth fewer time points.
.option xtrtol=4

* SUPPLIES
* Together from 0 us, both off at 60 us, VDD back at 80 us and VDDD 20 us later.
VDD  vdd  0 pwl(0 0 10u {vdd} 60u {vdd} 62u 0 80u 0 90u {vdd})
VDDD vddd 0 pwl(0 0 10u {vddd} 60u {vddd} 62u 0 100u 0 110u {vddd})
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* CLOCK, RESET AND REQUESTS
* RST_N is released once VDDD is in range, and pulsed at 215 us, inside bit 2 of the search
* started at 160 us.
* The clock runs from 157.5 us, before CAL_START, to 218.5 us, after the reset. Outside that the
* logic is held in reset or waits in DRIVE and its outputs stay the same, while every edge costs
* fine time steps.
* Edges of 20 ns (2% of the period) cost fewer time steps than 2 ns ones. The logic's input
* bridge has one threshold at VDDD/2, so a slow edge passes no unknown state.
Vclk clk_s 0 pulse(0 {vddd} 157.5u 20n 20n 480n 1u 62)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 12u 0 12.002u {vddd} 60u {vddd} 60.002u 0 112u 0 112.002u {vddd}
+ 215u {vddd} 215.002u 0 217u 0 217.002u {vddd})
Rrst rst_s rst_n 1k
Vstart start_s 0 pwl(0 0 160u 0 160.002u {vddd} 162u {vddd} 162.002u 0)
Rstart start_s cal_start 1k
Rrange range vddd 1k

* INPUT
* The driver's level follows VDD up and sits at VDD/2.
Vin vin_s 0 pwl(0 0 10u {vdd/2} 60u {vdd/2} 62u 0 80u 0 90u {vdd/2})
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
save v(col) v(vin) v(busy)
* the logic's compiled model, opened from the run folder (see the wrapper)
shell cp "$ROOT/build/cal_sar_cosim.vvp" cal_sar_cosim.vvp
tran 20n 270u 0 500n
let error = v(col) - v(vin)
wrdata error.txt error v(busy)

* each window opens at its event; the reset must land inside a search
let together_start = 0
let together_end = 59u
let vdd_first_start = 80u
let vdd_first_end = 159u
let reset_start = 215u
let reset_end = 269u
let reset_at = 214u
print vdddc reset_at
print together_start together_end vdd_first_start vdd_first_end reset_start reset_end
.endc
.end

flushrail model comparison: one step up and one down in each range into the column, trim code 16
.csparam vddc={vdd}
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* CONTROLS, DRIVE WITH THE TRIM AT MID-CODE
* FAST falls at 24 us, 8 us ahead of the low-power steps.
Vfast fast_s 0 pwl(0 {vddd} 24u {vddd} 24.002u 0)
Rfast fast_s fast 1k
Rt4 trim4 vddd 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Rout sw_out vddd 1k
Rfb sw_fb vddd 1k
Rcal sw_cal 0 1k
Rsen sense_en 0 1k

* INPUT STEPS THROUGH THE DRIVER
Vin vin_s 0 pwl(0 0.3 4u 0.3 4.05u {vdd-0.3} 14u {vdd-0.3} 14.05u 0.3
+ 32u 0.3 32.05u {vdd-0.3} 62u {vdd-0.3} 62.05u 0.3)
Rin vin_s vin 5k

Xdut vin out ibias cmp fast trim4 trim3 trim2 trim1 trim0 sw_out sw_fb sw_cal sense_en vdd vddd 0 flushrail

* COLUMN, THREE SECTIONS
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
save v(col)
* The 50 ns time step keeps the run short and moves the settling times by under 1%.
tran 50n 92u
wrdata column.txt v(col)

* settling windows, each from its step to just before the next
let up_fast_start = 4u
let up_fast_end = 13.9u
let down_fast_start = 14u
let down_fast_end = 23.9u
let up_lp_start = 32u
let up_lp_end = 61.9u
let down_lp_start = 62u
let down_lp_end = 91.9u
print up_fast_start up_fast_end down_fast_start down_fast_end
print up_lp_start up_lp_end down_lp_start down_lp_end
.endc
.end

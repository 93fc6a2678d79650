flushrail quiescent current, drive with the switch closed and the trim at mid-code
.include spice/flushrail.sp
.include spice/channel.sp
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
.param ibias=1u
Ibias vdd ibias {ibias}
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* CONTROLS
* FAST falls at 40 us for the low-power window.
Vfast fast_s 0 pwl(0 {vddd} 40u {vddd} 40.002u 0)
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

Vin vin_s 0 {vdd/2}
Rin vin_s vin 5k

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
save i(vdd)
tran 10n 100u 0 500n
wrdata supply.txt i(vdd)

* averaging windows; the VDD current includes the IBIAS source, which hangs on VDD
let fast_start = 30u
let fast_end = 40u
let lp_start = 90u
let lp_end = 100u
print fast_start fast_end lp_start lp_end
.endc
.end

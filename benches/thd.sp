flushrail THD at 10 kHz, 2.4 Vpp about VDD/2, fast range, 30 pF column
.include spice/flushrail.sp
.include spice/channel.sp
.option method=gear reltol=1e-4
* KLU takes about a quarter less time a step than the default solver on the extracted core,
* with the same figures.
.option klu

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* CONTROLS, DRIVE WITH THE TRIM AT MID-CODE
Rfast fast vddd 1k
Rt4 trim4 vddd 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Rout sw_out vddd 1k
Rfb sw_fb vddd 1k
Rcal sw_cal 0 1k
Rsen sense_en 0 1k

Vin vin_s 0 sin({vdd/2} 1.2 10k)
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
save v(col)

* one whole period, from 25 us, once the start from the operating point has settled
tran 20n 125u 20u 100n
wrdata column.txt v(col)
let tone_hz = 10k
print tone_hz
.endc
.end

flushrail settling, 0.3 V to VDD - 0.3 V and back into the column, both ranges, trim codes 16, 0 and 31
.include spice/flushrail.sp
.include spice/channel.sp
.csparam vddc={vdd}
.option method=gear reltol=1e-4
* KLU takes about a quarter less time a step than the default solver on the extracted core,
* with the same figures.
.option klu

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
.param ibias=1u
Ibias vdd ibias {ibias}
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* CONTROLS, DRIVE
* FAST falls at 34 us for the low-power steps. The trim code is set in the control block.
Vfast fast_s 0 pwl(0 {vddd} 34u {vddd} 34.002u 0)
Rfast fast_s fast 1k
Vt4 trim4_s 0 {vddd}
Vt3 trim3_s 0 0
Vt2 trim2_s 0 0
Vt1 trim1_s 0 0
Vt0 trim0_s 0 0
Rt4 trim4_s trim4 1k
Rt3 trim3_s trim3 1k
Rt2 trim2_s trim2 1k
Rt1 trim1_s trim1 1k
Rt0 trim0_s trim0 1k
Rout sw_out vddd 1k
Rfb sw_fb vddd 1k
Rcal sw_cal 0 1k
Rsen sense_en 0 1k

* INPUT STEPS THROUGH THE DRIVER
Vin vin_s 0 pwl(0 0.3 10u 0.3 10.05u {vdd-0.3} 22u {vdd-0.3} 22.05u 0.3
+ 44u 0.3 44.05u {vdd-0.3} 94u {vdd-0.3} 94.05u 0.3)
Rin vin_s vin 5k

Xdut vin out ibias cmp fast trim4 trim3 trim2 trim1 trim0 sw_out sw_fb sw_cal sense_en vdd vddd 0 flushrail

* COLUMN, THREE SECTIONS
Rc1 out c1 333
Cc1 c1 0 10p
Rc2 c1 c2 333
Cc2 c2 0 10p
Rc3 c2 col 334
Cc3 col 0 10p

.csparam vdddc={vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(xdut.xchan.xota.gbp)

* mid-code, then the two ends that a calibrated part can hold
foreach code 16 0 31
  let bits = $code
  let level = vdddc * floor(bits / 16)
  alter vt4 dc=$&level
  let bits = bits - 16 * floor(bits / 16)
  let level = vdddc * floor(bits / 8)
  alter vt3 dc=$&level
  let bits = bits - 8 * floor(bits / 8)
  let level = vdddc * floor(bits / 4)
  alter vt2 dc=$&level
  let bits = bits - 4 * floor(bits / 4)
  let level = vdddc * floor(bits / 2)
  alter vt1 dc=$&level
  let bits = bits - 2 * floor(bits / 2)
  let level = vdddc * bits
  alter vt0 dc=$&level
  * steps of up to 50 ns move each settling time by less than 20 ns against steps of 10 ns
  tran 50n 144u
  wrdata column_{$code}.txt v(col) v(xdut.xchan.xota.gbp)
end

* settling windows, each from its step to just before the next
let up_fast_start = 10u
let up_fast_end = 21.9u
let down_fast_start = 22u
let down_fast_end = 33.9u
let up_lp_start = 44u
let up_lp_end = 93.9u
let down_lp_start = 94u
let down_lp_end = 143.9u
print up_fast_start up_fast_end down_fast_start down_fast_end
print up_lp_start up_lp_end down_lp_start down_lp_end

* driven levels, which the column must reach within the trim's reach
let level_low = 0.3
let level_high = vddc - 0.3
print level_low level_high
.endc
.end

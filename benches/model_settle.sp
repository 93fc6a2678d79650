flushrail model comparison: full steps at trim codes 0, 31 and 16, small steps about VDD/2 at code 16, both ranges
.csparam vddc={vdd}
.csparam vdddc={vddd}
.option method=gear reltol=1e-4
* KLU takes about a quarter less time a step than the default solver here, with the same figures.
.option klu
.param low={margin} high={vdd-margin} mid={vdd/2}

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* CONTROLS, DRIVE
* FAST falls at 20 us for the low-power steps and rises at 143 us for the small fast-range steps
* of the last run. The trim code is set in the control block.
Vfast fast_s 0 pwl(0 {vddd} 20u {vddd} 20.002u 0 143u 0 143.002u {vddd})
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
* Full steps in both ranges, then in the last run the input moves to just below VDD/2 for the
* small steps, in low power first.
Vin vin_s 0 pwl(0 {low} 4u {low} 4.05u {high} 12u {high} 12.05u {low}
+ 28u {low} 28.05u {high} 68u {high} 68.05u {low}
+ 108u {low} 108.05u {mid-small/2} 123u {mid-small/2} 123.05u {mid+small/2} 133u {mid+small/2} 133.05u {mid-small/2}
+ 148u {mid-small/2} 148.05u {mid+small/2} 151u {mid+small/2} 151.05u {mid-small/2})
Rin vin_s vin {r_in}

Xdut vin out ibias cmp fast trim4 trim3 trim2 trim1 trim0 sw_out sw_fb sw_cal sense_en vdd vddd 0 flushrail

* COLUMN, THREE SECTIONS
Rc1 out c1 {r_col1}
Cc1 c1 0 {c_col1}
Rc2 c1 c2 {r_col2}
Cc2 c2 0 {c_col2}
Rc3 c2 col {r_col3}
Cc3 col 0 {c_col3}

.csparam lowc={low}
.csparam highc={high}
.csparam smalllowc={mid-small/2}
.csparam smallhighc={mid+small/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col)

* the two ends of the code range, then mid-code with the small steps
foreach code 0 31 16
  let bits = $code
  foreach bit 4 3 2 1 0
    let weight = 2 ^ $bit
    let high = floor(bits / weight)
    let bits = bits - weight * high
    let level = vdddc * high
    alter vt{$bit} dc=$&level
  end
  if $code = 16
    tran 50n 154u
  else
    tran 50n 108u
  end
  wrdata column_{$code}.txt v(col)
end

* settling windows, each from its step to just before the next, with the driven levels
let up_fast_start = 4u
let up_fast_end = 11.9u
let down_fast_start = 12u
let down_fast_end = 19.9u
let up_lp_start = 28u
let up_lp_end = 67.9u
let down_lp_start = 68u
let down_lp_end = 107.9u
let small_up_lp_start = 123u
let small_up_lp_end = 132.9u
let small_down_lp_start = 133u
let small_down_lp_end = 142.9u
let small_up_fast_start = 148u
let small_up_fast_end = 150.9u
let small_down_fast_start = 151u
let small_down_fast_end = 154u
print up_fast_start up_fast_end down_fast_start down_fast_end
print up_lp_start up_lp_end down_lp_start down_lp_end
print small_up_lp_start small_up_lp_end small_down_lp_start small_down_lp_end
print small_up_fast_start small_up_fast_end small_down_fast_start small_down_fast_end
let full_low = lowc
let full_high = highc
let small_low = smalllowc
let small_high = smallhighc
print full_low full_high small_low small_high
.endc
.end

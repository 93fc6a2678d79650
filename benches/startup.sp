flushrail start-up from cold, supplies together, VDDD ahead of VDD, VDD ahead of VDDD, and a reset inside a calibration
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

* SUPPLIES
* Together from 0 us and both off at 60 us, VDDD at 80 us and VDD 20 us later, both off at
* 160 us, then VDD at 180 us and VDDD 20 us later.
VDD  vdd  0 pwl(0 0 10u {vdd} 60u {vdd} 62u 0 100u 0 110u {vdd} 160u {vdd} 162u 0 180u 0 190u {vdd})
VDDD vddd 0 pwl(0 0 10u {vddd} 60u {vddd} 62u 0 80u 0 90u {vddd} 160u {vddd} 162u 0 200u 0 210u {vddd})

* REFERENCE
* The driver's reference is modelled as a cascoded hv PMOS mirror on VDD, so IBIAS has its real
* compliance and rises and falls with VDD. Its master current reaches 1 uA once VDD passes 2.5 V.
Bref ref_m 0 i = 1u * min(1, max(0, v(vdd) / 2.5))
XRM  ref_g ref_g vdd   vdd sg13_hv_pmos w=4u l=4u    ; master diode
XRMC ref_m ref_m ref_g vdd sg13_hv_pmos w=4u l=4u    ; master cascode diode
XRO  ref_c ref_g vdd   vdd sg13_hv_pmos w=4u l=4u    ; output, 1:1
XROC ibias ref_m ref_c vdd sg13_hv_pmos w=4u l=4u    ; output cascode
Cref ibias 0 20f

* CLOCK, RESET AND REQUESTS
* RST_N is released once VDDD is in range, whichever supply comes first, and pulsed at 315 us,
* inside bit 2 of the search started at 260 us.
* The clock runs from 257.5 us, before CAL_START, to 318.5 us, after the reset. Outside that the
* logic is held in reset or waits in DRIVE and its outputs stay the same, while every edge costs
* fine time steps.
* Edges of 20 ns (2% of the period) cost fewer time steps than 2 ns ones. The logic's input
* bridge has one threshold at VDDD/2, so a slow edge passes no unknown state.
Vclk clk_s 0 pulse(0 {vddd} 257.5u 20n 20n 480n 1u 62)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 12u 0 12.002u {vddd} 60u {vddd} 60.002u 0 92u 0 92.002u {vddd} 160u {vddd} 160.002u 0
+ 212u 0 212.002u {vddd} 315u {vddd} 315.002u 0 317u 0 317.002u {vddd})
Rrst rst_s rst_n 1k
Vstart start_s 0 pwl(0 0 260u 0 260.002u {vddd} 262u {vddd} 262.002u 0)
Rstart start_s cal_start 1k
* RANGE is held high throughout, as a system register that keeps it high leaves it once VDDD is
* up. Tied to VDDD it crossed the logic's input threshold in the middle of the supply ramp, and a
* time step that ngspice then took back stopped the run at ss and fs, 3.6 V, -20 C ("time
* reversal in Icarus Shim VPI"). The logic is event-driven, so the level it sees while VDDD is off
* drives nothing analog.
Vrange range_s 0 {vddd}
Rrange range_s range 1k

* INPUT
* The driver's level follows VDD up and sits at VDD/2.
Vin vin_s 0 pwl(0 0 10u {vdd/2} 60u {vdd/2} 62u 0 100u 0 110u {vdd/2} 160u {vdd/2} 162u 0 180u 0 190u {vdd/2})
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
tran 20n 370u 0 500n
let error = v(col) - v(vin)
wrdata error.txt error v(busy)

* each window opens at its event; the reset must land inside a search
let together_start = 0
let together_end = 59u
let vddd_first_start = 100u
let vddd_first_end = 159u
let vdd_first_start = 180u
let vdd_first_end = 259u
let reset_start = 315u
let reset_end = 369u
let reset_at = 314u
print vdddc reset_at
print together_start together_end vddd_first_start vddd_first_end vdd_first_start vdd_first_end
print reset_start reset_end
.endc
.end

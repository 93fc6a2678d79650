flushrail trim with offsets forced in the bench, the logic's search on the leaf cells, read in both ranges
.include spice/cal_sar_cosim.sp
.csparam vddc={vdd}
.csparam vdddc={vddd}
.param offset=0 pair_p=0 pair_n=0
.csparam pair_pc={pair_p}
.csparam pair_nc={pair_n}
.option method=gear reltol=1e-4
* KLU takes about a quarter less time a step than the default solver on the extracted core,
* with the same figures.
.option klu
* ngspice drops trtol to 1 wherever XSPICE devices are present, and the deck keeps that. With
* xtrtol at 2, 3 or 4 a few runs at -20 C stopped with 'timestep too small', each at a different
* setting and corner, and xtrtol=1 ran every one of them.

* SUPPLIES AND BIAS
VDD  vdd  0 pwl(0 0 5u {vdd})
VDDD vddd 0 pwl(0 0 5u {vddd})
Ibias vdd ibias pwl(0 0 5u 1u)
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* CLOCK, RESET, REQUESTS AND RANGE
* RANGE falls at 170 us, after the search, to read the low-power offset.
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
Vrange range_s 0 pwl(0 {vddd} 170u {vddd} 170.002u 0)
Rrange range_s range 1k

* INPUT AT VDD/2
Vin vin_s 0 pwl(0 0 5u {vdd/2})
Rin vin_s vin 5k

Xlogic clk rst_n cal_start range cmp trim4 trim3 trim2 trim1 trim0 fast sw_out sw_fb sw_cal sense_en busy done
+ vddd 0 cal_sar_cosim vddd={vddd}

* THE CHANNEL FROM ITS LEAF CELLS
* As the top cell, with a source in series with the ota's INP that forces an input offset.
Xls_fast  fast     fast_h  fast_hb  vdd vddd 0 lvlup set=1
Xls_trim4 trim4    d4      db4      vdd vddd 0 lvlup set=1
Xls_trim3 trim3    d3      db3      vdd vddd 0 lvlup set=0
Xls_trim2 trim2    d2      db2      vdd vddd 0 lvlup set=0
Xls_trim1 trim1    d1      db1      vdd vddd 0 lvlup set=0
Xls_trim0 trim0    d0      db0      vdd vddd 0 lvlup set=0
Xls_out   sw_out   out_en  out_enb  vdd vddd 0 lvlup set=1
Xls_fb    sw_fb    fb_req  fb_reqb  vdd vddd 0 lvlup set=1
Xls_cal   sw_cal   cal_req cal_reqb vdd vddd 0 lvlup set=0
Xls_sense sense_en sense_h sense_hb vdd vddd 0 lvlup set=0
Xbank ibias fast_h fast_hb vbp vcp vbn vcn vbd vdd 0 biasbank
Xswref ibias vsw vdd 0 switchref
Xdac  d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 sense_h sense_hb vbd vcp itrp itrn vdd 0 trimdac
Voffset inp vin dc {offset}
Xota  inp inn aout itrp itrn vbp vcp vbn vcn vsw vdd 0 ota
Xlock fb_req cal_req fb_en fb_enb cal_en cal_enb vdd 0 interlock
Xfb   aout inn fb_en fb_enb vdd 0 tgate
Xcal  vin  inn cal_en cal_enb vdd 0 tgate
Xout  aout out out_en out_enb vdd 0 outsw
Xsense aout sense_h cmp vdd vddd 0 sense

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

* threshold shifts on one device of each pair, by its schematic name, so only on the schematic
if pair_pc ne 0
  alter @n.xota.xm1.nsg13_hv_pmos[delvto] = $&pair_pc
end
if pair_nc ne 0
  alter @n.xota.xm3.nsg13_hv_nmos[delvto] = $&pair_nc
end

save v(col) v(vin) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xota.gbn)
* the logic's compiled model, opened from the run folder (see the wrapper)
shell cp "$ROOT/build/cal_sar_cosim.vvp" cal_sar_cosim.vvp
tran 20n 200u 0 500n
let error = v(col) - v(vin)
wrdata error.txt error v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xota.gbn)

* the five trials of 16 clocks are judged at these ends
let trial_end_first = 60.5u
let trial_length = 16u
let done_by = 140u
let offset_start = 160u
let offset_end = 169u
let lp_start = 190u
let lp_end = 199u
print vdddc done_by trial_end_first trial_length
print offset_start offset_end lp_start lp_end
.endc
.end

flushrail booster start-up, supply ramped from zero, one channel in each range, unity-gain loop at mid-supply
.option method=gear reltol=1e-4

* SUPPLIES, RAMPED
VDD  vdd  0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vddd})

* FAST RANGE, GATES TIED TO THE RAILS
Ibias1 vdd ibias1 pwl(0 0 10u 1u)
Rbias1 vdd ibias1 100Meg
Cbias1 vdd ibias1 0.2p
Xbank1 ibias1 vdd 0 vbp1 vcp1 vbn1 vcn1 vbd1 vdd 0 biasbank
Xswref1 ibias1 vsw1 vdd 0 switchref
Xdac1  vdd 0 0 0 0 0 vdd vdd vdd vdd 0 vdd vbd1 vcp1 itrp1 itrn1 vdd 0 trimdac
Xota1  vin inn1 aout1 itrp1 itrn1 vbp1 vcp1 vbn1 vcn1 vsw1 vdd 0 ota
Xfb1   aout1 inn1 vdd 0 vdd 0 tgate
Xcal1  vin  inn1 0 vdd vdd 0 tgate
Xout1  aout1 out1 vdd 0 vdd 0 outsw
Xsense1 aout1 0 cmp1 vdd vddd 0 sense
Cl1 out1 0 30p

* LOW-POWER RANGE
Ibias0 vdd ibias0 pwl(0 0 10u 1u)
Rbias0 vdd ibias0 100Meg
Cbias0 vdd ibias0 0.2p
Xbank0 ibias0 0 vdd vbp0 vcp0 vbn0 vcn0 vbd0 vdd 0 biasbank
Xswref0 ibias0 vsw0 vdd 0 switchref
Xdac0  vdd 0 0 0 0 0 vdd vdd vdd vdd 0 vdd vbd0 vcp0 itrp0 itrn0 vdd 0 trimdac
Xota0  vin inn0 aout0 itrp0 itrn0 vbp0 vcp0 vbn0 vcn0 vsw0 vdd 0 ota
Xfb0   aout0 inn0 vdd 0 vdd 0 tgate
Xcal0  vin  inn0 0 vdd vdd 0 tgate
Xout0  aout0 out0 vdd 0 vdd 0 outsw
Xsense0 aout0 0 cmp0 vdd vddd 0 sense
Cl0 out0 0 30p

* INPUT AT HALF THE SUPPLY, THROUGH THE DRIVER
Vin vin_s 0 pwl(0 0 10u {vdd/2})
Rin vin_s vin 5k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(itrp1) v(itrn1) v(xota1.foldl) v(xota1.foldr) v(itrp0) v(itrn0) v(xota0.foldl) v(xota0.foldr)
* The 40 ns step is also the largest step, because none is given. With 200 ns or 500 ns as the
* largest step ngspice stopped on ibias1 just after the ramp at one corner or another (see the
* failures notes).
tran 40n 60u
wrdata start.txt v(itrp1) v(itrn1) v(xota1.foldl) v(xota1.foldr) v(itrp0) v(itrn0) v(xota0.foldl) v(xota0.foldr)
let window_start = 55u
let window_end = 60u
print window_start window_end
.endc
.end

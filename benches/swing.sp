flushrail output swing, static error of the unity-gain loop swept across the input range, both ranges
.csparam vddc={vdd}
.option method=gear reltol=1e-5

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* GATE LEVELS ON VDD, DRIVE WITH THE TRIM AT MID-CODE
* The shifters are left out, as in the gain bench, so the operating point converges.
Vfast fast  0 {vdd}
Vfastb fastb 0 0
Von  on  0 {vdd}
Voff off 0 0

Xbank ibias fast fastb vbp vcp vbn vcn vbd vdd 0 biasbank
Xswref ibias vsw vdd 0 switchref
Xdac  on off off off off off on on on on off on vbd vcp itrp itrn vdd 0 trimdac
Xota  vin inn aout itrp itrn vbp vcp vbn vcn vsw vdd 0 ota
Xfb   aout inn on off vdd 0 tgate
Xcal  vin  inn off on vdd 0 tgate
Xout  aout out on off vdd 0 outsw
Xsense aout off cmp vdd vddd 0 sense

Vin vin 0 {vdd/2}
Cl out 0 30p

* STARTING POINT
* Each sweep starts at VDD/2 and runs out to a rail, because a first point near a rail falls back on
* a transient operating point at slow_cold. The guesses are those of the gain bench. At slow_cold
* one point of each falling sweep still comes from the fallback, and the error there follows on
* smoothly from its neighbours (2 mV at most between points of 20 mV above 0.1 V).
.nodeset v(vbp)={vdd-0.73} v(vcp)={vdd-1.01} v(vbn)=0.80 v(vcn)=0.91 v(vsw)={vdd-1.63} v(vbd)={vdd-0.98}
.nodeset v(aout)={vdd/2} v(inn)={vdd/2} v(out)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 0.02
let middle = vddc / 2
let top = vddc - 0.02
* reset before each sweep, so that it starts from the guesses and not from the last sweep's rail
foreach range 1 0
  foreach side 0 1
    reset
    if $range = 0
      alter vfast dc=0
      alter vfastb dc=$&vddc
    end
    if $side = 0
      set name = down
      dc vin $&middle 0.02 -$&step
    else
      set name = up
      dc vin $&middle $&top $&step
    end
    let error = v(out) - v(vin)
    wrdata swing_{$range}_{$name}.txt error
  end
end
print vddc
.endc
.end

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 0.02
let top = vddc - 0.02
foreach range 1 0
  if $range = 0
    alter vfast dc=0
    alter vfastb dc=$&vddc
  end
  dc vin 0.02 $&top $&step
  let error = v(out) - v(vin)
  wrdata swing_{$range}.txt error
end
print vddc
.endc
.end

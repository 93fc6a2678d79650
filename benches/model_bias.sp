flushrail model blocks: tail current of the ota across the common mode, both ranges
.csparam vddc={vdd}
.csparam low={margin}
.csparam high={vdd-margin}
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* GATE LEVELS ON VDD, TRIM AT MID-CODE
Vfast fast  0 {vdd}
Vfastb fastb 0 0
Von  on  0 {vdd}
Voff off 0 0

* The ota_probe copy carries Vtail at the tail cascode's drain.
Xbank ibias fast fastb vbp vcp vbn vcn vbd vdd 0 biasbank
Xswref ibias vsw vdd 0 switchref
Xdac  on off off off off off on on on on off on vbd vcp itrp itrn vdd 0 trimdac
Xota  vin aout aout itrp itrn vbp vcp vbn vcn vsw vdd 0 ota_probe
Vcm   vin 0 dc {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 1 0
  if $range = 0
    alter vfast dc=0
    alter vfastb dc=$&vddc
  end
  dc vcm $&low $&high 0.1
  wrdata tail_{$range}.txt i(v.xota.vtail)
end
.endc
.end

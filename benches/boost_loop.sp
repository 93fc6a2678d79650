flushrail booster loops, each broken at its cascode gate by series injection, both ranges, three output levels
.option method=gear reltol=1e-5
.csparam vddc={vdd}

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* GATE LEVELS ON VDD, DRIVE WITH THE TRIM AT MID-CODE
Vfast fast  0 {vdd}
Vfastb fastb 0 0
Von  on  0 {vdd}
Voff off 0 0

* The ota_break copy carries Vloop between the booster's output and the cascode gate.
Xbank ibias fast fastb vbp vcp vbn vcn vbd vdd 0 biasbank
Xswref ibias vsw vdd 0 switchref
Xdac  on off off off off off on on on on off on vbd vcp itrp itrn vdd 0 trimdac
Xota  vin inn aout itrp itrn vbp vcp vbn vcn vsw vdd 0 ota_break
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
foreach range 1 0
  if $range = 0
    alter vfast dc=0
    alter vfastb dc=$&vddc
  end
  foreach index 1 2 3
    let level = 0.3 + ($index - 1) * (vddc - 0.6) / 2
    alter vin dc=$&level
    ac dec 20 100 1G
    wrdata loop_{$range}_{$index}.txt v(xota.brk_out) v(xota.brk_in)
  end
end
.endc
.end

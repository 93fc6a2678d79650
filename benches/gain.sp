flushrail open-loop DC gain at five output levels, both ranges, from the loop broken at INN
.csparam vddc={vdd}
.option method=gear reltol=1e-5

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* GATE LEVELS ON VDD, DRIVE WITH THE TRIM AT MID-CODE
* The shifters are left out, so the loop can be opened at INN, which the top cell keeps inside.
Vfast fast  0 {vdd}
Vfastb fastb 0 0
Von  on  0 {vdd}
Voff off 0 0

Xbank ibias fast fastb vbp vcp vbn vcn vbd vdd 0 biasbank
Xswref ibias vsw vdd 0 switchref
Xdac  on off off off off off on on on on off on vbd vcp itrp itrn vdd 0 trimdac
Xota  vin inn aout itrp itrn vbp vcp vbn vcn vsw vdd 0 ota
Xfb   aout fbb on off vdd 0 tgate
Xcal  vin  inn off on vdd 0 tgate
Xout  aout out on off vdd 0 outsw
Xsense aout off cmp vdd vddd 0 sense

* LOOP BREAK
* The loop stays closed at DC through Vinj, and INP holds the common mode, so the loop gain at
* 1 Hz is the open-loop gain at that output level with no common-mode term in it.
Vinj inn fbb dc 0 ac 1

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
  foreach index 1 2 3 4 5
    let level = 0.3 + ($index - 1) * (vddc - 0.6) / 4
    alter vin dc=$&level
    ac lin 1 1 1
    wrdata gain_{$range}_{$index}.txt v(fbb) v(inn)
  end
end
.endc
.end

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

* STARTING POINT
* At slow_cold the fast range's operating point at the lowest output level fails gmin and source
* stepping and falls back on a transient one. A guess of the bias lines and the column, from the
* fast range's point there, lets gmin stepping reach it. ngspice lets the guesses go before the
* point converges, so the same guesses serve both ranges and every level.
.nodeset v(vbp)={vdd-0.73} v(vcp)={vdd-1.01} v(vbn)=0.80 v(vcn)=0.91 v(vsw)={vdd-1.63} v(vbd)={vdd-0.98}
.nodeset v(aout)={vdd/2} v(inn)={vdd/2} v(fbb)={vdd/2} v(out)={vdd/2}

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

flushrail unity-gain loop, broken at INN by voltage and current injection, loads 10 to 100 pF, both ranges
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

* LOOP BREAK AT INN
* Voltage and current injection at the same point, combined by Middlebrook's method. Voltage
* injection alone reads the margin high, because the feedback gate's on-resistance into INN's
* gate capacitance is not negligible near crossover.
Vinj inn fbb dc 0 ac 1
Iinj 0 fbb dc 0 ac 0

* STARTING POINT
* At slow_cold the fast range's operating point at the lowest output level fails gmin and source
* stepping and falls back on a transient one. A guess of the bias lines and the column, from the
* fast range's point there, lets gmin stepping reach it. ngspice lets the guesses go before the
* point converges, so the same guesses serve both ranges and every level.
.nodeset v(vbp)={vdd-0.73} v(vcp)={vdd-1.01} v(vbn)=0.80 v(vcn)=0.91 v(vsw)={vdd-1.63} v(vbd)={vdd-0.98}
.nodeset v(aout)={vdd/2} v(inn)={vdd/2} v(fbb)={vdd/2} v(out)={vdd/2}

Vin vin 0 {vdd/2}
Cl out 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let mid = vddc / 2
foreach range 1 0
  if $range = 0
    alter vfast dc=0
    alter vfastb dc=$&vddc
  end
  * The sweep starts at 1 mHz, below the dominant pole, so that the loop gain's sign can be
  * read at its lowest frequency. At 1 kHz the loop is an integrator within a degree of -90.
  foreach load 10p 30p 100p
    alter cl $load
    foreach index 1 2 3
      let level = 0.3 + ($index - 1) * (vddc - 0.6) / 2
      alter vin dc=$&level
      ac dec 50 1m 500Meg
      wrdata loop_{$range}_{$load}_{$index}.txt v(fbb) v(inn)
      alter vinj ac=0
      alter iinj ac=1
      ac dec 50 1m 500Meg
      wrdata current_{$range}_{$load}_{$index}.txt i(vinj)
      alter iinj ac=0
      alter vinj ac=1
    end
  end

  * supply rejection to the column, loop closed, 30 pF at vdd/2
  alter vinj ac=0
  alter vdd ac=1
  alter cl 30p
  alter vin dc=$&mid
  ac dec 20 100 1Meg
  wrdata psrr_{$range}.txt v(out)
  alter vdd ac=0
  alter vinj ac=1
end
.endc
.end

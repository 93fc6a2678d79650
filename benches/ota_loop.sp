flushrail drawn ota alone, unity-gain loop at 10 pF and mid-supply, both ranges, around the schematic bank
.include spice/biasbank.sp
.include spice/switchref.sp
.include spice/trimdac.sp
.include spice/tgate.sp
.include spice/outsw.sp
.include spice/sense.sp
.csparam vddc={vdd}
.option method=gear reltol=1e-5

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* GATE LEVELS ON VDD, TRIM AT MID-CODE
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

Vin vin 0 {vdd/2}
Cl out 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 1 0
  if $range = 0
    alter vfast dc=0
    alter vfastb dc=$&vddc
  end
  * from 1 mHz, below the dominant pole, where the loop gain's sign can be read
  ac dec 50 1m 500Meg
  wrdata loop_{$range}_10p_2.txt v(fbb) v(inn)
  alter vinj ac=0
  alter iinj ac=1
  ac dec 50 1m 500Meg
  wrdata current_{$range}_10p_2.txt i(vinj)
  alter iinj ac=0
  alter vinj ac=1
end
.endc
.end

flushrail model blocks: Gm, pair currents, output admittance of the ota and switch resistance, both ranges
.csparam vddc={vdd}
.csparam low={margin}
.csparam high={vdd-margin}
.option method=gear reltol=1e-4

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

* The ota_probe copy carries Vtail at the tail cascode's drain and Vswitch at the current
* switch's drain, so I_T and the NMOS pair's share can be read.
Xbank ibias fast fastb vbp vcp vbn vcn vbd vdd 0 biasbank
Xswref ibias vsw vdd 0 switchref
Xdac  on off off off off off on on on on off on vbd vcp itrp itrn vdd 0 trimdac
Xota  vin inn aota itrp itrn vbp vcp vbn vcn vsw vdd 0 ota_probe
Xfb   aout inn on off vdd 0 tgate
Xcal  vin  inn off on vdd 0 tgate
Xout  aout out on off vdd 0 outsw
Xsense aout off cmp vdd vddd 0 sense

* OUTPUT HELD AT THE COMMON MODE
* AOUT sits on Vcm through Vac, and OUT follows it through Eout, so the switch carries nothing.
* The ota's own output current is read in Vgm. Vin adds the differential input to Vcm.
Vcm   cm 0 dc {vdd/2}
Vin   vin cm dc 0 ac 1
Vac   aout cm dc 0 ac 0
Vgm   aota aout dc 0
Eout  out 0 aout 0 1

* SWITCH RESISTANCE
* A second output switch carries 10 uA from the common mode.
Xron  cm ron on off vdd 0 outsw
Iron  ron 0 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 1 0
  if $range = 0
    alter vfast dc=0
    alter vfastb dc=$&vddc
  end

* DC across the common mode, the input 1 mV above and below
  alter vin dc=1m
  dc vcm $&low $&high 0.1
  wrdata dc_{$range}_1.txt i(vgm) i(v.xota.vtail) i(v.xota.vswitch) v(ron)
  alter vin dc=-1m
  dc vcm $&low $&high 0.1
  wrdata dc_{$range}_2.txt i(vgm) i(v.xota.vtail) i(v.xota.vswitch) v(ron)

* transconductance against frequency at 0.3 V, VDD/2 and VDD - 0.3 V, then the admittances of
* AOUT and OUT there, with the input and the output moving together
  alter vin dc=0
  foreach place 1 2 3
    let level = low + ($place - 1) * (high - low) / 2
    alter vcm dc=$&level
    ac dec 10 10k 100Meg
    wrdata gm_{$range}_{$place}.txt i(vgm) i(vin)
    alter vac acmag=1
    ac dec 10 10k 100Meg
    wrdata admittance_{$range}_{$place}.txt i(vac) i(eout) v(inn)
    alter vac acmag=0
  end
end
.endc
.end

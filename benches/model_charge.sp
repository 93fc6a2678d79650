flushrail model blocks: charge that ITRN takes while XMN8 is off at the end of a rising step, and the time its gate takes to return, trim code 0, both ranges
.csparam vddc={vdd}
.option method=gear reltol=1e-4
.param hold=10u
* KLU takes about a quarter less time a step than the default solver here, with the same figures.
.option klu
.csparam holdc={hold}

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* GATE LEVELS ON VDD, DRIVE AT CODE 0
Vfast fast  0 {vdd}
Vfastb fastb 0 0
Von  on  0 {vdd}
Voff off 0 0

Xbank ibias fast fastb vbp vcp vbn vcn vbd vdd 0 biasbank
Xswref ibias vsw vdd 0 switchref
Xdac  off off off off off on on on on on off on vbd vcp itrp itrn vdd 0 trimdac

* END OF A RISING STEP
* AOUT and INN are held at the top of the step with INP 0.2 V above them, so the whole of I_T
* leaves the fold and XMN8 is cut off.
Xota  inp aout aout itrp itrn vbp vcp vbn vcn vsw vdd 0 ota
Vout  aout 0 {vdd-margin}
Vinp  inp 0 {vdd-margin+0.2}

* ITRN FORCED OR FREE
* Rforce is opened for the operating point where ITRN finds its own level, and closed for a ramp
* down and back up, whose two currents differ by twice the node's charging current. The ramp
* stays above ITRP, so the booster holds XMN8 off throughout.
Vforce force 0 pwl(0 {vdd-0.1} 0.1u {vdd-0.1} 1.1u {margin+0.15} 2.1u {vdd-0.1})
Rforce itrn force 1

* GATE RECOVERY
* ITRN is held high long enough for the booster to pull XMN8's gate to VSS, then dropped to VSS,
* where it lands at the end of a rising step, and the booster lifts the gate again with its tail.
Vshape step_s 0 pwl(0 {vdd-0.1} {hold} {vdd-0.1} {hold+10n} 0)
Vstep step_s step 0
Rstep itrn step 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 1 0
  if $range = 0
    alter vfast dc=0
    alter vfastb dc=$&vddc
  end
  alter rforce = 1e15
  op
  let high = v(itrn)
  let low = v(itrp)
  echo "itrn_free_{$range} = $&high"
  echo "itrp_free_{$range} = $&low"
  alter rforce = 1
  tran 5n 2.1u
  wrdata ramp_{$range}.txt v(force) i(vforce)
  alter rforce = 1e15
  alter rstep = 1
  let stop = holdc + 5u
  tran 10n $&stop
  wrdata gate_{$range}.txt i(vstep)
  alter rstep = 1e15
end
echo "hold = $&holdc"
.endc
.end

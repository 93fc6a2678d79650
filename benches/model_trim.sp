flushrail model blocks: trim step, unit currents and range at VDD/2, unity-gain loop, both ranges
.csparam vddc={vdd}
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* GATE LEVELS ON VDD
Vfast fast  0 {vdd}
Vfastb fastb 0 0
Von  on  0 {vdd}
Voff off 0 0

* TRIM CODE, SET IN THE CONTROL BLOCK
Vd4  d4  0 {vdd}
Vd3  d3  0 0
Vd2  d2  0 0
Vd1  d1  0 0
Vd0  d0  0 0
Vdb4 db4 0 0
Vdb3 db3 0 {vdd}
Vdb2 db2 0 {vdd}
Vdb1 db1 0 {vdd}
Vdb0 db0 0 {vdd}
Vs   s   0 0
Vsb  sb  0 {vdd}

* The DAC's currents are read in Vitrp and Vitrn on their way into the ota.
Xbank ibias fast fastb vbp vcp vbn vcn vbd vdd 0 biasbank
Xswref ibias vsw vdd 0 switchref
Xdac  d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 s sb vbd vcp dac_p dac_n vdd 0 trimdac
Vitrp dac_p itrp dc 0
Vitrn dac_n itrn dc 0
Xota  vin inn aout itrp itrn vbp vcp vbn vcn vsw vdd 0 ota
Xfb   aout inn on off vdd 0 tgate
Xcal  vin  inn off on vdd 0 tgate
Xout  aout out on off vdd 0 outsw
Xsense aout off cmp vdd vddd 0 sense

Vin vin 0 {vdd/2}
Rc1 out c1 {r_col1}
Cc1 c1 0 {c_col1}
Rc2 c1 c2 {r_col2}
Cc2 c2 0 {c_col2}
Rc3 c2 col {r_col3}
Cc3 col 0 {c_col3}

.control
set num_threads=1

foreach range 1 0
  if $range = 0
    alter vfast dc=0
    alter vfastb dc=$&vddc
  end

* drive at mid-code and one above, then the two ends of the range
  foreach code 16 17 0 31
    let bits = $code
    foreach bit 4 3 2 1 0
      let weight = 2 ^ $bit
      let high = floor(bits / weight)
      let bits = bits - weight * high
      let level = vddc * high
      let inverse = vddc - level
      alter vd{$bit} dc=$&level
      alter vdb{$bit} dc=$&inverse
    end
    alter vs dc=0
    alter vsb dc=$&vddc
    op
    let offset = v(aout) - v(vin)
    let to_itrp = i(vitrp)
    let to_itrn = i(vitrn)
    echo "offset_{$code}_{$range} = $&offset"
    echo "itrp_{$code}_{$range} = $&to_itrp"
    echo "itrn_{$code}_{$range} = $&to_itrn"
  end

* mid-code in the search, half unit on ITRN
  foreach bit 4 3 2 1 0
    alter vd{$bit} dc=0
    alter vdb{$bit} dc=$&vddc
  end
  alter vd4 dc=$&vddc
  alter vdb4 dc=0
  alter vs dc=$&vddc
  alter vsb dc=0
  op
  let offset = v(aout) - v(vin)
  let to_itrp = i(vitrp)
  let to_itrn = i(vitrn)
  echo "offset_search_{$range} = $&offset"
  echo "itrp_search_{$range} = $&to_itrp"
  echo "itrn_search_{$range} = $&to_itrn"
end
.endc
.end

flushrail model blocks: output noise of the unity-gain loop into the column at VDD/2, and the search's open-loop gain and input-referred noise at AOUT with SW_OUT open, both ranges
.csparam vddc={vdd}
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

Xbank ibias fast fastb vbp vcp vbn vcn vbd vdd 0 biasbank
Xswref ibias vsw vdd 0 switchref
Xdac  on off off off off off on on on on off on vbd vcp itrp itrn vdd 0 trimdac
Xota  vin inn aout itrp itrn vbp vcp vbn vcn vsw vdd 0 ota
Xfb   aout_dc inn on off vdd 0 tgate
Xcal  vin  inn off on vdd 0 tgate
Vout  out_en 0 {vdd}
Voutb out_enb 0 0
Xout  aout out out_en out_enb vdd 0 outsw
Xsense aout off cmp vdd vddd 0 sense

* FEEDBACK AT DC ONLY
* Lbig and Cbig keep the loop's operating point and open the search's loop at AC. Lbig must stay
* far above AOUT's own resistance (about 2.5 TOhm at slow_cold) at 0.01 Hz, or it loads the gain.
* The search's sweeps start at 0.01 Hz, because the open-loop pole falls to 1.5 Hz at slow_cold.
* The drive part shrinks both, so that its loop stays closed at every frequency.
Lbig aout aout_dc 1e18
Cbig aout_dc 0 1

* SOURCE AND COLUMN
* The driver's own resistance is kept quiet, so that the figure is the channel's.
Vin vin_s 0 dc {vdd/2} ac 1
Rin vin_s vin {r_in} noisy=0
Rc1 out c1 {r_col1}
Cc1 c1 0 {c_col1}
Rc2 c1 c2 {r_col2}
Cc2 c2 0 {c_col2}
Rc3 c2 col {r_col3}
Cc3 col 0 {c_col3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 1 0
  if $range = 0
    alter vfast dc=0
    alter vfastb dc=$&vddc
  end
  alter vout dc=$&vddc
  alter voutb dc=0
  alter lbig = 1e-15
  alter cbig = 1e-21
  noise v(col) vin dec 10 100 100Meg
  setplot previous
  wrdata noise_{$range}.txt onoise_spectrum inoise_spectrum

* the search reads AOUT open loop with the column switched off
  alter vout dc=0
  alter voutb dc=$&vddc
  alter lbig = 1e18
  alter cbig = 1
  noise v(aout) vin dec 10 0.01 100Meg
  setplot previous
  wrdata search_{$range}.txt inoise_spectrum
  ac dec 10 0.01 100Meg
  let gain = mag(v(aout))
  wrdata gain_{$range}.txt gain
end
.endc
.end

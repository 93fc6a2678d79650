flushrail model record: offset of the unity-gain loop at 0.3 V, VDD/2 and VDD - 0.3 V at mid-code, and DAC group currents
.csparam vddc={vdd}
.csparam high={vdd-0.3}
.csparam spacing={(vdd-0.6)/20}
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VDD  vdd  0 {vdd}
VDDD vddd 0 {vddd}
Ibias vdd ibias 1u
Rbias vdd ibias 100Meg
Cbias vdd ibias 0.2p

* GATE LEVELS ON VDD, DRIVE WITH THE TRIM AT MID-CODE
Von  on  0 {vdd}
Voff off 0 0

* DRAWS IN THE TRIM BENCH'S ORDER
* ngspice takes every device's mismatch from one stream, seeded by the sample's number, in
* netlist order. The trim bench draws the logic's 24 output inverters and the FAST shifter before
* its bank, then the channel's nine shifters and its switch reference before the DAC and ota, so
* the same devices stand here, idle, in the same order. Sample N of this deck then holds the same
* bank, DAC and ota as sample N of the trim bench. A device added or moved ahead of the ota in
* either deck breaks it.
.subckt logic_buffer in out vddd vss
XMN_1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP_1 mid in vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN_2 out mid vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP_2 out mid vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends logic_buffer
Xbuf_trim4    off trim4_q vddd 0 logic_buffer
Xbuf_trim3    off trim3_q vddd 0 logic_buffer
Xbuf_trim2    off trim2_q vddd 0 logic_buffer
Xbuf_trim1    off trim1_q vddd 0 logic_buffer
Xbuf_trim0    off trim0_q vddd 0 logic_buffer
Xbuf_fast     off fast_q vddd 0 logic_buffer
Xbuf_sw_out   off sw_out_q vddd 0 logic_buffer
Xbuf_sw_fb    off sw_fb_q vddd 0 logic_buffer
Xbuf_sw_cal   off sw_cal_q vddd 0 logic_buffer
Xbuf_sense_en off sense_en_q vddd 0 logic_buffer
Xbuf_busy     off busy_q vddd 0 logic_buffer
Xbuf_done     off done_q vddd 0 logic_buffer
Xls_fast   off fast_h fast_hb vdd vddd 0 lvlup set=1

Xbank ibias on off vbp vcp vbn vcn vbd vdd 0 biasbank scale=1
Xls_trim4  off trim4_h trim4_hb vdd vddd 0 lvlup set=1
Xls_trim3  off trim3_h trim3_hb vdd vddd 0 lvlup set=0
Xls_trim2  off trim2_h trim2_hb vdd vddd 0 lvlup set=0
Xls_trim1  off trim1_h trim1_hb vdd vddd 0 lvlup set=0
Xls_trim0  off trim0_h trim0_hb vdd vddd 0 lvlup set=0
Xls_out    off out_h out_hb vdd vddd 0 lvlup set=1
Xls_fb     off fb_h fb_hb vdd vddd 0 lvlup set=1
Xls_cal    off cal_h cal_hb vdd vddd 0 lvlup set=0
Xls_sense  off sense_h sense_hb vdd vddd 0 lvlup set=0
Xswref ibias vsw vdd 0 switchref
Xdac  on off off off off off on on on on off on vbd vcp itrp itrn vdd 0 trimdac
Xota  vin inn aout itrp itrn vbp vcp vbn vcn vsw vdd 0 ota
Xfb   aout inn on off vdd 0 tgate
Xcal  vin  inn off on vdd 0 tgate
Xout  aout out on off vdd 0 outsw
Xsense aout off cmp vdd vddd 0 sense
Cl out 0 30p
Vin vin 0 {vdd/2}

* DAC GROUPS
* Five more DACs on the bank, each with one group on ITRP (codes 1, 2, 4, 8 and 16) and the
* half unit on ITRN, their outputs held near the ota's ITRP and ITRN levels.
Xg0 off off off off on  on on on on off  on off vbd vcp p0 n0 vdd 0 trimdac
Xg1 off off off on off  on on on off on  on off vbd vcp p1 n1 vdd 0 trimdac
Xg2 off off on off off  on on off on on  on off vbd vcp p2 n2 vdd 0 trimdac
Xg3 off on off off off  on off on on on  on off vbd vcp p3 n3 vdd 0 trimdac
Xg4 on off off off off  off on on on on  on off vbd vcp p4 n4 vdd 0 trimdac
Vp0 p0 0 0.2
Vn0 n0 0 0.2
Vp1 p1 0 0.2
Vn1 n1 0 0.2
Vp2 p2 0 0.2
Vn2 n2 0 0.2
Vp3 p3 0 0.2
Vn3 n3 0 0.2
Vp4 p4 0 0.2
Vn4 n4 0 0.2

.control
set num_threads=1
dc vin 0.3 $&high $&spacing
let error = 1000 * (v(aout) - v(vin))
let low_mv = error[0]
let mid_mv = error[10]
let high_mv = error[20]
let level_low = v(vin)[0]
let level_mid = v(vin)[10]
let level_high = v(vin)[20]
print level_low level_mid level_high
print low_mv mid_mv high_mv
foreach group 0 1 2 3 4
  let itrp_{$group}_ua = 1e6 * i(vp{$group})[0]
  let itrn_{$group}_ua = 1e6 * i(vn{$group})[0]
  print itrp_{$group}_ua itrn_{$group}_ua
end
.endc
.end

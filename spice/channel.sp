.subckt channel VIN OUT IBIAS CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SW_OUT SW_FB SW_CAL SENSE_EN
+ VBP VCP VBN VCN VBD VDD VDDD VSS

* LEVEL SHIFTERS
* set = 1 where the control's reset state is high, so each shifter powers up as the logic resets.
Xls_trim4 TRIM4    d4      db4      VDD VDDD VSS lvlup set=1
Xls_trim3 TRIM3    d3      db3      VDD VDDD VSS lvlup set=0
Xls_trim2 TRIM2    d2      db2      VDD VDDD VSS lvlup set=0
Xls_trim1 TRIM1    d1      db1      VDD VDDD VSS lvlup set=0
Xls_trim0 TRIM0    d0      db0      VDD VDDD VSS lvlup set=0
Xls_out   SW_OUT   out_en  out_enb  VDD VDDD VSS lvlup set=1
Xls_fb    SW_FB    fb_req  fb_reqb  VDD VDDD VSS lvlup set=1
Xls_cal   SW_CAL   cal_req cal_reqb VDD VDDD VSS lvlup set=0
Xls_sense SENSE_EN sense_h sense_hb VDD VDDD VSS lvlup set=0

* SWITCH REFERENCE AND TRIM
Xswref IBIAS vsw VDD VSS switchref
Xdac  d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 sense_h sense_hb VBD VCP itrp itrn VDD VSS trimdac

* AMPLIFIER
Xota VIN inn aout itrp itrn VBP VCP VBN VCN vsw VDD VSS ota

* SWITCHES
Xlock fb_req cal_req fb_en fb_enb cal_en cal_enb VDD VSS interlock
Xfb   aout inn fb_en fb_enb VDD VSS tgate
Xcal  VIN  inn cal_en cal_enb VDD VSS tgate
Xout  aout OUT out_en out_enb VDD VSS outsw

* COMPARATOR READ-OUT
Xsense aout sense_h CMP VDD VDDD VSS sense
.ends channel

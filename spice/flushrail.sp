.subckt flushrail VIN OUT IBIAS CMP FAST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SW_OUT SW_FB SW_CAL SENSE_EN VDD VDDD VSS

* BANK
* The FAST shifter's reset state is high, as the logic's fast output is in reset.
Xls_fast FAST fast_h fast_hb VDD VDDD VSS lvlup set=1
Xbank IBIAS fast_h fast_hb vbp vcp vbn vcn vbd VDD VSS biasbank scale=1

* CHANNEL
Xchan VIN OUT IBIAS CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SW_OUT SW_FB SW_CAL SENSE_EN
+ vbp vcp vbn vcn vbd VDD VDDD VSS channel
.ends flushrail

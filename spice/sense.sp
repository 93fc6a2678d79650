.subckt sense IN EN OUT VDD VDDD VSS

* NAND ON VDD
XM1 NB IN NX VSS sg13_hv_nmos w=0.3u l=1.5u ng=1  ; long, keeps the load on AOUT near 30 fF and the crossing current small
XM2 NX EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; wide enough to leave the threshold to XM1
XM3 NB IN VDD VDD sg13_hv_pmos w=1.4u l=1.5u ng=1  ; against XM1, puts the threshold near VDD/2
XM4 NB EN VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1  ; holds NB high while EN is low

* GAIN STAGE ON VDD
* The VDDD stage switches near 0.5 V, far down the NAND curve, so this
* inverter restores full swing at VDD/2 first.
XM5 A NB VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1  ; long, limits the crossing current
XM6 A NB VDD VDD sg13_hv_pmos w=0.9u l=2u ng=1  ; against XM5, switches near VDD/2

* OUTPUT STAGE ON VDDD
XM7 OB A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; hv because its gate sees VDD
XM8 OB A VDDD VDDD sg13_hv_pmos w=1.5u l=0.4u ng=1  ; hv because its gate sees VDD, wide for 1.08 V drive
XM9 OUT OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives the 20 fF route to cal_sar
XM10 OUT OB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice XM9

* WIRE ESTIMATES
C1 NB VSS 5f
C2 NX VSS 5f
C3 A VSS 5f
C4 OB VSS 5f
C5 OUT VSS 20f
.ends sense

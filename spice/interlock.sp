.subckt interlock FB CAL FBEN FBENB CALEN CALENB VDD VSS

* REQUEST INVERTERS
XM1 FBN FB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; light load on the lvlup output
XM2 FBN FB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1  ; twice XM1
XM3 CALN CAL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; as XM1
XM4 CALN CAL VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1  ; as XM2

* FB SIDE NOR
* The NOR pull-downs are strong and the series pull-ups weak, so a gate breaks
* fast and makes slowly, and CALEN must fall well below VDD/2 before X1 rises.
XM5 X1 FBN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; fast break
XM6 X1 CALEN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; pulls the feedback threshold low
XM7 P1 FBN VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1  ; slow make
XM8 X1 CALEN P1 VDD sg13_hv_pmos w=0.5u l=1u ng=1  ; as XM7

* CAL SIDE NOR
XM9 X2 CALN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; as XM5
XM10 X2 FBEN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1  ; wider than XM6, so FB wins when both requests rise together
XM11 P2 CALN VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1  ; longer than XM7, so CAL makes later than FB
XM12 X2 FBEN P2 VDD sg13_hv_pmos w=0.5u l=2u ng=1  ; as XM11

* GATE DRIVERS
* FBEN and CALEN are the last nodes of each chain and are the ones fed back,
* so the PMOS of a tgate is already off when the other side starts to make.
XM13 FBENB X1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; drives the 14 um PMOS gate of the tgate
XM14 FBENB X1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1  ; twice XM13
XM15 FBEN FBENB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1  ; drives the 3 um NMOS gate of the tgate
XM16 FBEN FBENB VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1  ; twice XM15
XM17 CALENB X2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; as XM13
XM18 CALENB X2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1  ; as XM14
XM19 CALEN CALENB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1  ; as XM15
XM20 CALEN CALENB VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1  ; as XM16

* WIRE ESTIMATES
C1 FBN VSS 5f
C2 CALN VSS 5f
C3 X1 VSS 5f
C4 X2 VSS 5f
C5 P1 VSS 5f
C6 P2 VSS 5f
C7 FBEN VSS 20f
C8 FBENB VSS 20f
C9 CALEN VSS 20f
C10 CALENB VSS 20f
.ends interlock

.subckt tgate A B EN ENB VDD VSS

* SWITCH
XM1 A EN B VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; with XM2, Ron under 1 kOhm from 0.3 V to VDD - 0.3 V, also ss at 85 C and 3.0 V
XM2 A ENB B VDD sg13_hv_pmos w=18u l=0.4u ng=2  ; carries the middle and top of the range, where body effect cuts XM1 off

* WIRE ESTIMATES
C1 B VSS 20f
.ends tgate

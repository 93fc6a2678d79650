.subckt outsw A B EN ENB VDD VSS

* SWITCH
XM1 A EN B VSS sg13_hv_nmos w=9u l=0.45u ng=2  ; with XM2, Ron under 500 Ohm from 0.3 V to VDD - 0.3 V, also ss at 85 C and 3.0 V
XM2 A ENB B VDD sg13_hv_pmos w=36u l=0.4u ng=4  ; carries the middle and top of the range, where body effect cuts XM1 off

* WIRE ESTIMATES
C1 B VSS 200f  ; OUT route to the column
.ends outsw

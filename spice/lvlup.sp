.subckt lvlup IN OUT OUTB VDD VDDD VSS set=0

* INPUT INVERTER ON VDDD
XM1 INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives the gate of XM4 only
XM2 INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice XM1 for even edges

* LATCH
XM3 N1 IN VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1  ; twice the XM5 current at ss and sf, -20 C, VDD 3.6 V, VDDD 1.08 V
XM4 N2 INB VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1  ; as XM3
XM5 N1 N2 VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1  ; weak, so that XM3 wins the flip
XM6 N2 N1 VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1  ; as XM5
XM11 N1 N2 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1  ; keeper, holds the low node while VDDD is off and both inputs are off
XM12 N2 N1 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1  ; as XM11

* POWER-UP SKEW
* Each latch node carries one large and one small cap whatever set is, so both
* values of set switch with the same delay. For set = 1 the large caps pull N2
* up with VDD and hold N1 at VSS, which leaves OUT high.
XC1 N2 VDD cap_cmim w={set ? 2.6u : 1.2u} l={set ? 2.6u : 1.2u}  ; 10 fF against 2 fF, survives a 2:1 adverse skew in XM5/XM6
XC2 N1 VSS cap_cmim w={set ? 2.6u : 1.2u} l={set ? 2.6u : 1.2u}  ; as XC1
XC3 N1 VDD cap_cmim w={set ? 1.2u : 2.6u} l={set ? 1.2u : 2.6u}  ; mirror of XC1 for set = 0
XC4 N2 VSS cap_cmim w={set ? 1.2u : 2.6u} l={set ? 1.2u : 2.6u}  ; mirror of XC2 for set = 0

* OUTPUT INVERTERS
XM7 OUT N1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1  ; under 5 ns into 80 fF of switch gates at slow_cold
XM8 OUT N1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1  ; twice XM7 for even edges
XM9 OUTB N2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1  ; as XM7
XM10 OUTB N2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1  ; as XM8

* WIRE ESTIMATES
C1 INB VSS 5f
C2 N1 VSS 5f
C3 N2 VSS 5f
C4 OUT VSS 20f
C5 OUTB VSS 20f
.ends lvlup

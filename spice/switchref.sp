.subckt switchref IBIAS VSW VDD VSS

* LEG FROM THE REFERENCE
* Fed from IBIAS alone, so VSW does not move when FAST changes.
XMWS VSW    IBIAS sw_s  VSS  sg13_hv_nmos w=0.5u l=4u   ; stacked cascode
XMWP sw_s   IBIAS VSS   VSS  sg13_hv_nmos w=2u l=4u     ; 0.5 uA in both ranges

* TWO DIODES FROM VDD
* One channel's own, because a line shared by several channels would carry each neighbour's tail
* swing through its XMSW gate into every other current switch.
XMW1 sw_m   sw_m  VDD   VDD  sg13_hv_pmos w=8u l=2u     ; first diode
XMW2 VSW    VSW   sw_m  sw_m sg13_hv_pmos w=8u l=2u     ; second diode in its own well, VSW near VDD - 1.45 V

* WIRE ESTIMATES
Cw1  sw_s   VSS 5f
Cw2  sw_m   VSS 5f
Cwo1 VSW    VSS 20f
.ends switchref

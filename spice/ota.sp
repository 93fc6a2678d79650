.subckt ota INP INN AOUT ITRP ITRN VBP VCP VCN VSW VDD VSS

* TAIL AND CURRENT SWITCH
XMT   tail_c VBP    VDD    VDD  sg13_hv_pmos w=920u l=1u ng=40   ; I_T = 10 x the bank's VBP branch
XMTC  tail   VCP    tail_c VDD  sg13_hv_pmos w=800u l=2u ng=40  ; cascode, L of 2 um
XMSW  swd    VSW    tail   tail sg13_hv_pmos w=240u l=0.5u ng=12 ; a quarter of the pair, takes over 50 mV above VSW

* PMOS INPUT PAIR
* Own n-well tied to the common source, so the threshold does not move with the common mode.
XM1   ITRP   INP    tail   tail sg13_hv_pmos w=480u l=0.5u ng=24 ; IC near 0.1 at 15 uA, sigma(VT) 0.3 mV
XM2   ITRN   INN    tail   tail sg13_hv_pmos w=480u l=0.5u ng=24 ; matched to XM1

* NESTED MIRROR TO THE NMOS TAIL
XMN9  swd    swd    VSS    VSS  sg13_hv_nmos w=40u l=2u ng=4     ; takes the share that the PMOS pair leaves
XMN10 ntail  swd    VSS    VSS  sg13_hv_nmos w=40u l=2u ng=4     ; 1:1, so I_n + I_p = I_T

* NMOS INPUT PAIR
XM3   foldl  INP    ntail  VSS  sg13_hv_nmos w=200u l=1u ng=10   ; IC near 0.15 at 15 uA, sigma(VT) 0.5 mV
XM4   foldr  INN    ntail  VSS  sg13_hv_nmos w=200u l=1u ng=10   ; matched to XM3

* TOP FIXED SOURCES
XMP3  foldl  VBP    VDD    VDD  sg13_hv_pmos w=920u l=1u ng=40   ; I_F = I_T, wide for 0.12 V of saturation
XMP4  foldr  VBP    VDD    VDD  sg13_hv_pmos w=920u l=1u ng=40   ; matched to XMP3
XMP5  mirror VCP    foldl  VDD  sg13_hv_pmos w=800u l=2u ng=40   ; cascode, swing to VDD - 0.3 V at half to full I_F
XMP6  AOUT   VCP    foldr  VDD  sg13_hv_pmos w=800u l=2u ng=40   ; output cascode

* BOTTOM WIDE-SWING MIRROR
XMN7  mirror VCN    ITRP   VSS  sg13_hv_nmos w=400u l=2u ng=20   ; cascode, swing to 0.3 V
XMN8  AOUT   VCN    ITRN   VSS  sg13_hv_nmos w=400u l=2u ng=20   ; output cascode
XMN5  ITRP   mirror VSS    VSS  sg13_hv_nmos w=600u l=2u ng=30   ; up to I_F + I_T/2 + trim = 53 uA, L of 2 um
XMN6  ITRN   mirror VSS    VSS  sg13_hv_nmos w=600u l=2u ng=30   ; matched to XMN5

* WIRE ESTIMATES
Cw1  tail_c VSS 5f
Cw2  tail   VSS 5f
Cw3  swd    VSS 5f
Cw4  ntail  VSS 5f
Cw5  foldl  VSS 5f
Cw6  foldr  VSS 5f
Cw7  mirror VSS 5f
Cw8  ITRP   VSS 5f
Cw9  ITRN   VSS 5f
Cw10 AOUT   VSS 20f
.ends ota

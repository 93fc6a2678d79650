.subckt ota INP INN AOUT ITRP ITRN VBP VCP VBN VCN VSW VDD VSS

* TAIL AND CURRENT SWITCH
XMT   tail_c VBP    VDD    VDD  sg13_hv_pmos w=920u l=1u ng=40   ; I_T = 10 x the bank's VBP branch
XMTC  tail   VCP    tail_c VDD  sg13_hv_pmos w=800u l=2u ng=40   ; cascode, L of 2 um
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
XMP6  pguard gbp    foldr  VDD  sg13_hv_pmos w=240u l=0.6u ng=12 ; output cascode, regulated, so short for a small gate

* BOTTOM WIDE-SWING MIRROR
XMN7  mirror VCN    ITRP   VSS  sg13_hv_nmos w=400u l=2u ng=20   ; cascode, swing to 0.3 V
XMN8  nguard gbn    ITRN   VSS  sg13_hv_nmos w=160u l=0.8u ng=8  ; output cascode, regulated, so short for a small gate
XMN5  ITRP   mirror VSS    VSS  sg13_hv_nmos w=600u l=2u ng=30   ; up to I_F + I_T/2 + trim = 53 uA, L of 2 um
XMN6  ITRN   mirror VSS    VSS  sg13_hv_nmos w=600u l=2u ng=30   ; matched to XMN5

* DRAIN GUARDS
* Each output cascode would otherwise take the whole supply at the far end of the swing, and its
* drain-to-body impact-ionisation current bypasses the regulation (about 2 MOhm at fast_hot). Each
* guard takes half of it and is fully on at its own end.
XMN11 AOUT   VCP    nguard VSS  sg13_hv_nmos w=40u l=0.45u ng=4  ; holds nguard near VCP - VGS
XMP11 AOUT   VCN    pguard VDD  sg13_hv_pmos w=80u l=0.4u ng=8   ; holds pguard near VCN + VSG

* BOTTOM BOOSTER, ITRN FOLLOWS ITRP
XBT   btail  VBP    VDD    VDD  sg13_hv_pmos w=30.6u l=1u ng=2   ; 1 uA fast, follows FAST through VBP
XB1   gbn    ITRN   btail  VDD  sg13_hv_pmos w=10u l=1u ng=2     ; well on VDD, body effect lifts btail above gbn
XB2   bdiode ITRP   btail  VDD  sg13_hv_pmos w=10u l=1u ng=2     ; matched to XB1
XB3   bdiode bdiode VSS    VSS  sg13_hv_nmos w=2u l=4u           ; mirror load
XB4   gbn    bdiode VSS    VSS  sg13_hv_nmos w=2u l=4u           ; matched to XB3

* TOP BOOSTER, FOLDR FOLLOWS FOLDL
XPT   ptail  VBN    VSS    VSS  sg13_hv_nmos w=4u l=4u           ; 1 uA fast, follows FAST through VBN
XP1   gbp    foldr  ptail  VSS  sg13_hv_nmos w=10u l=1u ng=2     ; body effect puts ptail below gbp
XP2   pdiode foldl  ptail  VSS  sg13_hv_nmos w=10u l=1u ng=2     ; matched to XP1
XP3   pdiode pdiode VDD    VDD  sg13_hv_pmos w=2u l=4u           ; mirror load
XP4   gbp    pdiode VDD    VDD  sg13_hv_pmos w=2u l=4u           ; matched to XP3

.ends ota

.subckt biasbank IBIAS FAST FASTB VBP VCP VBN VCN VBD VDD VSS scale=1

* Every branch but the reference pair is scale times as wide, so a bank that serves eight channels
* runs its branches at four times one channel's currents from the same 1 uA (scale = 4) while a
* single channel keeps scale = 1.

* IBIAS REFERENCE
XMR1 IBIAS  IBIAS ref_s VSS sg13_hv_nmos w=1u l=4u         ; stacked cascode, a quarter of XMR0
XMR0 ref_s  IBIAS VSS   VSS sg13_hv_nmos w=4u l=4u         ; 1 uA, long for matching

* RANGE LEGS INTO THE VBP BRANCH
* The low-power leg is always on and the fast leg adds five of it, so the ratio is 6.
XMLC VBP    IBIAS lp_s  VSS sg13_hv_nmos w={0.5u*scale} l=4u       ; stacked cascode
XMLP lp_s   IBIAS VSS   VSS sg13_hv_nmos w={2u*scale} l=4u         ; 0.5 uA, one unit
XMFC leg_f  IBIAS f_s   VSS sg13_hv_nmos w={2.5u*scale} l=4u       ; stacked cascode
XMFP f_s    IBIAS VSS   VSS sg13_hv_nmos w={10u*scale} l=4u        ; 2.5 uA, five units
XMFN VBP    FAST  leg_f VSS sg13_hv_nmos w={2u*scale} l=0.45u      ; range switch, NMOS half
XMFS leg_f  FASTB VBP   VDD sg13_hv_pmos w={2u*scale} l=0.4u       ; range switch, PMOS half

* VBP BRANCH
XMB  bp_s   VBP   VDD   VDD sg13_hv_pmos w={92u*scale} l=1u ng={4*scale}   ; a tenth of the ota sources
XMBC VBP    VCP   bp_s  VDD sg13_hv_pmos w={40u*scale} l=2u        ; cascode, so XMB sees the ota's drain voltage

* VBN
* No cascode on XMN: VCP is sunk from VBN, and a cascode here would let the pair stick at zero.
XMN  VBN    VBP   VDD   VDD sg13_hv_pmos w={30.6u*scale} l=1u      ; a third of XMB, 1 uA fast
XMNB VBN    VBN   VSS   VSS sg13_hv_nmos w={4u*scale} l=4u         ; range-scaled NMOS bias

* VCP
* The same fixed share keeps the ota's top sources out of triode in low power.
XMCS VCP    VBN   VSS   VSS sg13_hv_nmos w={4u*scale} l=4u         ; 1 uA fast
XMCF VCP    IBIAS cf_s  VSS sg13_hv_nmos w={0.3u*scale} l=4u       ; stacked cascode
XMCG cf_s   IBIAS VSS   VSS sg13_hv_nmos w={1u*scale} l=4u         ; 0.25 uA in both ranges
XMCP VCP    VCP   cp_s  VDD sg13_hv_pmos w={58u*scale} l=2u         ; at the density of the ota cascodes
XMCQ cp_s   VCP   VDD   VDD sg13_hv_pmos w={6u*scale} l=4u         ; in triode, sets the drop across the ota sources

* VCN
* A share from IBIAS alone keeps the ota's bottom mirror out of triode in low power, where the
* stack's drop would otherwise fall with its sixth of the current.
XMVN VCN    VBP   VDD   VDD sg13_hv_pmos w={30.6u*scale} l=1u      ; 1 uA fast
XMVF VCN    sw_m  VDD   VDD sg13_hv_pmos w={4u*scale} l=2u         ; 0.25 uA in both ranges, half of XMW1
XMVD VCN    VCN   cn_s  VSS sg13_hv_nmos w={27u*scale} l=2u       ; at the density of the ota cascodes
XMVQ cn_s   VCN   VSS   VSS sg13_hv_nmos w={2u*scale} l=4u         ; in triode, sets the drop across the ota bottom mirror

* VBD FOR THE TRIM UNITS
XMDS VBD    VBN   VSS   VSS sg13_hv_nmos w={1.3u*scale} l=4u       ; two trim units, 0.37 uA fast
XMD1 bd_s   VBD   VDD   VDD sg13_hv_pmos w={1u*scale} l=5u ng={scale}   ; trim unit copy, one unit a finger
XMD2 bd_s   VBD   VDD   VDD sg13_hv_pmos w={1u*scale} l=5u ng={scale}   ; trim unit copy, one unit a finger
XMDC VBD    VCP   bd_s  VDD sg13_hv_pmos w={12u*scale} l=2u        ; cascode as in the DAC

* SWITCH REFERENCE COPY FOR XMVF
* Each channel makes its own VSW. This copy only sets sw_m, the gate of XMVF.
XMWS vsw_b  IBIAS sw_s  VSS sg13_hv_nmos w={0.5u*scale} l=4u       ; stacked cascode
XMWP sw_s   IBIAS VSS   VSS sg13_hv_nmos w={2u*scale} l=4u         ; 0.5 uA in both ranges
XMW1 sw_m   sw_m  VDD   VDD sg13_hv_pmos w={8u*scale} l=2u         ; first diode
XMW2 vsw_b  vsw_b sw_m  sw_m sg13_hv_pmos w={8u*scale} l=2u        ; second diode, so XMWS sees the channels' drain voltage

* WIRE ESTIMATES
Cw1  ref_s  VSS 5f
Cw2  lp_s   VSS 5f
Cw3  f_s    VSS 5f
Cw4  leg_f  VSS 5f
Cw5  bp_s   VSS 5f
Cw6  bd_s   VSS 5f
Cw7  sw_s   VSS 5f
Cw8  sw_m   VSS 5f
Cw9  cf_s   VSS 5f
Cw10 vsw_b  VSS 5f
Cwo1 VBP    VSS 20f
Cwo2 VCP    VSS 20f
Cwo3 VBN    VSS 20f
Cwo4 VCN    VSS 20f
Cwo6 VBD    VSS 20f
.ends biasbank

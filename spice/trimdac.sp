* Typed out by spice/trimdac.py: edit the script, not this file.
.subckt trimdac D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0 S SB VBD VCP ITRP ITRN VDD VSS

* BIT 4
XU4_0 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_1 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_2 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_3 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_4 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_5 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_6 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_7 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_8 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_9 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_10 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_11 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_12 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_13 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_14 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU4_15 u4 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XC4 c4 VCP u4 VDD sg13_hv_pmos w=96u l=2u  ; cascode, wide so the units keep 0.3 V
XP4 ITRP DB4 c4 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRP while D4 is high
XN4 ITRN D4 c4 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRN while D4 is low
Cwu4 u4 VSS 5f
Cwc4 c4 VSS 5f

* BIT 3
XU3_0 u3 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU3_1 u3 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU3_2 u3 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU3_3 u3 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU3_4 u3 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU3_5 u3 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU3_6 u3 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU3_7 u3 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XC3 c3 VCP u3 VDD sg13_hv_pmos w=48u l=2u  ; cascode, wide so the units keep 0.3 V
XP3 ITRP DB3 c3 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRP while D3 is high
XN3 ITRN D3 c3 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRN while D3 is low
Cwu3 u3 VSS 5f
Cwc3 c3 VSS 5f

* BIT 2
XU2_0 u2 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU2_1 u2 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU2_2 u2 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU2_3 u2 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XC2 c2 VCP u2 VDD sg13_hv_pmos w=24u l=2u  ; cascode, wide so the units keep 0.3 V
XP2 ITRP DB2 c2 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRP while D2 is high
XN2 ITRN D2 c2 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRN while D2 is low
Cwu2 u2 VSS 5f
Cwc2 c2 VSS 5f

* BIT 1
XU1_0 u1 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XU1_1 u1 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XC1 c1 VCP u1 VDD sg13_hv_pmos w=12u l=2u  ; cascode, wide so the units keep 0.3 V
XP1 ITRP DB1 c1 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRP while D1 is high
XN1 ITRN D1 c1 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRN while D1 is low
Cwu1 u1 VSS 5f
Cwc1 c1 VSS 5f

* BIT 0
XU0_0 u0 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; unit, its own mismatch draw
XC0 c0 VCP u0 VDD sg13_hv_pmos w=6u l=2u  ; cascode, wide so the units keep 0.3 V
XP0 ITRP DB0 c0 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRP while D0 is high
XN0 ITRN D0 c0 VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRN while D0 is low
Cwu0 u0 VSS 5f
Cwc0 c0 VSS 5f

* HALF STEP
* Two units in series give half a unit. It sits on ITRN while S is high (search) and on
* ITRP in drive, which moves the drive level half a step beyond the level found.
XH1 h1 VBD VDD VDD sg13_hv_pmos w=1u l=5u  ; upper of two in series
XH2 uh VBD h1 VDD sg13_hv_pmos w=1u l=5u  ; lower of two in series
XHC ch VCP uh VDD sg13_hv_pmos w=3u l=2u  ; cascode at the units' density
XHP ITRP S ch VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRP in drive
XHN ITRN SB ch VDD sg13_hv_pmos w=1u l=0.4u  ; to ITRN in the search
Cwh1 h1 VSS 5f
Cwh2 uh VSS 5f
Cwh3 ch VSS 5f

* WIRE ESTIMATES ON THE OUTPUTS
Cwo1 ITRP VSS 20f
Cwo2 ITRN VSS 20f
.ends trimdac

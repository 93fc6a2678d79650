.subckt cal_sar_cosim CLK RST_N CAL_START RANGE CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FAST SW_OUT SW_FB SW_CAL SENSE_EN BUSY DONE VDDD VSS
+ vddd=1.2

* INPUT PIN LOADS
CIN_CLK       CLK       VSS 5f
CIN_RST_N     RST_N     VSS 5f
CIN_CAL_START CAL_START VSS 5f
CIN_RANGE     RANGE     VSS 5f
CIN_CMP       CMP       VSS 5f

* INPUT BRIDGES
* in_low equals in_high so that a slow edge never passes through an
* unknown state, which Icarus would count as an extra clock edge.
ABRIDGE_IN [%vd(CLK VSS) %vd(RST_N VSS) %vd(CAL_START VSS) %vd(RANGE VSS) %vd(CMP VSS)]
+ [clk_d rst_n_d cal_start_d range_d cmp_d] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* LOGIC
* The compiled model is opened from the run folder by a bare name. ngspice
* lowercases every netlist line, quoted paths too, so a path through a folder
* with capitals is never found. A deck copies build/cal_sar_cosim.vvp in from
* its control section, whose lines keep their case. A file that cannot be
* opened only prints a message and leaves every output low, so benches should
* check that DONE rises.
ACORE [clk_d rst_n_d cal_start_d range_d cmp_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d fast_d sw_out_d sw_fb_d sw_cal_d sense_en_d busy_d done_d] core
.model core d_cosim simulation="ivlng" sim_args=["cal_sar_cosim.vvp"] delay=1n

* OUTPUT BRIDGES
ABRIDGE_OUT [trim4_d trim3_d trim2_d trim1_d trim0_d fast_d sw_out_d sw_fb_d sw_cal_d sense_en_d busy_d done_d]
+ [trim4_a trim3_a trim2_a trim1_a trim0_a fast_a sw_out_a sw_fb_a sw_cal_a sense_en_a busy_a done_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
* Two x1-sized inverters per pin on VDDD, so the outputs follow the supply
* at power-up and have the drive and edges of a standard cell.
XMN_TRIM4_1 trim4_b trim4_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1     ; x1 cell size, drives one gate
XMP_TRIM4_1 trim4_b trim4_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1   ; x1 cell size, drives one gate
XMN_TRIM4_2 TRIM4 trim4_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1       ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM4_2 TRIM4 trim4_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1     ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM3_1 trim3_b trim3_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1     ; x1 cell size, drives one gate
XMP_TRIM3_1 trim3_b trim3_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1   ; x1 cell size, drives one gate
XMN_TRIM3_2 TRIM3 trim3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1       ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM3_2 TRIM3 trim3_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1     ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM2_1 trim2_b trim2_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1     ; x1 cell size, drives one gate
XMP_TRIM2_1 trim2_b trim2_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1   ; x1 cell size, drives one gate
XMN_TRIM2_2 TRIM2 trim2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1       ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM2_2 TRIM2 trim2_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1     ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM1_1 trim1_b trim1_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1     ; x1 cell size, drives one gate
XMP_TRIM1_1 trim1_b trim1_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1   ; x1 cell size, drives one gate
XMN_TRIM1_2 TRIM1 trim1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1       ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM1_2 TRIM1 trim1_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1     ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM0_1 trim0_b trim0_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1     ; x1 cell size, drives one gate
XMP_TRIM0_1 trim0_b trim0_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1   ; x1 cell size, drives one gate
XMN_TRIM0_2 TRIM0 trim0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1       ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM0_2 TRIM0 trim0_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1     ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_FAST_1 fast_b fast_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1        ; x1 cell size, drives one gate
XMP_FAST_1 fast_b fast_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1      ; x1 cell size, drives one gate
XMN_FAST_2 FAST fast_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1          ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_FAST_2 FAST fast_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1        ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_SW_OUT_1 sw_out_b sw_out_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1      ; x1 cell size, drives one gate
XMP_SW_OUT_1 sw_out_b sw_out_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1    ; x1 cell size, drives one gate
XMN_SW_OUT_2 SW_OUT sw_out_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1        ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_SW_OUT_2 SW_OUT sw_out_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1      ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_SW_FB_1 sw_fb_b sw_fb_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1     ; x1 cell size, drives one gate
XMP_SW_FB_1 sw_fb_b sw_fb_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1   ; x1 cell size, drives one gate
XMN_SW_FB_2 SW_FB sw_fb_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1       ; same as sw_out, so SW_FB never leads SW_OUT
XMP_SW_FB_2 SW_FB sw_fb_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1     ; same as sw_out, so SW_FB never leads SW_OUT

XMN_SW_CAL_1 sw_cal_b sw_cal_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1      ; x1 cell size, drives one gate
XMP_SW_CAL_1 sw_cal_b sw_cal_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1    ; x1 cell size, drives one gate
XMN_SW_CAL_2 SW_CAL sw_cal_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1        ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_SW_CAL_2 SW_CAL sw_cal_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1      ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_SENSE_EN_1 sense_en_b sense_en_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1    ; x1 cell size, drives one gate
XMP_SENSE_EN_1 sense_en_b sense_en_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_SENSE_EN_2 SENSE_EN sense_en_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1      ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_SENSE_EN_2 SENSE_EN sense_en_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1    ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_BUSY_1 busy_b busy_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1        ; x1 cell size, drives one gate
XMP_BUSY_1 busy_b busy_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1      ; x1 cell size, drives one gate
XMN_BUSY_2 BUSY busy_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1          ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_BUSY_2 BUSY busy_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1        ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_DONE_1 done_b done_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1        ; x1 cell size, drives one gate
XMP_DONE_1 done_b done_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1      ; x1 cell size, drives one gate
XMN_DONE_2 DONE done_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1          ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_DONE_2 DONE done_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1        ; x1 cell size, edges near 0.1 ns into 20 fF

* WIRE ESTIMATES
CW_TRIM4_B    trim4_b    VSS 5f
CW_TRIM3_B    trim3_b    VSS 5f
CW_TRIM2_B    trim2_b    VSS 5f
CW_TRIM1_B    trim1_b    VSS 5f
CW_TRIM0_B    trim0_b    VSS 5f
CW_FAST_B     fast_b     VSS 5f
CW_SW_OUT_B   sw_out_b   VSS 5f
CW_SW_FB_B    sw_fb_b    VSS 5f
CW_SW_CAL_B   sw_cal_b   VSS 5f
CW_SENSE_EN_B sense_en_b VSS 5f
CW_BUSY_B     busy_b     VSS 5f
CW_DONE_B     done_b     VSS 5f

CW_TRIM4    TRIM4    VSS 20f
CW_TRIM3    TRIM3    VSS 20f
CW_TRIM2    TRIM2    VSS 20f
CW_TRIM1    TRIM1    VSS 20f
CW_TRIM0    TRIM0    VSS 20f
CW_FAST     FAST     VSS 20f
CW_SW_OUT   SW_OUT   VSS 20f
CW_SW_FB    SW_FB    VSS 20f
CW_SW_CAL   SW_CAL   VSS 20f
CW_SENSE_EN SENSE_EN VSS 20f
CW_BUSY     BUSY     VSS 20f
CW_DONE     DONE     VSS 20f

.ends

* Typed out by spice/cal_sar_cosim8.py: edit the script, not this file.
.subckt cal_sar_cosim8 CLK RST_N CAL_START RANGE CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7
+ TRIM0_4 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 FAST SW_OUT SW_FB SW_CAL SENSE_EN BUSY DONE VDDD VSS
+ vddd=1.2

* INPUT PIN LOADS
CIN_CLK CLK VSS 5f
CIN_RST_N RST_N VSS 5f
CIN_CAL_START CAL_START VSS 5f
CIN_RANGE RANGE VSS 5f
CIN_CMP7 CMP7 VSS 5f
CIN_CMP6 CMP6 VSS 5f
CIN_CMP5 CMP5 VSS 5f
CIN_CMP4 CMP4 VSS 5f
CIN_CMP3 CMP3 VSS 5f
CIN_CMP2 CMP2 VSS 5f
CIN_CMP1 CMP1 VSS 5f
CIN_CMP0 CMP0 VSS 5f

* INPUT BRIDGES
* in_low equals in_high so that a slow edge never passes through an
* unknown state, which Icarus would count as an extra clock edge.
ABRIDGE_IN [%vd(CLK VSS) %vd(RST_N VSS) %vd(CAL_START VSS) %vd(RANGE VSS) %vd(CMP7 VSS) %vd(CMP6 VSS)
+ %vd(CMP5 VSS) %vd(CMP4 VSS) %vd(CMP3 VSS) %vd(CMP2 VSS) %vd(CMP1 VSS) %vd(CMP0 VSS)]
+ [clk_d rst_n_d cal_start_d range_d cmp7_d cmp6_d cmp5_d cmp4_d
+ cmp3_d cmp2_d cmp1_d cmp0_d] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* LOGIC
* The compiled model is opened from the run folder by a bare name, because ngspice
* lowercases every netlist line, quoted paths too. A deck copies build/cal_sar_cosim8.vvp
* in from its control section. A file that cannot be opened only prints a message and
* leaves every output low, so benches should check that DONE rises.
ACORE [clk_d rst_n_d cal_start_d range_d cmp7_d cmp6_d cmp5_d cmp4_d
+ cmp3_d cmp2_d cmp1_d cmp0_d]
+ [trim7_4_d trim7_3_d trim7_2_d trim7_1_d trim7_0_d trim6_4_d trim6_3_d trim6_2_d
+ trim6_1_d trim6_0_d trim5_4_d trim5_3_d trim5_2_d trim5_1_d trim5_0_d trim4_4_d
+ trim4_3_d trim4_2_d trim4_1_d trim4_0_d trim3_4_d trim3_3_d trim3_2_d trim3_1_d
+ trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d trim1_4_d trim1_3_d
+ trim1_2_d trim1_1_d trim1_0_d trim0_4_d trim0_3_d trim0_2_d trim0_1_d trim0_0_d
+ fast_d sw_out_d sw_fb_d sw_cal_d sense_en_d busy_d done_d] core
.model core d_cosim simulation="ivlng" sim_args=["cal_sar_cosim8.vvp"] delay=1n

* OUTPUT BRIDGES
ABRIDGE_OUT [trim7_4_d trim7_3_d trim7_2_d trim7_1_d trim7_0_d trim6_4_d trim6_3_d trim6_2_d
+ trim6_1_d trim6_0_d trim5_4_d trim5_3_d trim5_2_d trim5_1_d trim5_0_d trim4_4_d
+ trim4_3_d trim4_2_d trim4_1_d trim4_0_d trim3_4_d trim3_3_d trim3_2_d trim3_1_d
+ trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d trim1_4_d trim1_3_d
+ trim1_2_d trim1_1_d trim1_0_d trim0_4_d trim0_3_d trim0_2_d trim0_1_d trim0_0_d
+ fast_d sw_out_d sw_fb_d sw_cal_d sense_en_d busy_d done_d]
+ [trim7_4_a trim7_3_a trim7_2_a trim7_1_a trim7_0_a trim6_4_a trim6_3_a trim6_2_a
+ trim6_1_a trim6_0_a trim5_4_a trim5_3_a trim5_2_a trim5_1_a trim5_0_a trim4_4_a
+ trim4_3_a trim4_2_a trim4_1_a trim4_0_a trim3_4_a trim3_3_a trim3_2_a trim3_1_a
+ trim3_0_a trim2_4_a trim2_3_a trim2_2_a trim2_1_a trim2_0_a trim1_4_a trim1_3_a
+ trim1_2_a trim1_1_a trim1_0_a trim0_4_a trim0_3_a trim0_2_a trim0_1_a trim0_0_a
+ fast_a sw_out_a sw_fb_a sw_cal_a sense_en_a busy_a done_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
* Two x1-sized inverters per pin on VDDD, so the outputs follow the supply
* at power-up and have the drive and edges of a standard cell.
XMN_TRIM0_4_1 trim0_4_b trim0_4_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM0_4_1 trim0_4_b trim0_4_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM0_4_2 TRIM0_4 trim0_4_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM0_4_2 TRIM0_4 trim0_4_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM0_3_1 trim0_3_b trim0_3_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM0_3_1 trim0_3_b trim0_3_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM0_3_2 TRIM0_3 trim0_3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM0_3_2 TRIM0_3 trim0_3_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM0_2_1 trim0_2_b trim0_2_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM0_2_1 trim0_2_b trim0_2_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM0_2_2 TRIM0_2 trim0_2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM0_2_2 TRIM0_2 trim0_2_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM0_1_1 trim0_1_b trim0_1_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM0_1_1 trim0_1_b trim0_1_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM0_1_2 TRIM0_1 trim0_1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM0_1_2 TRIM0_1 trim0_1_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM0_0_1 trim0_0_b trim0_0_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM0_0_1 trim0_0_b trim0_0_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM0_0_2 TRIM0_0 trim0_0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM0_0_2 TRIM0_0 trim0_0_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM1_4_1 trim1_4_b trim1_4_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM1_4_1 trim1_4_b trim1_4_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM1_4_2 TRIM1_4 trim1_4_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM1_4_2 TRIM1_4 trim1_4_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM1_3_1 trim1_3_b trim1_3_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM1_3_1 trim1_3_b trim1_3_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM1_3_2 TRIM1_3 trim1_3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM1_3_2 TRIM1_3 trim1_3_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM1_2_1 trim1_2_b trim1_2_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM1_2_1 trim1_2_b trim1_2_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM1_2_2 TRIM1_2 trim1_2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM1_2_2 TRIM1_2 trim1_2_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM1_1_1 trim1_1_b trim1_1_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM1_1_1 trim1_1_b trim1_1_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM1_1_2 TRIM1_1 trim1_1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM1_1_2 TRIM1_1 trim1_1_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM1_0_1 trim1_0_b trim1_0_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM1_0_1 trim1_0_b trim1_0_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM1_0_2 TRIM1_0 trim1_0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM1_0_2 TRIM1_0 trim1_0_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM2_4_1 trim2_4_b trim2_4_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM2_4_1 trim2_4_b trim2_4_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM2_4_2 TRIM2_4 trim2_4_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM2_4_2 TRIM2_4 trim2_4_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM2_3_1 trim2_3_b trim2_3_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM2_3_1 trim2_3_b trim2_3_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM2_3_2 TRIM2_3 trim2_3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM2_3_2 TRIM2_3 trim2_3_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM2_2_1 trim2_2_b trim2_2_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM2_2_1 trim2_2_b trim2_2_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM2_2_2 TRIM2_2 trim2_2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM2_2_2 TRIM2_2 trim2_2_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM2_1_1 trim2_1_b trim2_1_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM2_1_1 trim2_1_b trim2_1_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM2_1_2 TRIM2_1 trim2_1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM2_1_2 TRIM2_1 trim2_1_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM2_0_1 trim2_0_b trim2_0_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM2_0_1 trim2_0_b trim2_0_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM2_0_2 TRIM2_0 trim2_0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM2_0_2 TRIM2_0 trim2_0_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM3_4_1 trim3_4_b trim3_4_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM3_4_1 trim3_4_b trim3_4_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM3_4_2 TRIM3_4 trim3_4_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM3_4_2 TRIM3_4 trim3_4_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM3_3_1 trim3_3_b trim3_3_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM3_3_1 trim3_3_b trim3_3_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM3_3_2 TRIM3_3 trim3_3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM3_3_2 TRIM3_3 trim3_3_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM3_2_1 trim3_2_b trim3_2_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM3_2_1 trim3_2_b trim3_2_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM3_2_2 TRIM3_2 trim3_2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM3_2_2 TRIM3_2 trim3_2_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM3_1_1 trim3_1_b trim3_1_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM3_1_1 trim3_1_b trim3_1_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM3_1_2 TRIM3_1 trim3_1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM3_1_2 TRIM3_1 trim3_1_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM3_0_1 trim3_0_b trim3_0_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM3_0_1 trim3_0_b trim3_0_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM3_0_2 TRIM3_0 trim3_0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM3_0_2 TRIM3_0 trim3_0_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM4_4_1 trim4_4_b trim4_4_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM4_4_1 trim4_4_b trim4_4_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM4_4_2 TRIM4_4 trim4_4_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM4_4_2 TRIM4_4 trim4_4_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM4_3_1 trim4_3_b trim4_3_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM4_3_1 trim4_3_b trim4_3_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM4_3_2 TRIM4_3 trim4_3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM4_3_2 TRIM4_3 trim4_3_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM4_2_1 trim4_2_b trim4_2_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM4_2_1 trim4_2_b trim4_2_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM4_2_2 TRIM4_2 trim4_2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM4_2_2 TRIM4_2 trim4_2_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM4_1_1 trim4_1_b trim4_1_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM4_1_1 trim4_1_b trim4_1_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM4_1_2 TRIM4_1 trim4_1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM4_1_2 TRIM4_1 trim4_1_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM4_0_1 trim4_0_b trim4_0_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM4_0_1 trim4_0_b trim4_0_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM4_0_2 TRIM4_0 trim4_0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM4_0_2 TRIM4_0 trim4_0_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM5_4_1 trim5_4_b trim5_4_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM5_4_1 trim5_4_b trim5_4_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM5_4_2 TRIM5_4 trim5_4_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM5_4_2 TRIM5_4 trim5_4_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM5_3_1 trim5_3_b trim5_3_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM5_3_1 trim5_3_b trim5_3_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM5_3_2 TRIM5_3 trim5_3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM5_3_2 TRIM5_3 trim5_3_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM5_2_1 trim5_2_b trim5_2_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM5_2_1 trim5_2_b trim5_2_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM5_2_2 TRIM5_2 trim5_2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM5_2_2 TRIM5_2 trim5_2_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM5_1_1 trim5_1_b trim5_1_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM5_1_1 trim5_1_b trim5_1_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM5_1_2 TRIM5_1 trim5_1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM5_1_2 TRIM5_1 trim5_1_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM5_0_1 trim5_0_b trim5_0_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM5_0_1 trim5_0_b trim5_0_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM5_0_2 TRIM5_0 trim5_0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM5_0_2 TRIM5_0 trim5_0_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM6_4_1 trim6_4_b trim6_4_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM6_4_1 trim6_4_b trim6_4_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM6_4_2 TRIM6_4 trim6_4_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM6_4_2 TRIM6_4 trim6_4_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM6_3_1 trim6_3_b trim6_3_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM6_3_1 trim6_3_b trim6_3_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM6_3_2 TRIM6_3 trim6_3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM6_3_2 TRIM6_3 trim6_3_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM6_2_1 trim6_2_b trim6_2_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM6_2_1 trim6_2_b trim6_2_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM6_2_2 TRIM6_2 trim6_2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM6_2_2 TRIM6_2 trim6_2_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM6_1_1 trim6_1_b trim6_1_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM6_1_1 trim6_1_b trim6_1_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM6_1_2 TRIM6_1 trim6_1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM6_1_2 TRIM6_1 trim6_1_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM6_0_1 trim6_0_b trim6_0_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM6_0_1 trim6_0_b trim6_0_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM6_0_2 TRIM6_0 trim6_0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM6_0_2 TRIM6_0 trim6_0_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM7_4_1 trim7_4_b trim7_4_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM7_4_1 trim7_4_b trim7_4_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM7_4_2 TRIM7_4 trim7_4_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM7_4_2 TRIM7_4 trim7_4_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM7_3_1 trim7_3_b trim7_3_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM7_3_1 trim7_3_b trim7_3_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM7_3_2 TRIM7_3 trim7_3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM7_3_2 TRIM7_3 trim7_3_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM7_2_1 trim7_2_b trim7_2_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM7_2_1 trim7_2_b trim7_2_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM7_2_2 TRIM7_2 trim7_2_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM7_2_2 TRIM7_2 trim7_2_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM7_1_1 trim7_1_b trim7_1_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM7_1_1 trim7_1_b trim7_1_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM7_1_2 TRIM7_1 trim7_1_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM7_1_2 TRIM7_1 trim7_1_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_TRIM7_0_1 trim7_0_b trim7_0_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_TRIM7_0_1 trim7_0_b trim7_0_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_TRIM7_0_2 TRIM7_0 trim7_0_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_TRIM7_0_2 TRIM7_0 trim7_0_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_FAST_1 fast_b fast_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_FAST_1 fast_b fast_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_FAST_2 FAST fast_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_FAST_2 FAST fast_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_SW_OUT_1 sw_out_b sw_out_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_SW_OUT_1 sw_out_b sw_out_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_SW_OUT_2 SW_OUT sw_out_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_SW_OUT_2 SW_OUT sw_out_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_SW_FB_1 sw_fb_b sw_fb_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_SW_FB_1 sw_fb_b sw_fb_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_SW_FB_2 SW_FB sw_fb_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; same as sw_out, so SW_FB never leads SW_OUT
XMP_SW_FB_2 SW_FB sw_fb_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; same as sw_out, so SW_FB never leads SW_OUT

XMN_SW_CAL_1 sw_cal_b sw_cal_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_SW_CAL_1 sw_cal_b sw_cal_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_SW_CAL_2 SW_CAL sw_cal_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_SW_CAL_2 SW_CAL sw_cal_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_SENSE_EN_1 sense_en_b sense_en_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_SENSE_EN_1 sense_en_b sense_en_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_SENSE_EN_2 SENSE_EN sense_en_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_SENSE_EN_2 SENSE_EN sense_en_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_BUSY_1 busy_b busy_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_BUSY_1 busy_b busy_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_BUSY_2 BUSY busy_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_BUSY_2 BUSY busy_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

XMN_DONE_1 done_b done_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, drives one gate
XMP_DONE_1 done_b done_a VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, drives one gate
XMN_DONE_2 DONE done_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF
XMP_DONE_2 DONE done_b VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  ; x1 cell size, edges near 0.1 ns into 20 fF

* WIRE ESTIMATES
CW_TRIM0_4_B trim0_4_b VSS 5f
CW_TRIM0_3_B trim0_3_b VSS 5f
CW_TRIM0_2_B trim0_2_b VSS 5f
CW_TRIM0_1_B trim0_1_b VSS 5f
CW_TRIM0_0_B trim0_0_b VSS 5f
CW_TRIM1_4_B trim1_4_b VSS 5f
CW_TRIM1_3_B trim1_3_b VSS 5f
CW_TRIM1_2_B trim1_2_b VSS 5f
CW_TRIM1_1_B trim1_1_b VSS 5f
CW_TRIM1_0_B trim1_0_b VSS 5f
CW_TRIM2_4_B trim2_4_b VSS 5f
CW_TRIM2_3_B trim2_3_b VSS 5f
CW_TRIM2_2_B trim2_2_b VSS 5f
CW_TRIM2_1_B trim2_1_b VSS 5f
CW_TRIM2_0_B trim2_0_b VSS 5f
CW_TRIM3_4_B trim3_4_b VSS 5f
CW_TRIM3_3_B trim3_3_b VSS 5f
CW_TRIM3_2_B trim3_2_b VSS 5f
CW_TRIM3_1_B trim3_1_b VSS 5f
CW_TRIM3_0_B trim3_0_b VSS 5f
CW_TRIM4_4_B trim4_4_b VSS 5f
CW_TRIM4_3_B trim4_3_b VSS 5f
CW_TRIM4_2_B trim4_2_b VSS 5f
CW_TRIM4_1_B trim4_1_b VSS 5f
CW_TRIM4_0_B trim4_0_b VSS 5f
CW_TRIM5_4_B trim5_4_b VSS 5f
CW_TRIM5_3_B trim5_3_b VSS 5f
CW_TRIM5_2_B trim5_2_b VSS 5f
CW_TRIM5_1_B trim5_1_b VSS 5f
CW_TRIM5_0_B trim5_0_b VSS 5f
CW_TRIM6_4_B trim6_4_b VSS 5f
CW_TRIM6_3_B trim6_3_b VSS 5f
CW_TRIM6_2_B trim6_2_b VSS 5f
CW_TRIM6_1_B trim6_1_b VSS 5f
CW_TRIM6_0_B trim6_0_b VSS 5f
CW_TRIM7_4_B trim7_4_b VSS 5f
CW_TRIM7_3_B trim7_3_b VSS 5f
CW_TRIM7_2_B trim7_2_b VSS 5f
CW_TRIM7_1_B trim7_1_b VSS 5f
CW_TRIM7_0_B trim7_0_b VSS 5f
CW_FAST_B fast_b VSS 5f
CW_SW_OUT_B sw_out_b VSS 5f
CW_SW_FB_B sw_fb_b VSS 5f
CW_SW_CAL_B sw_cal_b VSS 5f
CW_SENSE_EN_B sense_en_b VSS 5f
CW_BUSY_B busy_b VSS 5f
CW_DONE_B done_b VSS 5f

CW_TRIM0_4 TRIM0_4 VSS 20f
CW_TRIM0_3 TRIM0_3 VSS 20f
CW_TRIM0_2 TRIM0_2 VSS 20f
CW_TRIM0_1 TRIM0_1 VSS 20f
CW_TRIM0_0 TRIM0_0 VSS 20f
CW_TRIM1_4 TRIM1_4 VSS 20f
CW_TRIM1_3 TRIM1_3 VSS 20f
CW_TRIM1_2 TRIM1_2 VSS 20f
CW_TRIM1_1 TRIM1_1 VSS 20f
CW_TRIM1_0 TRIM1_0 VSS 20f
CW_TRIM2_4 TRIM2_4 VSS 20f
CW_TRIM2_3 TRIM2_3 VSS 20f
CW_TRIM2_2 TRIM2_2 VSS 20f
CW_TRIM2_1 TRIM2_1 VSS 20f
CW_TRIM2_0 TRIM2_0 VSS 20f
CW_TRIM3_4 TRIM3_4 VSS 20f
CW_TRIM3_3 TRIM3_3 VSS 20f
CW_TRIM3_2 TRIM3_2 VSS 20f
CW_TRIM3_1 TRIM3_1 VSS 20f
CW_TRIM3_0 TRIM3_0 VSS 20f
CW_TRIM4_4 TRIM4_4 VSS 20f
CW_TRIM4_3 TRIM4_3 VSS 20f
CW_TRIM4_2 TRIM4_2 VSS 20f
CW_TRIM4_1 TRIM4_1 VSS 20f
CW_TRIM4_0 TRIM4_0 VSS 20f
CW_TRIM5_4 TRIM5_4 VSS 20f
CW_TRIM5_3 TRIM5_3 VSS 20f
CW_TRIM5_2 TRIM5_2 VSS 20f
CW_TRIM5_1 TRIM5_1 VSS 20f
CW_TRIM5_0 TRIM5_0 VSS 20f
CW_TRIM6_4 TRIM6_4 VSS 20f
CW_TRIM6_3 TRIM6_3 VSS 20f
CW_TRIM6_2 TRIM6_2 VSS 20f
CW_TRIM6_1 TRIM6_1 VSS 20f
CW_TRIM6_0 TRIM6_0 VSS 20f
CW_TRIM7_4 TRIM7_4 VSS 20f
CW_TRIM7_3 TRIM7_3 VSS 20f
CW_TRIM7_2 TRIM7_2 VSS 20f
CW_TRIM7_1 TRIM7_1 VSS 20f
CW_TRIM7_0 TRIM7_0 VSS 20f
CW_FAST FAST VSS 20f
CW_SW_OUT SW_OUT VSS 20f
CW_SW_FB SW_FB VSS 20f
CW_SW_CAL SW_CAL VSS 20f
CW_SENSE_EN SENSE_EN VSS 20f
CW_BUSY BUSY VSS 20f
CW_DONE DONE VSS 20f

.ends cal_sar_cosim8

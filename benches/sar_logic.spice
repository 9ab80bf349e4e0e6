.subckt sar_logic_bridge CLK EN RDY OUTP OUTN SAMPLE CKC PD
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+ params: vdd=1.2 delay=100p library="./sar_logic.so"

* INPUTS
AIN [CLK EN RDY OUTP OUTN] [clk_d en_d rdy_d outp_d outn_d] level

* LOGIC
* The outputs are in the order of the Verilator model, which puts the one-bit ports before the vectors.
* Each output leaves delay after the event that causes it. d_cosim can deliver an output late when the
* time step is longer than delay, so a bench keeps its largest step at or below it.
ALOGIC [clk_d en_d rdy_d outp_d outn_d] [sample_d ckc_d pd_d done_d dp8_d dp7_d dp6_d dp5_d dp4_d
+ dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] logic

* OUTPUTS
AOUT [sample_d ckc_d pd_d done_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d
+ dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d
+ dout2_d dout1_d dout0_d] [SAMPLE CKC PD DONE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5
+ DN4 DN3 DN2 DN1 DN0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0] rail

.model level adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=1p fall_delay=1p)
.model logic d_cosim(simulation={library} delay={delay})        $ relative to the run folder, folded to lower case
.model rail dac_bridge(out_low=0 out_high='vdd' out_undef='vdd/2' t_rise=100p t_fall=100p)
.ends

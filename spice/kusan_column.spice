* kusan_column: the analog core with sar_control in d_cosim

.include spice/kusan_column_core.spice

* The deck defines the model kusan_logic (d_cosim on build/logic/kusan_logic.so), because only
* the deck knows the project's root.
.subckt kusan_column vdd vss col ibias vrefp vrefn clk start pd
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid

xcore vdd vss col ibias vrefp vrefn sample_p sample_n compare bias_on
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 decision gate_off kusan_column_core

* logic inputs
abridge_in [clk pd start decision gate_off] [clk_d pd_d start_d decision_d gate_off_d] logic_input
.model logic_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)

alogic [clk_d pd_d start_d decision_d gate_off_d]
+ [sample_p_d sample_n_d compare_d bias_on_d ready_d valid_d
+  code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  bit9_d bit8_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d] kusan_logic

* logic outputs, each into an inverter inside an analog leaf or out to a port
abridge_out [sample_p_d sample_n_d compare_d bias_on_d
+  bit9_d bit8_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d]
+ [sample_p sample_n compare bias_on bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0] logic_output
abridge_port [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.3n t_fall=0.3n)

.ends kusan_column

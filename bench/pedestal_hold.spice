* DAC bits as sar_control drives them, for benches that set the code themselves

* The bits hold the pedestal (24, bits 4 and 3) until gate_off rises, then follow the code. The
* bridges and edges are the column's own.
.subckt pedestal_hold code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 gate_off
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
abridge_in [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 gate_off]
+ [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d gate_off_d] hold_input
.model hold_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)

aand9 [code9_d gate_off_d] bit9_d hold_and
aand8 [code8_d gate_off_d] bit8_d hold_and
aand7 [code7_d gate_off_d] bit7_d hold_and
aand6 [code6_d gate_off_d] bit6_d hold_and
aand5 [code5_d gate_off_d] bit5_d hold_and
aor4 [code4_d ~gate_off_d] bit4_d hold_or
aor3 [code3_d ~gate_off_d] bit3_d hold_or
aand2 [code2_d gate_off_d] bit2_d hold_and
aand1 [code1_d gate_off_d] bit1_d hold_and
aand0 [code0_d gate_off_d] bit0_d hold_and
.model hold_and d_and(rise_delay=10p fall_delay=10p)
.model hold_or d_or(rise_delay=10p fall_delay=10p)

abridge_out [bit9_d bit8_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d]
+ [bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0] hold_output
.model hold_output dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.3n t_fall=0.3n)
.ends pedestal_hold

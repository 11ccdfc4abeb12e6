* cal_sar between XSPICE bridges
*
* | in bit | signal     | out bit | signal   |
* |--------|------------|---------|----------|
* | 0      | clk        | 0..4    | code0..4 |
* | 1      | en         | 5       | cal_done |
* | 2      | bias_ok    |         |          |
* | 3      | cal_en     |         |          |
* | 4      | cmp_upper  |         |          |
* | 5      | cmp_lower  |         |          |
* | 6..7   | band0..1   |         |          |
* | 8..12  | code_in0..4|         |          |
*
* d_cosim takes each vector MSB first, so both lists below run from the top bit down.
* d_cosim holds its outputs at 0 through the operating point, so the code reads
* 00000 at time zero and 10000 from 35 ps on.
* Use one instance a deck. Two instances crash ngspice, and a second transient in
* one session starts from the first one's last outputs, so a bit that ended the
* first run at 1 and starts the second at 1 never reaches its bridge.
.subckt cal_logic clk en bias_ok cal_en cmp_upper cmp_lower band0 band1
+ code_in0 code_in1 code_in2 code_in3 code_in4 code0 code1 code2 code3 code4 cal_done

* inputs
abridge_in [clk en bias_ok cal_en cmp_upper cmp_lower band0 band1 code_in0 code_in1 code_in2 code_in3 code_in4]
+ [d_clk d_en d_bias_ok d_cal_en d_cmp_upper d_cmp_lower d_band0 d_band1 d_code_in0 d_code_in1 d_code_in2 d_code_in3 d_code_in4]
+ logic_in
.model logic_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p

* search
acal_sar [d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_band1 d_band0 d_cmp_lower d_cmp_upper d_cal_en d_bias_ok d_en d_clk]
+ [d_cal_done d_code4 d_code3 d_code2 d_code1 d_code0]
+ cal_sar
.model cal_sar d_cosim simulation="$ROOT/build/cosim/cal_sar.so" delay=10p

* outputs
abridge_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_cal_done]
+ [code0 code1 code2 code3 code4 cal_done]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ input_load=1f t_rise=50p t_fall=50p
.ends

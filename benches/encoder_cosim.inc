.subckt remtap_encoder_cosim dvdd dvss clkd rst_n bias_ok therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 ready code3 code2
+ code1 code0

* clock, reset and bias detector
* A single threshold keeps clkd, rst_n and bias_ok from passing through an unknown state,
* which Verilog would take as an edge: on clkd a second clock edge that collapses the
* two-stage pipeline, on rst_n or bias_ok an edge that clocks the flops they clear.
aclock [%vd(bias_ok dvss) %vd(rst_n dvss) %vd(clkd dvss)] [bias_ok_d rst_n_d clkd_d]
+ encoder_clock_in
.model encoder_clock_in adc_bridge in_low={0.5*vcore} in_high={0.5*vcore}
+ rise_delay=10p fall_delay=10p

* comparator decisions
* A decision between 0.3 and 0.7 vcore at the capture edge is held as unknown.
atherm [%vd(therm15 dvss) %vd(therm14 dvss) %vd(therm13 dvss) %vd(therm12 dvss)
+ %vd(therm11 dvss) %vd(therm10 dvss) %vd(therm9 dvss) %vd(therm8 dvss) %vd(therm7 dvss)
+ %vd(therm6 dvss) %vd(therm5 dvss) %vd(therm4 dvss) %vd(therm3 dvss) %vd(therm2 dvss)
+ %vd(therm1 dvss)]
+ [therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d
+ therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d] encoder_data_in
.model encoder_data_in adc_bridge in_low={0.3*vcore} in_high={0.7*vcore}
+ rise_delay=10p fall_delay=10p

* encoder
* The first node of each list is the most significant bit of the Verilog vector.
* The delay of 250 ps stands for the register's clock-to-output time.
aencoder [bias_ok_d rst_n_d clkd_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d
+ therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d]
+ [ready_d code3_d code2_d code1_d code0_d] encoder_vvp
* ngspice lower-cases this path and gives only a warning where it finds no
* file, so the bench copies the Icarus build into its run folder under this name.
.model encoder_vvp d_cosim simulation="ivlng" sim_args=["remtap_encoder"]
+ delay=250p

* outputs
acode [ready_d code3_d code2_d code1_d code0_d]
+ [%vd(ready dvss) %vd(code3 dvss) %vd(code2 dvss) %vd(code1 dvss) %vd(code0 dvss)] encoder_out
.model encoder_out dac_bridge out_low=0 out_high={vcore} out_undef={0.5*vcore}
+ t_rise=100p t_fall=100p

.ends

.subckt remtap_flash avdd avss dvdd dvss vin vrefp vrefn ibias clk clkd bias_ok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15

* reference ladder
xladder vrefp vrefn avss tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5
+ tap4 tap3 tap2 tap1 remtap_ladder

* bias and clock
xbias avdd avss ibias vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_bias
xdetector avdd avss dvdd dvss ibias vbn vbp bias_ok remtap_bias_detector
xclock avdd avss dvdd dvss clk clka clkd remtap_clkbuf

* vin wire along the array, about 8 fF a unit pitch on Metal3
cwirevin vin avss 120f

* comparator array
xunit1 avdd avss dvdd dvss vin tap1 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm1 remtap_comparator
xunit2 avdd avss dvdd dvss vin tap2 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm2 remtap_comparator
xunit3 avdd avss dvdd dvss vin tap3 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm3 remtap_comparator
xunit4 avdd avss dvdd dvss vin tap4 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm4 remtap_comparator
xunit5 avdd avss dvdd dvss vin tap5 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm5 remtap_comparator
xunit6 avdd avss dvdd dvss vin tap6 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm6 remtap_comparator
xunit7 avdd avss dvdd dvss vin tap7 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm7 remtap_comparator
xunit8 avdd avss dvdd dvss vin tap8 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm8 remtap_comparator
xunit9 avdd avss dvdd dvss vin tap9 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm9 remtap_comparator
xunit10 avdd avss dvdd dvss vin tap10 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm10 remtap_comparator
xunit11 avdd avss dvdd dvss vin tap11 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm11 remtap_comparator
xunit12 avdd avss dvdd dvss vin tap12 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm12 remtap_comparator
xunit13 avdd avss dvdd dvss vin tap13 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm13 remtap_comparator
xunit14 avdd avss dvdd dvss vin tap14 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm14 remtap_comparator
xunit15 avdd avss dvdd dvss vin tap15 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm15 remtap_comparator
.ends remtap_flash

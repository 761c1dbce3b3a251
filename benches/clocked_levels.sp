remtap static levels of units 1, 8 and 15 on the whole flash
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/remtap_flash.spice
.option klu

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}
vrefp vrefp 0 2.8
vrefn vrefn 0 0.2
vbias bias_supply 0 {vdd}
iref bias_supply ibias 10u
vclk clk 0 0
vin vin 0 1.5

xflash avdd 0 dvdd 0 vin vrefp vrefn ibias clk clkd bias_ok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 remtap_flash

.control
set num_threads=1
save v(xflash.xunit1.outp) v(xflash.xunit1.outn) v(xflash.xunit8.outp) v(xflash.xunit8.outn)
+ v(xflash.xunit15.outp) v(xflash.xunit15.outn)
dc vin 0.2 2.8 1m
meas dc level1 when v(xflash.xunit1.outp)=v(xflash.xunit1.outn) cross=1
meas dc level8 when v(xflash.xunit8.outp)=v(xflash.xunit8.outn) cross=1
meas dc level15 when v(xflash.xunit15.outp)=v(xflash.xunit15.outn) cross=1
.endc
.end

remtap whole converter with the input held at the trip level of unit 8
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/remtap_flash.spice
.include @ROOT@/benches/encoder_cosim.inc
.option klu reltol=1e-3

* supplies, references and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}
vrefp vrefp 0 2.8
vrefn vrefn 0 0.2
vbias bias_supply 0 {vdd}
iref bias_supply ibias 10u

* clock at avdd level through 50 ohm, decisions at 10 ns + n * 20 ns
vclk clksource 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clksource clk 50

* input through 200 ohm, held within microvolts of the trip level
vin vinsource 0 @LEVEL@
rin vinsource vin 200

* reset released before the first capture edge
vreset rst_n 0 pwl(0 0 15n 0 15.1n {vcore})

xflash avdd 0 dvdd 0 vin vrefp vrefn ibias clk clkd bias_ok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 remtap_flash
xencoder dvdd 0 clkd rst_n bias_ok therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 ready code3 code2 code1 code0
+ remtap_encoder_cosim

.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(therm8) v(xflash.clka) v(dvdd)
tran 0.1n @STOP@ 0 0.4n
linearize v(code3) v(code2) v(code1) v(code0)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(code3) v(code2) v(code1) v(code0)
.endc
.end

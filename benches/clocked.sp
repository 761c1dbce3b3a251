remtap clocked sampling delay of unit @UNIT@, @DIRECTION@ input
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/remtap_flash.spice
.option klu reltol=1e-3

* The input crosses the unit's static level a lead time before the clock edge
* at 30 ns. The phase puts that crossing at 30 ns less the lead.
.param lead=0
.param amplitude={1.3 * 10**(-0.5/20)}
.param omega={2 * 3.14159265358979 * 23.39e6}
.param phase={(@ANGLE@ - omega * (30e-9 - lead)) * 180 / 3.14159265358979}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}
vrefp vrefp 0 2.8
vrefn vrefn 0 0.2
vbias bias_supply 0 {vdd}
iref bias_supply ibias 10u

* clock through 50 ohm, decisions at 10 ns and 30 ns, the second one read
vclk clksource 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clksource clk 50

vin vinsource 0 dc 1.5 sin(1.5 {amplitude} 23.39meg 0 0 {phase})
rin vinsource vin 200

xflash avdd 0 dvdd 0 vin vrefp vrefn ibias clk clkd bias_ok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 remtap_flash

.control
set num_threads=1
save v(therm@UNIT@) v(dvdd)

* search of the lead over -0.5 ns to 3.5 ns, 10 halvings give 4 ps
let low = -0.5e-9
let high = 3.5e-9
repeat 10
  let middle = (low + high) / 2
  alterparam lead = $&middle
  reset
  tran 0.1n 39.6n 0 0.2n
  meas tran decided find v(therm@UNIT@) at=39.5n
  meas tran core find v(dvdd) at=39.5n
  let above = decided gt (core / 2)
  * A rising input is seen above the level once the lead passes the delay,
  * a falling one once the lead is shorter than the delay.
  let later = @RISING@ * above + (1 - @RISING@) * (1 - above)
  if later gt 0
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let sampling_delay = (low + high) / 2
print sampling_delay low high
.endc
.end

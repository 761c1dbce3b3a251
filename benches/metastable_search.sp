remtap trip search of unit 8 on the whole flash
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/remtap_flash.spice
.option klu reltol=1e-3
.param shift=0

* supplies, references and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}
vrefp vrefp 0 2.8
vrefn vrefn 0 0.2
vbias bias_supply 0 {vdd}
iref bias_supply ibias 10u

* clock at avdd level through 50 ohm, first decision at 10 ns
vclk clksource 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clksource clk 50

* input through 200 ohm, held at tap 8 plus the trial shift
vin vinsource 0 {@CENTRE@ + shift}
rin vinsource vin 200

xflash avdd 0 dvdd 0 vin vrefp vrefn ibias clk clkd bias_ok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 remtap_flash

.control
set num_threads=1
save v(therm8) v(dvdd)

* binary search over +/-@WINDOW@ V around the centre
let lowlimit = -@WINDOW@
let highlimit = @WINDOW@
repeat @HALVINGS@
  let middle = (lowlimit + highlimit) / 2
  alterparam shift = $&middle
  reset
  tran 0.1n 19.8n 0 0.4n
  meas tran decided find v(therm8) at=19.5n
  meas tran core find v(dvdd) at=19.5n
  if decided gt (core / 2)
    let highlimit = middle
  else
    let lowlimit = middle
  end
  destroy all
end
let trip_shift = (lowlimit + highlimit) / 2
let bracket = highlimit - lowlimit
print trip_shift bracket lowlimit highlimit
.endc
.end

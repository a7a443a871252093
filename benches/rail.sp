* Barzel rail bench
.include spice/barzel_tx.spice

* Every supply pin through 1 ohm and a 1 nH bond wire from the ideal source
vsupply supply 0 {vdd}
rsupply supply supply_vdd 1
lsupply supply_vdd vdd 1n
rsupply_driver supply supply_vddd 1
lsupply_driver supply_vddd vddd 1n
rreturn 0 return_vss 1
lreturn return_vss vss 1n
rreturn_driver 0 return_vssd 1
lreturn_driver return_vssd vssd 1n

* Clock through 200 ohm, 100 MHz, 100 ps edges, rising at 0
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 200
.include benches/trim_pins.spice

* Power-down from power-up, released at 20 ns
* PD is high before the first falling edge, so SLEEP rises just after the second, at 15 ns,
* and the controller's latches take the trim code before release.
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 200

* Ones in bits 4 to 103
vdata data_source 0 pwl(0 0 40.3n 0 40.4n {vdd} 1040.3n {vdd} 1040.4n 0)
rdata data_source data 200

* Macro and antenna
xdut vdd vss vddd vssd clk data pd trim2 trim1 trim0 ant barzel_tx
rantenna ant 0 50
cpad ant 0 0.1p

* Same step control as the pulses bench
.option trtol=1
.tran 5p 1061n 0 200p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(data) v(pd) v(ant) v(vdd) v(vss)
run
wrdata bits.dat v(clk) v(data) v(pd) v(ant)

* Excursion of the line's rail from its mean over the hundred launches, 50 ns to 1050 ns
let rail = v(vdd) - v(vss)
meas tran rail_mean avg rail from=50n to=1050n
meas tran rail_high max rail from=50n to=1050n
meas tran rail_low min rail from=50n to=1050n
let excursions = vector(2)
let excursions[0] = rail_high - rail_mean
let excursions[1] = rail_mean - rail_low
let rail_droop_pct = 100 * vecmax(excursions) / rail_mean
let rail_high_v = rail_high
let rail_low_v = rail_low
print rail_high_v
print rail_low_v
print rail_droop_pct
.endc

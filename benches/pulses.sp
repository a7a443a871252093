* Barzel pulses bench
.include spice/barzel_tx.spice
.include benches/fixture.spice

* Power-down from power-up, released at 20 ns
* PD is high before the first falling edge, so SLEEP rises just after the second, at 15 ns,
* and the controller's latches take the trim code before release.
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 200

* Ones in bits 4 to 103
vdata data_source 0 pwl(0 0 40.3n 0 40.4n {vdd} 1040.3n {vdd} 1040.4n 0)
rdata data_source data 200

* Macro and antenna
xdut vdd 0 vddd 0 clk data pd trim2 trim1 trim0 ant barzel_tx
rantenna ant 0 50
cpad ant 0 0.1p

* The truncation error with trtol=1 sets the step through each burst, and without trtol=1 a
* 50 ps maximum step lost the first lobe at slow. Between bursts a 200 ps maximum step gives
* the same verdicts as 50 ps with about a fifth fewer iterations.
.option trtol=1
.tran 5p 1061n 0 200p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(data) v(pd) v(ant) v(supply) i(vsupply)
run
wrdata bits.dat v(clk) v(data) v(pd) v(ant)

* Average over the hundred launches, 50 ns to 1050 ns
meas tran supply_current avg i(vsupply) from=50n to=1050n
let idd_avg_ma = -supply_current * 1e3
let source_volts = v(supply)
let energy_pj = -supply_current * source_volts[0] * 10e-9 * 1e12
print idd_avg_ma
print energy_pj
.endc

* Barzel mismatch bench
.include spice/barzel_tx.spice
.include benches/fixture.spice

* Power-down from power-up, released at 20 ns
* PD is high before the first falling edge, so SLEEP rises just after the second, at 15 ns,
* and the controller's latches take the trim code before release.
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 200

* Ten ones in bits 4 to 13
vdata data_source 0 pwl(0 0 40.3n 0 40.4n {vdd} 140.3n {vdd} 140.4n 0)
rdata data_source data 200

* Macro and antenna
xdut vdd 0 vddd 0 clk data pd trim2 trim1 trim0 ant barzel_tx
rantenna ant 0 50
cpad ant 0 0.1p

* The truncation error with trtol=1 sets the step through each burst, and without trtol=1 a
* 50 ps maximum step lost the first lobe at slow. Between bursts a 200 ps maximum step gives
* the same verdicts as 50 ps with about a fifth fewer iterations.
.option trtol=1
.tran 5p 161n 0 200p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(data) v(pd) v(ant)
run
wrdata bits.dat v(clk) v(data) v(pd) v(ant)
.endc

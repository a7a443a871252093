* Barzel spectrum bench
.include spice/barzel_tx.spice
.include benches/fixture.spice

* Power-down from power-up, released at 20 ns
* PD is high before the first falling edge, so SLEEP rises just after the second, at 15 ns,
* and the controller's latches take the trim code before release.
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 200

* One one in bit 4, launched at 50 ns
vdata data_source 0 pwl(0 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0)
rdata data_source data 200

* Macro and antenna
xdut vdd 0 vddd 0 clk data pd trim2 trim1 trim0 ant barzel_tx
rantenna ant 0 50
cpad ant 0 0.1p

* Window of 820 points from 48 ns
* Bound the step by the truncation error with trtol=1 rather than by a maximum step of one
* sample, which costs three times more before the window and reads no closer to a 6.1 ps run.
.option trtol=1
.tran 12.20703125p 58n 48n 100p

* Transform and spectral figures
.include benches/spectrum_measure.spice

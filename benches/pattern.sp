* Barzel pattern bench
.include spice/barzel_tx.spice
.include benches/fixture.spice

* Power-down from power-up, released at 20 ns
* PD is high before the first falling edge, so SLEEP rises just after the second, at 15 ns,
* and the controller's latches take the trim code before release.
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 200

* PRBS7 pattern in bits 4 to 103, written by benches/pattern_pwl.tcl 4 100
vdata data_source 0 pwl( 0 0 100.3n 0 100.4n {vdd} 110.3n {vdd} 110.4n 0 160.3n 0
+ 160.4n {vdd} 180.3n {vdd} 180.4n 0 220.3n 0 220.4n {vdd} 230.3n {vdd} 230.4n 0 240.3n 0
+ 240.4n {vdd} 250.3n {vdd} 250.4n 0 280.3n 0 280.4n {vdd} 320.3n {vdd} 320.4n 0 340.3n 0
+ 340.4n {vdd} 350.3n {vdd} 350.4n 0 380.3n 0 380.4n {vdd} 390.3n {vdd} 390.4n 0 400.3n 0
+ 400.4n {vdd} 420.3n {vdd} 420.4n 0 440.3n 0 440.4n {vdd} 470.3n {vdd} 470.4n 0 480.3n 0
+ 480.4n {vdd} 490.3n {vdd} 490.4n 0 500.3n 0 500.4n {vdd} 510.3n {vdd} 510.4n 0 530.3n 0
+ 530.4n {vdd} 580.3n {vdd} 580.4n 0 590.3n 0 590.4n {vdd} 600.3n {vdd} 600.4n 0 640.3n 0
+ 640.4n {vdd} 670.3n {vdd} 670.4n 0 700.3n 0 700.4n {vdd} 710.3n {vdd} 710.4n 0 730.3n 0
+ 730.4n {vdd} 740.3n {vdd} 740.4n 0 760.3n 0 760.4n {vdd} 780.3n {vdd} 780.4n 0 790.3n 0
+ 790.4n {vdd} 810.3n {vdd} 810.4n 0 820.3n 0 820.4n {vdd} 830.3n {vdd} 830.4n 0 840.3n 0
+ 840.4n {vdd} 860.3n {vdd} 860.4n 0 870.3n 0 870.4n {vdd} 910.3n {vdd} 910.4n 0 920.3n 0
+ 920.4n {vdd} 940.3n {vdd} 940.4n 0 970.3n 0 970.4n {vdd} 990.3n {vdd} 990.4n 0 1000.3n 0
+ 1000.4n {vdd} 1010.3n {vdd} 1010.4n 0 1030.3n 0 1030.4n {vdd} 1040.3n {vdd} 1040.4n 0 )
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
save v(clk) v(data) v(pd) v(ant)
run
wrdata bits.dat v(clk) v(data) v(pd) v(ant)
.endc

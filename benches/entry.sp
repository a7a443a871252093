* Barzel entry bench
.include spice/barzel_tx.spice
.include benches/fixture.spice

* Ones on DATA throughout
vdata data_source 0 {vdd}
rdata data_source data 200

* Ten wakes 60 ns apart after the power-up reset
* Each release falls 2 ns after a rising edge, so the first burst of the wake is launched
* 28 ns later, and PD rises 0.3, 0.7, 1.2, 2.5, 4.0, 4.9, 5.1, 6.5, 8.0 and 9.7 ns after that
* launching edge. SLEEP rises at the second or third falling edge after PD, before the next
* release.
vpd pd_source 0 pwl( 0 {vdd} 22n {vdd} 22.1n 0 50.3n 0 50.4n {vdd} 82n {vdd} 82.1n 0
+ 110.7n 0 110.8n {vdd} 142n {vdd} 142.1n 0 171.2n 0 171.3n {vdd} 202n {vdd} 202.1n 0
+ 232.5n 0 232.6n {vdd} 262n {vdd} 262.1n 0 294n 0 294.1n {vdd} 322n {vdd} 322.1n 0 354.9n 0
+ 355n {vdd} 382n {vdd} 382.1n 0 415.1n 0 415.2n {vdd} 442n {vdd} 442.1n 0 476.5n 0
+ 476.6n {vdd} 502n {vdd} 502.1n 0 538n 0 538.1n {vdd} 562n {vdd} 562.1n 0 599.7n 0
+ 599.8n {vdd})
rpd pd_source pd 200

* Macro and antenna
xdut vdd 0 clk data pd trim2 trim1 trim0 ant barzel_tx
rantenna ant 0 50
cpad ant 0 0.1p

* The wakeup bench's step settings, which keep the first lobe at slow
.option trtol=1
.tran 5p 621n 0 50p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(data) v(pd) v(ant) v(xdut.sleep)
run
wrdata entry.dat v(clk) v(data) v(pd) v(ant)
wrdata sleep.dat v(xdut.sleep)
.endc

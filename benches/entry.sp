* Barzel entry bench
.include spice/barzel_tx.spice
.include benches/fixture.spice

* Ones on DATA throughout
vdata data_source 0 {vdd}
rdata data_source data 200

* Ten wakes after the power-up reset
* Each release falls 2 ns after a rising edge, so the first burst of the wake is launched
* 28 ns later, and PD rises 0.3, 0.7, 1.2, 2.5, 4.0, 4.9, 5.1, 6.5, 8.0 and 9.7 ns after that
* launching edge. SLEEP rises after the second falling edge after PD, or the third if PD is taken
* late, and the next release follows 6.5 ns or more after it. A wake is 50 ns long when PD
* rises early enough for the falling edge just after it, 60 ns otherwise.
vpd pd_source 0 pwl( 0 {vdd} 22n {vdd} 22.1n 0 50.3n 0 50.4n {vdd} 72n {vdd} 72.1n 0
+ 100.7n 0 100.8n {vdd} 122n {vdd} 122.1n 0 151.2n 0 151.3n {vdd} 172n {vdd} 172.1n 0
+ 202.5n 0 202.6n {vdd} 222n {vdd} 222.1n 0 254n 0 254.1n {vdd} 272n {vdd} 272.1n 0 304.9n 0
+ 305n {vdd} 332n {vdd} 332.1n 0 365.1n 0 365.2n {vdd} 392n {vdd} 392.1n 0 426.5n 0
+ 426.6n {vdd} 452n {vdd} 452.1n 0 488n 0 488.1n {vdd} 512n {vdd} 512.1n 0 549.7n 0
+ 549.8n {vdd})
rpd pd_source pd 200

* Macro and antenna
xdut vdd 0 vddd 0 clk data pd trim2 trim1 trim0 ant barzel_tx
rantenna ant 0 50
cpad ant 0 0.1p

* A 200 ps maximum step with trtol=1 gives the same verdicts as 100 ps, with the least swing
* within 0.3 mV and about a tenth fewer iterations at tt. 100 ps read as 50 ps before.
.option trtol=1
.tran 5p 571n 0 200p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(data) v(pd) v(ant) v(xdut.sleep)
run
wrdata entry.dat v(clk) v(data) v(pd) v(ant)
wrdata sleep.dat v(xdut.sleep)
.endc

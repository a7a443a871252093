* Barzel spectrum bench
.include spice/barzel_tx.spice
.include benches/fixture.spice

* Power-down released at 2 ns
vpd pd_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rpd pd_source pd 200

* One one in bit 3, launched at 40 ns
vdata data_source 0 pwl(0 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0)
rdata data_source data 200

* Macro and antenna
xdut vdd 0 clk data pd trim2 trim1 trim0 ant barzel_tx
rantenna ant 0 50
cpad ant 0 0.1p

* The window holds 8192 points 12.207 ps apart from 38 ns on, so the fft bins are 10 MHz wide.
.tran 12.20703125p 137.98779296875n 38n
.control
set wr_singlescale
set wr_vecnames
set specwindow=none
save v(ant)
run
linearize v(ant)
wrdata window.dat v(ant)
fft v(ant)
wrdata spectrum.dat mag(v(ant))
.endc

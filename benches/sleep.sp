* Barzel sleep bench
.include spice/barzel_tx.spice
.param trim=3
.include benches/fixture.spice

* Asleep throughout, with clock and data running
vpd pd_source 0 {vdd}
rpd pd_source pd 200
vdata data_source 0 pulse(0 {vdd} 0.3n 100p 100p 9.9n 20n)
rdata data_source data 200

* Macro and antenna
xdut vdd 0 vddd 0 clk data pd trim2 trim1 trim0 ant barzel_tx
rantenna ant 0 50
cpad ant 0 0.1p

* Asleep, nothing moves faster than the 100 ps edges, so a 100 ps maximum step with trtol=1
* gives the current of a 10 ps step within 0.05% at a seventh of the cost.
.option trtol=1
.tran 10p 300n 0 100p
.control
save i(vsupply) v(ant)
run

* Average over twenty clock periods after the first hundred nanoseconds
meas tran sleep_current avg i(vsupply) from=100n to=300n
let idd_ua = -sleep_current * 1e6
print idd_ua
.endc

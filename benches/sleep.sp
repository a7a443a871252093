* Barzel sleep bench
.include spice/barzel_tx.spice
.param trim=3
.include benches/fixture.spice

* Asleep from power-up, with clock and data running
vpd pd_source 0 {vdd}
rpd pd_source pd 200
vdata data_source 0 pulse(0 {vdd} 0.3n 100p 100p 9.9n 20n)
rdata data_source data 200

* Macro and antenna
xdut vdd 0 vddd 0 clk data pd trim2 trim1 trim0 ant barzel_tx
rantenna ant 0 50
cpad ant 0 0.1p

* Second macro on its own supply: awake from 20 ns, then asleep with the clock stopped low
* three periods after PD rises
* PD rises 0.1 ns before the falling edge at 45 ns, so it may be taken one edge late.
vsupply_stopped supply_stopped 0 {vdd}
rsupply_stopped supply_stopped vdd_stopped 1
rsupply_stopped_driver supply_stopped vddd_stopped 1
vclock_stopped clock_stopped_source 0 pwl( 0 0 0.1n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd}
+ 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0
+ 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd}
+ 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0)
rclock_stopped clock_stopped_source clk_stopped 200
vpd_stopped pd_stopped_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 44.8n 0 44.9n {vdd})
rpd_stopped pd_stopped_source pd_stopped 200
xstopped vdd_stopped 0 vddd_stopped 0 clk_stopped data pd_stopped trim2 trim1 trim0 ant_stopped barzel_tx
rantenna_stopped ant_stopped 0 50
cpad_stopped ant_stopped 0 0.1p

* Asleep, nothing moves faster than the 100 ps edges, so a 100 ps maximum step with trtol=1
* gives the current of a 10 ps step within 0.05% at a seventh of the cost.
.option trtol=1
.tran 10p 300n 0 100p
.csparam vdd={vdd}
.control
save i(vsupply) i(vsupply_stopped) v(ant) v(xstopped.sleep)
run

* Average over twenty clock periods after the first hundred nanoseconds
meas tran sleep_current avg i(vsupply) from=100n to=300n
meas tran stopped_current avg i(vsupply_stopped) from=100n to=300n
let idd_running_ua = -sleep_current * 1e6
let idd_stopped_ua = -stopped_current * 1e6
print idd_running_ua
print idd_stopped_ua

* Take the worse case for the row
let idd_ua = idd_running_ua * (idd_running_ua ge idd_stopped_ua) + idd_stopped_ua * (idd_running_ua lt idd_stopped_ua)
print idd_ua

* Time SLEEP of the stopped case from PD
let sleep_half = vdd / 2
meas tran sleep_rise when v(xstopped.sleep)=$&sleep_half rise=1 td=44n
let stopped_sleep_ns = (sleep_rise - 44.85e-9) * 1e9
print stopped_sleep_ns
.endc

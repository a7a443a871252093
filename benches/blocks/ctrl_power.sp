* Controller and launcher power bench
.include models.spice
.include corner.spice
.include ../../ctrl/ctrl.spice
.include ../../subckt/launcher.spice
.option num_threads=1

* Bench gate
* Hand-written devices carry their own junction areas.
.subckt bench_inv vdd vss a y wp=0.84 wn=0.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* Separate supplies for the controller and the launcher
vctrl ctrl_vdd 0 {vdd}
vlaunch launch_vdd 0 {vdd}
vbench bench 0 {vdd}

* Clock, 100 MHz, rising at 0, through 200 ohm
vclk clocksrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clocksrc clk 200

* All ones on DATA
vdata datasrc 0 {vdd}
rdata datasrc data 200

* Trim code 5 on the pins
vtrim2 trim2src 0 {vdd}
vtrim1 trim1src 0 0
vtrim0 trim0src 0 {vdd}
rtrim2 trim2src trim2 200
rtrim1 trim1src trim1 200
rtrim0 trim0src trim0 200

* Power-down: high from 0, released at 20 ns after SLEEP has risen, high again at 307 ns
* during CLK low
vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 307n 0 307.1n {vdd})
rpd pdsrc pd 200

* Controller, launcher and a copy of the delay-line input buffer as its load
xctrl ctrl_vdd 0 clk pd trim2 trim1 trim0 en sleep trim_q2 trim_q1 trim_q0 ctrl
xlaunch launch_vdd 0 clk data sleep en launch launcher
xbuffer bench 0 launch buffer bench_inv wp=1 wn=0.5
xstage bench 0 buffer t0 bench_inv wp=2 wn=1
cwire t0 0 1f

.csparam vdd={vdd}

.control
set num_threads=1
save i(vctrl) i(vlaunch) v(pd) v(en) v(sleep) v(clk) v(launch) v(trim_q2) v(trim_q1) v(trim_q0)
save v(xctrl.clock_gated) v(xctrl.stage1) v(xlaunch.clock)
echo running 28 periods awake and 29 asleep
tran 10p 600n 0 50p

* Preset every figure to a failing value, which a failed meas leaves in place
let ctrl_awake = 1
let launch_awake = 1
let ctrl_sleep = 1
let launch_sleep = 1
let en_rise = 1
let en_fall = 1
let sleep_rise = 1

* Supply currents over twenty periods awake and twenty asleep
echo measuring supply currents
meas tran ctrl_awake avg i(vctrl) from=100n to=300n
meas tran launch_awake avg i(vlaunch) from=100n to=300n
meas tran ctrl_sleep avg i(vctrl) from=400n to=600n
meas tran launch_sleep avg i(vlaunch) from=400n to=600n
let ctrl_awake_ua = -ctrl_awake*1e6
let launcher_awake_ua = -launch_awake*1e6
let awake_total_ma = -(ctrl_awake + launch_awake)*1e3
let ctrl_sleep_ua = -ctrl_sleep*1e6
let launcher_sleep_ua = -launch_sleep*1e6
let sleep_total_ua = -(ctrl_sleep + launch_sleep)*1e6
print ctrl_awake_ua launcher_awake_ua awake_total_ma ctrl_sleep_ua launcher_sleep_ua sleep_total_ua

* EN must rise at the second falling CLK edge after release, the one at 35 ns
echo checking the release
let half = vdd/2
meas tran en_rise when v(en)=$&half rise=1
let en_delay_ns = (en_rise - 20.05e-9)*1e9
print en_delay_ns

* EN must drop at the falling edge at 315 ns and SLEEP rise at the one at 325 ns, while CLK
* is low
echo checking the entry
meas tran en_fall when v(en)=$&half fall=1 td=300n
meas tran sleep_rise when v(sleep)=$&half rise=1 td=300n
let en_drop_ns = (en_fall - 307.05e-9)*1e9
let sleep_entry_ns = (sleep_rise - 307.05e-9)*1e9
print en_drop_ns sleep_entry_ns
meas tran clock_at_sleep find v(clk) when v(sleep)=$&half rise=1 td=300n
print clock_at_sleep

* Count the edges of the clocked nodes from 1 ns after SLEEP rises
* The gated clock's edges over the awake window show that the count itself works.
echo counting edges asleep
let points = length(time)
let asleep = time[1,points-1] gt (sleep_rise + 1e-9)
let awake = (time[1,points-1] gt 100e-9)*(time[1,points-1] lt 300e-9)
let gated = v(xctrl.clock_gated) gt half
let first = v(xctrl.stage1) gt half
let second = v(en) gt half
let asleep_flag = v(sleep) gt half
let launcher_clock = v(xlaunch.clock) gt half
let gated_clock_edges_awake = mean(awake*(gated[1,points-1] ne gated[0,points-2]))*(points-1)
let gated_clock_edges = mean(asleep*(gated[1,points-1] ne gated[0,points-2]))*(points-1)
let flop_edges = mean(asleep*((first[1,points-1] ne first[0,points-2]) + (second[1,points-1] ne second[0,points-2]) + (asleep_flag[1,points-1] ne asleep_flag[0,points-2])))*(points-1)
let launcher_clock_edges = mean(asleep*(launcher_clock[1,points-1] ne launcher_clock[0,points-2]))*(points-1)
print gated_clock_edges_awake gated_clock_edges flop_edges launcher_clock_edges

* The trim code must be held from 1 ns after release, once SLEEP has opened the latches at
* power-up
let taken = time gt 21e-9
let trim_held = vecmin(v(trim_q2) + (1 - taken)*vdd) gt half
let trim_held = trim_held*(vecmax(v(trim_q1)*taken) lt half)*(vecmin(v(trim_q0) + (1 - taken)*vdd) gt half)
let trim_errors = 1 - trim_held
print trim_errors
.endc
.end

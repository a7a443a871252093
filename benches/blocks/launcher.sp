* Launcher block bench
.include models.spice
.include corner.spice
.include ../../subckt/launcher.spice
.option num_threads=1

* Bench gates
* Hand-written devices carry their own junction areas.
.subckt bench_inv vdd vss a y wp=0.84 wn=0.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* Supplies
vdd supply 0 {vdd}
rdd supply vdd 1
vbench bench 0 {vdd}

* Clock, rising at 5 ns and every 10 ns after
vclk clocksrc 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clocksrc clk 200

* Data, changing 0.3 ns after each rising clock edge
* Bits 0 to 49: 11110101111110001101111111010111111111011010101010
vdata datasrc 0 pwl(
+ 0 {vdd} 45.3n {vdd} 45.4n 0 55.3n 0 55.4n {vdd} 65.3n {vdd} 65.4n 0 75.3n 0 75.4n {vdd}
+ 135.3n {vdd} 135.4n 0 165.3n 0 165.4n {vdd} 185.3n {vdd} 185.4n 0 195.3n 0 195.4n {vdd}
+ 265.3n {vdd} 265.4n 0 275.3n 0 275.4n {vdd} 285.3n {vdd} 285.4n 0 295.3n 0 295.4n {vdd}
+ 385.3n {vdd} 385.4n 0 395.3n 0 395.4n {vdd} 415.3n {vdd} 415.4n 0 425.3n 0 425.4n {vdd}
+ 435.3n {vdd} 435.4n 0 445.3n 0 445.4n {vdd} 455.3n {vdd} 455.4n 0 465.3n 0 465.4n {vdd}
+ 475.3n {vdd} 475.4n 0 485.3n 0 485.4n {vdd} 495.3n {vdd} 495.4n 0)
rdata datasrc data 200

* Power-down
* Release at 30.5 ns falls just after a clock fall, with stale ones on DATA.
* Sleep at 227 ns cuts a launch short, while DATA stays high.
* Release at 269.5 ns falls just before a clock fall, whose first bit is a zero.
* Sleep at 322.5 ns clears a bit that was sampled but not yet launched.
* Release at 369.5 ns falls just before a clock fall, whose first bit is a one.
* Sleep from 402.5 ns with CLK and DATA running gives the power-down current.
vpd pdsrc 0 pwl(
+ 0 {vdd} 30.45n {vdd} 30.55n 0 226.95n 0 227.05n {vdd} 269.45n {vdd} 269.55n 0 322.45n 0
+ 322.55n {vdd} 369.45n {vdd} 369.55n 0 402.45n 0 402.55n {vdd})
rpd pdsrc pd 200

* EN from PD through an inverter until the controller drives it
xenable bench 0 pd en bench_inv

* Launcher and a copy of the delay-line input buffer as its load
xdut vdd 0 clk data pd en launch launcher
xbuffer bench 0 launch buffer bench_inv wp=1 wn=0.5
xstage bench 0 buffer t0 bench_inv wp=2 wn=1
cwire t0 0 1f

.save v(launch) v(clk) i(vdd)
.csparam vdd={vdd}

.control
set num_threads=1
echo running 50 bit periods
tran 10p 500n

* Count rising LAUNCH edges in each bit period, timed from the CLK source
* A bit sampled at 10+10n ns launches at 15+10n ns, and its window opens 2.5 ns before that edge.
* Expected edges follow the bits and the awake windows
compose expected values 0 0 0 1 0 1 0 1 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 0 0 0 0 1 0 1 1 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0
let half = vdd/2
let points = length(time)
let above = v(launch) gt half
let rising = above[1,points-1] gt above[0,points-2]
let times = time[1,points-1]
let level = v(launch)[1,points-1]
let before = time[0,points-2]
let level_before = v(launch)[0,points-2]
let crossing = before + (half - level_before)*(times - before)/(level - level_before + 1e-12)
let errors = 0
let delay_max = 0
if points < 1000
  echo transient too short: $&points points
  let errors = 999
end

* Check the time before the first period
let window = times lt 12.5e-9
let count = mean(rising*window)*length(window)
if count > 0
  echo lead-in: $&count edges against none expected
  let errors = errors + 1
end

let bit = 0
while bit < 50
  let start = 12.5e-9 + 10e-9*bit
  let window = (times ge start) and (times lt start + 10e-9)
  let count = mean(rising*window)*length(window)
  let peak = vecmax(level*window)
  let want = expected[bit]
  if want = 1
    if count = 1
      let edge = vecmax(crossing*rising*window)
      let delay = edge - (start + 2.55e-9)
      if delay > delay_max
        let delay_max = delay
      end
    else
      let errors = errors + 1
      echo bit $&bit: $&count edges against one expected
    end
  else
    if count > 0 or peak > 0.2*vdd
      let errors = errors + 1
      echo bit $&bit: $&count edges and a peak of $&peak V against none expected
    end
  end
  let bit = bit + 1
end
echo checked 50 bit periods

* Average supply current awake and asleep
* Each average starts at -1 A, which a failed meas leaves in place.
let iones = -1
let ipattern = -1
let isleep = -1
meas tran iones avg i(vdd) from=80n to=130n
meas tran ipattern avg i(vdd) from=40n to=220n
meas tran isleep avg i(vdd) from=420n to=500n
let launch_errors = errors
let clk_to_launch_ps = delay_max*1e12
let idd_ones_ua = -iones*1e6
let idd_pattern_ua = -ipattern*1e6
let idd_sleep_ua = -isleep*1e6
print launch_errors clk_to_launch_ps idd_ones_ua idd_pattern_ua idd_sleep_ua
.endc
.end

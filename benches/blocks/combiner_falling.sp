* Edge combiner answer to a falling launch

* Starving current of the middle code in uA, following the reference with the supply
.param iu=20
.param iscale={vdd < 1.75 ? 0.89 : (vdd > 1.85 ? 1.17 : 1)}

* Supplies
vsup sup 0 {vdd}
rsup sup vdd 1
vaux aux 0 {vdd}

* Bias from diode-connected unit devices fed by the bench
ibn aux vsn {iu*1u*iscale}
xdn vsn vsn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
ibp vsp 0 {iu*1u*iscale}
xdp vsp vsp aux aux sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

* Rising launch at 1 ns and falling launch at 4 ns, through 200 ohm and an inverter pair
vlaunch src 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
rlaunch src launch_in 200
xlp1 launch_bar launch_in aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln1 launch_bar launch_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlp2 in launch_bar aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln2 in launch_bar 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* Line under test, loaded by the combiner
xline vdd 0 vsn vsp in t0 t1 t2 t3 t4 t5 t6 delay_line
xcomb vdd 0 t0 t1 t2 t3 t4 t5 t6 pulse edge_combiner
cpulse pulse 0 5f

.csparam vdd={vdd}
.save v(pulse)

.control
set num_threads=1
echo running a rising and a falling launch
tran 1p 7n
linearize v(pulse)
let half = vdd/2
let p = v(pulse)
let t = time
let n = length(t)

* Count PULSE crossings of mid-rail going up, after each launch
let rising_pulses = 0
let falling_pulses = 0
let above = 0
let i = 0
while i < n
  if p[i] > half
    if above = 0
      if t[i] < 4n
        let rising_pulses = rising_pulses + 1
      else
        let falling_pulses = falling_pulses + 1
      end
    end
    let above = 1
  else
    let above = 0
  end
  let i = i + 1
end
let pulse_peak_v = 0
meas tran pulse_peak_v max v(pulse) from=1n to=4n
print rising_pulses falling_pulses pulse_peak_v
.endc
.end

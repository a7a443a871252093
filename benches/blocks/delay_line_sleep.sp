* delay line and edge combiner in power-down
.include models.spice
.include corner.spice
.include ../../subckt/delay_line.spice
.include ../../subckt/edge_combiner.spice
.option num_threads=1 noinit

* feed the blocks through 1 ohm and the bench parts from their own source
vsup sup 0 {vdd}
rsup sup vdd 1
vaux aux 0 {vdd}

* park the starving gates as the mirror bank does in power-down
vsn vsn 0 0
vsp vsp aux 0

* hold the launch input low through the inverter pair
vlaunch src 0 0
rlaunch src launch_in 200
xlp1 launch_bar launch_in aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln1 launch_bar launch_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlp2 in launch_bar aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln2 in launch_bar 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* place the blocks
xline vdd 0 vsn vsp in t0 t1 t2 t3 t4 t5 t6 t7 delay_line
xcomb vdd 0 t0 t1 t2 t3 t4 t5 t6 pulse0 pulse1 pulse2 edge_combiner

* load each pulse output with a driver output nfet
xdn0 drive pulse0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xdn1 drive pulse1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xdn2 drive pulse2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rdrive aux drive 150

* merge the three outputs for measurement only
bpulse pulse 0 v=max(max(v(pulse0), v(pulse1)), v(pulse2))

.control
set num_threads=1
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(pulse) v(xline.stage6) i(vsup) v(sup)

* take levels and leakage from a transient, not the operating point
tran 10p 40n
let top = v(sup)[0]
echo "sleep run, vdd = $&top"

* check that every tap and PULSE sit at their rails for the whole window
let worst_error = 0
let k = 0
while k lt 8
  if k lt 7
    let expected = top*(k % 2)
    let node_now = v(t0)
    if k = 1
      let node_now = v(t1)
    end
    if k = 2
      let node_now = v(t2)
    end
    if k = 3
      let node_now = v(t3)
    end
    if k = 4
      let node_now = v(t4)
    end
    if k = 5
      let node_now = v(t5)
    end
    if k = 6
      let node_now = v(t6)
    end
  else
    let expected = 0
    let node_now = v(pulse)
  end
  let error = vecmax(abs(node_now[1000,length(node_now)-1] - expected))
  echo "node $&k expected $&expected worst_error_v = $&error"
  if error gt worst_error
    let worst_error = error
  end
  let k = k + 1
end
let sleep_level_error_mv = 1000*worst_error
print sleep_level_error_mv

* average the leakage after the start-up transient
let idd = 1
meas tran idd avg i(vsup) from=20n to=40n
let sleep_idd_ua = -1e6*idd
print sleep_idd_ua
.endc
.end

* Model fit: starving current of every code and its start-up

* power the cells and the unit devices from separate rails
vsupply vdd 0 {vdd}
vunit unit 0 {vdd}

* Release power-down at 5 ns with the wake code, then step codes 0 to 7 every 60 ns from 105 ns.
* wake_code is given ahead of this deck.
vpd pd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vtrim0 trim0 0 pwl(0 {vdd*(wake_code-2*floor(wake_code/2))} 105n {vdd*(wake_code-2*floor(wake_code/2))} 105.1n 0 165n 0 165.1n {vdd} 225n {vdd} 225.1n 0 285n 0 285.1n {vdd} 345n {vdd} 345.1n 0 405n 0 405.1n {vdd} 465n {vdd} 465.1n 0 525n 0 525.1n {vdd})
vtrim1 trim1 0 pwl(0 {vdd*(floor(wake_code/2)-2*floor(wake_code/4))} 105n {vdd*(floor(wake_code/2)-2*floor(wake_code/4))} 105.1n 0 225n 0 225.1n {vdd} 345n {vdd} 345.1n 0 465n 0 465.1n {vdd})
vtrim2 trim2 0 pwl(0 {vdd*floor(wake_code/4)} 105n {vdd*floor(wake_code/4)} 105.1n 0 345n 0 345.1n {vdd})

xref vdd 0 pd vbn vbp bias_ref
xbank vdd 0 pd vbn vbp trim2 trim1 trim0 vsn vsp mirror_bank

* mirror the unit current into unit devices whose drains follow the diode voltages
edn dn 0 vsn 0 1
vmn dn dnu 0
xun dnu vsn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
edp dp 0 vsp 0 1
vmp dpu dp 0
xup dpu vsp unit unit sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vmn) i(vmp)
tran 50p 585n
let iu = 0.5e6*(i(vmn) + i(vmp))

* take the wake code's current and its rise after release
let wake_ua = -1
let t50 = -1
let t90 = -1
meas tran wake_ua avg iu from=85n to=105n
let level50 = 0.5*wake_ua
let level90 = 0.9*wake_ua
meas tran t50 when iu=$&level50 rise=1 from=5n
meas tran t90 when iu=$&level90 rise=1 from=5n
let wake_t50_ns = 1e9*(t50 - 5n)
let wake_t90_ns = 1e9*(t90 - 5n)
if t50 lt 0 or t90 lt 0
  let wake_t50_ns = -1
  let wake_t90_ns = -1
end
echo "wake_ua = $&wake_ua"
echo "wake_t50_ns = $&wake_t50_ns"
echo "wake_t90_ns = $&wake_t90_ns"

* average every code over the last 20 ns of its step
let k = 0
while k lt 8
  let t1 = 145n + 60n*k
  let t2 = 165n + 60n*k
  let code_ua = -1
  meas tran code_ua avg iu from=$&t1 to=$&t2
  echo "code_ua_$&k = $&code_ua"
  let k = k + 1
end
.endc

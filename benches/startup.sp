* Barzel startup bench
.param trim=3

* Supply ramped from 0 V in 10 us through 1 ohm, PD following it, released at 10.5 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vpd pd_source 0 pwl(0 0 10u {vdd} 10.5u {vdd} 10.5001u 0)
rpd pd_source pd 200

* Trim pins
.include benches/trim_pins.spice

* Reference, mirror bank and the delay line that loads it
xbias vdd 0 pd vbn vbp bias_ref
xmirror vdd 0 pd vbn vbp trim2 trim1 trim0 vsn vsp mirror_bank
xline vdd 0 vsn vsp launch t0 t1 t2 t3 t4 t5 t6 t7 delay_line
vlaunch launch 0 0

* Copy of the VBN diode's five fingers, drains held near the diode's own voltage
xprobe1 probe_drain vbn 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.8 nf=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 m=1
xprobe2 probe_drain vbn 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.8 nf=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 m=1
xprobe3 probe_drain vbn 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.8 nf=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 m=1
xprobe4 probe_drain vbn 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.8 nf=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 m=1
xprobe5 probe_drain vbn 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.8 nf=1
+ ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 m=1
vprobe probe_drain 0 0.65

.tran 20p 10.7u 10.4u 0.5n
.control
save i(vprobe) v(pd)
run

* Take the final value over the last 20 ns
meas tran reference_final avg i(vprobe) from=10.68u to=10.7u
let reference = -i(vprobe)
let final = -reference_final
let outside = abs(reference - final) gt 0.05 * final
let released = time ge 10.50005u
let last_outside = vecmax(time * outside * released)
let settle_ns = (last_outside - 10.50005u) * 1e9
if settle_ns < 0
  let settle_ns = 0
end

* Report the whole window when the current ends below half its typical design value
let half_design = 0.5 * 12.9e-6
if final < half_design
  let settle_ns = 200
end
let reference_ua = final * 1e6
print reference_ua
print settle_ns
.endc

* Controller cell delay bench
.include models.spice
.include corner.spice
.include ../../ctrl/ctrl.spice
.option num_threads=1

* Supply and input edge of 100 ps through 200 ohm
vdd vdd 0 {vdd}
vin insrc 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
rin insrc in 200

* Kit inverter with a fan-out of four
* The cell netlist gives w=650000u for a 0.65 um nfet, which the models' scale of 1u turns
* into metres, so a working inverter here also shows that the units are read right.
xshape in 0 0 vdd vdd a sky130_fd_sc_hd__clkinv_1
xdut a 0 0 vdd vdd y sky130_fd_sc_hd__clkinv_1
xload1 y 0 0 vdd vdd load1 sky130_fd_sc_hd__clkinv_1
xload2 y 0 0 vdd vdd load2 sky130_fd_sc_hd__clkinv_1
xload3 y 0 0 vdd vdd load3 sky130_fd_sc_hd__clkinv_1
xload4 y 0 0 vdd vdd load4 sky130_fd_sc_hd__clkinv_1

.csparam vdd={vdd}

.control
set num_threads=1
echo running two input periods
save v(a) v(y)
tran 1p 9n

* Preset every figure to a failing value, which a failed meas leaves in place
let fall_delay = 1
let rise_delay = 1
let half = vdd/2
meas tran fall_delay trig v(a) val=$&half rise=2 targ v(y) val=$&half fall=2
meas tran rise_delay trig v(a) val=$&half fall=2 targ v(y) val=$&half rise=2
let fall_ps = fall_delay*1e12
let rise_ps = rise_delay*1e12
print fall_ps rise_ps
.endc
.end

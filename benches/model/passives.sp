* Model fit: driver pull-up and coupling capacitor

* the driver's own devices, alone
xpull top 0 sky130_fd_pr__res_generic_po W=4 L=12.5 m=1
vpull top 0 dc 1
xcouple plate 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
vcouple plate 0 dc 0 ac 1

.control
set num_threads=1
op
let pull_up_ohm = 1/abs(i(vpull))
echo "pull_up_ohm = $&pull_up_ohm"
ac lin 1 1e9 1e9
let coupling_ff = 1e15*abs(imag(i(vcouple)))/(2*pi*1e9)
echo "coupling_ff = $&coupling_ff"
.endc

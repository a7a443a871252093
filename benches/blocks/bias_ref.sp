* bias reference release from power-down
.include models.spice
.include corner.spice
.include ../../subckt/bias_ref.spice
.include ../../subckt/mirror_bank.spice
.include ../../../benches/blocks/mirror_bank_load.sp
.option num_threads=1

* power the reference alone, the mirror bank and line copy from other rails
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbank bank 0 {vdd}
vline line 0 {vdd}

* release power-down at 100 ns at trim code 3, clock the line copy from 140 ns
vpd pdsrc 0 pulse({vdd} 0 100n 100p 100p 1u 2u)
rpd pdsrc pd 200
vhigh high 0 {vdd}
rtrim2 0 trim2 200
rtrim1 high trim1 200
rtrim0 high trim0 200

xref vdd 0 pd vbn vbp bias_ref
xbank bank 0 pd vbn vbp trim2 trim1 trim0 vsn vsp mirror_bank
xline vsn vsp line 0 line_copy start=140n

.save v(vdd) v(vbn) v(vbp) i(vsupply) @m.xref.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xref.xmp2.msky130_fd_pr__pfet_01v8[id]
.tran 20p 300n

.control
run
let iref = abs(@m.xref.xmp2.msky130_fd_pr__pfet_01v8[id])*1e6
let iref_vbp = abs(@m.xref.xmp1.msky130_fd_pr__pfet_01v8[id])*1e6
let idd = -i(vsupply)*1e6

* measure the sleep current and the held outputs
let idd_pd = 1e9
let vbn_pd = 1e9
let vbp_pd = -1e9
let vdd_pd = 0
meas tran idd_pd avg idd from=50n to=99n
meas tran vbn_pd avg v(vbn) from=50n to=99n
meas tran vbp_pd avg v(vbp) from=50n to=99n
meas tran vdd_pd avg v(vdd) from=50n to=99n
let vbn_pd_mv = vbn_pd*1e3
let vbp_pd_mv = vbp_pd*1e3
let vdd_pd_mv = vdd_pd*1e3
echo "idd_pd_ua = $&idd_pd"
echo "vbn_pd_mv = $&vbn_pd_mv"
echo "vbp_pd_mv = $&vbp_pd_mv"
echo "vdd_pd_mv = $&vdd_pd_mv"

* measure the branch currents and the supply current
let final = 0
let final_vbp = 0
let idd_on = 1e9
meas tran final avg iref from=250n to=300n
meas tran final_vbp avg iref_vbp from=250n to=300n
meas tran idd_on avg idd from=250n to=300n
echo "iref_ua = $&final"
echo "iref_vbp_ua = $&final_vbp"
echo "idd_ua = $&idd_on"

* measure settling, failing any final value under half of the typical 12.7 uA
let low = 0.95*final
let high = 1.05*final
let tlow = 140n
let thigh = 100.05n
meas tran tlow when iref=$&low cross=last from=100.05n to=140n
meas tran thigh when iref=$&high cross=last from=100.05n to=140n
let settle = (max(tlow, thigh) - 100.05n)*1e9
let last = 0
meas tran last find iref at=139n
if abs(last - final) > 0.05*final
  let settle = 200
end
if final < 0.5*12.7
  let settle = 200
end
echo "settle_ns = $&settle"
.endc
.end

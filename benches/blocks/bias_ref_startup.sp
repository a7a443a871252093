* bias reference start-up after a supply ramp
.include models.spice
.include corner.spice
.include ../../subckt/bias_ref.spice
.include ../../subckt/mirror_bank.spice
.include ../../../benches/blocks/mirror_bank_load.sp
.option num_threads=1

* ramp the supply from 0 V in 10 us with PD high, release at 11 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vpd pdsrc 0 pwl(0 0 10u {vdd} 11u {vdd} 11.0001u 0)
rpd pdsrc pd 200
rtrim2 0 trim2 200
rtrim1 vdd trim1 200
rtrim0 vdd trim0 200

* load with the mirror bank at code 3 and the line copy, clocked from 11.04 us
xref vdd 0 pd vbn vbp bias_ref
xbank vdd 0 pd vbn vbp trim2 trim1 trim0 vsn vsp mirror_bank
xline vsn vsp vdd 0 line_copy start=11.04u

.save v(vbn) v(vbp) @m.xref.xmp2.msky130_fd_pr__pfet_01v8[id]
.tran 100p 11.2u 0 1n

.control
run
let iref = abs(@m.xref.xmp2.msky130_fd_pr__pfet_01v8[id])*1e6

* check the reference is off at the top of the ramp
let iref_pd = 1e9
meas tran iref_pd avg iref from=10.5u to=10.99u
echo "iref_pd_ua = $&iref_pd"

* measure settling, failing any final value under half of the typical 12.7 uA
let final = 0
meas tran final avg iref from=11.15u to=11.2u
let low = 0.95*final
let high = 1.05*final
let tlow = 11.04u
let thigh = 11.00005u
meas tran tlow when iref=$&low cross=last from=11.00005u to=11.04u
meas tran thigh when iref=$&high cross=last from=11.00005u to=11.04u
let settle = (max(tlow, thigh) - 11.00005u)*1e9
let last = 0
meas tran last find iref at=11.039u
if abs(last - final) > 0.05*final
  let settle = 200
end
if final < 0.5*12.7
  let settle = 200
end
echo "iref_ua = $&final"
echo "settle_ns = $&settle"
.endc
.end

* mirror bank wake-up
.include models.spice
.include corner.spice
.include ../../subckt/bias_ref.spice
.include ../../subckt/mirror_bank.spice
.include ../../../benches/blocks/mirror_bank_load.sp
.option num_threads=1

* power the cells, the line copy and the unit devices from separate rails
vsupply supply 0 {vdd}
rsupply supply vdd 1
vline line 0 {vdd}
vunit unit 0 {vdd}

* release power-down at 100 ns and clock the line copy from 140 ns
vpd pdsrc 0 pulse({vdd} 0 100n 100p 100p 1u 2u)
rpd pdsrc pd 200
.param trimlevel = 0
vtrim trimsrc 0 {trimlevel*vdd}
rtrim0 trimsrc trim0 200
rtrim1 trimsrc trim1 200
rtrim2 trimsrc trim2 200

xref vdd 0 pd vbn vbp bias_ref
xbank vdd 0 pd vbn vbp trim2 trim1 trim0 vsn vsp mirror_bank
xline vsn vsp line 0 line_copy start=140n

* mirror I_U into unit devices whose drains follow the diode voltages
edn dn 0 vsn 0 1
vmn dn dnu 0
xun dnu vsn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
edp dp 0 vsp 0 1
vmp dpu dp 0
xup dpu vsp unit unit sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save i(vmn) i(vmp)
.control
let worst = 0

* release once at code 0 and once at code 7
foreach code 0 7
  if $code = 0
    let typical = 12.65
  else
    let typical = 31.6
    alterparam trimlevel = 1
    reset
  end
  tran 20p 300n
  let iun = i(vmn)*1e6
  let iup = i(vmp)*1e6

  * measure settling before the line starts and the final value with it running
  * A current still outside the band when the line starts fails the run.
  foreach unit iun iup
    let final = 0
    meas tran final avg $unit from=250n to=300n
    let low = 0.95*final
    let high = 1.05*final
    let tlow = 140n
    let thigh = 100.05n
    meas tran tlow when $unit=$&low cross=last from=100.05n to=140n
    meas tran thigh when $unit=$&high cross=last from=100.05n to=140n
    let settle = (max(tlow, thigh) - 100.05n)*1e9
    let last = 0
    meas tran last find $unit at=139n
    if abs(last - final) > 0.05*final
      let settle = 200
    end
    if final < 0.5*typical
      let settle = 200
    end
    echo "final_{$unit}_code{$code}_ua = $&final"
    echo "settle_{$unit}_code{$code}_ns = $&settle"
    if settle > worst
      let worst = settle
    end
  end
end
echo "settle_ns = $&worst"
.endc
.end

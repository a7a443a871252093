* mirror bank trim codes
.include models.spice
.include corner.spice
.include ../../subckt/bias_ref.spice
.include ../../subckt/mirror_bank.spice
.option num_threads=1

* power the cells, the line copy and the unit devices from separate rails
vsupply supply 0 {vdd}
rsupply supply vdd 1
vline line 0 {vdd}
vunit unit 0 {vdd}

* release power-down at 100 ns, then step codes 0 to 7 every 200 ns
vpd pdsrc 0 pulse({vdd} 0 100n 100p 100p 10u 20u)
rpd pdsrc pd 200
vtrim0 t0src 0 pulse(0 {vdd} 300n 100p 100p 200n 400n)
vtrim1 t1src 0 pulse(0 {vdd} 500n 100p 100p 400n 800n)
vtrim2 t2src 0 pulse(0 {vdd} 900n 100p 100p 800n 1600n)
rtrim0 t0src trim0 200
rtrim1 t1src trim1 200
rtrim2 t2src trim2 200

xref vdd 0 pd vbn vbp bias_ref
xbank vdd 0 pd vbn vbp trim2 trim1 trim0 vsn vsp mirror_bank

* clock the line copy after release
.include ../../../benches/blocks/mirror_bank_load.sp
xline vsn vsp line 0 line_copy start=105n

* mirror I_U into unit devices whose drains follow the diode voltages
edn dn 0 vsn 0 1
vmn dn dnu 0
xun dnu vsn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
edp dp 0 vsp 0 1
vmp dpu dp 0
xup dpu vsp unit unit sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vsn) v(vsp) i(vmn) i(vmp) i(vsupply)
.tran 50p 1.7u

.control
run
let iun = i(vmn)*1e6
let iup = i(vmp)*1e6
let idd = -i(vsupply)*1e6

* check the sleep current
let idd_pd = 1e9
meas tran idd_pd avg idd from=50n to=99n
echo "idd_pd_ua = $&idd_pd"

* average each code over its last 99 ns, clear of the next trim edge
let n = vector(8)
let p = vector(8)
let s = vector(8)
let kick = 0
let k = 0
while k < 8
  let t1 = 200n + 200n*k
  let t2 = 299n + 200n*k
  let an = 1e9
  let ap = 1e9
  let as = 1e9
  meas tran an avg iun from=$&t1 to=$&t2
  meas tran ap avg iup from=$&t1 to=$&t2
  meas tran as avg idd from=$&t1 to=$&t2
  let n[k] = an
  let p[k] = ap
  let s[k] = as
  echo "iu_n_code$&k = $&an"
  echo "iu_p_code$&k = $&ap"
  echo "idd_code$&k = $&as"

  * find the largest kick-back excursion from the line copy
  foreach unit iun iup
    let top = 1e9
    let bottom = -1e9
    let middle = 1
    meas tran middle avg $unit from=$&t1 to=$&t2
    meas tran top max $unit from=$&t1 to=$&t2
    meas tran bottom min $unit from=$&t1 to=$&t2
    let excursion = max(top - middle, middle - bottom)/middle*100
    if excursion > kick
      let kick = excursion
    end
  end
  let k = k + 1
end

* compute the span and the steps
let stepn = n[1,7]/n[0,6]
let stepp = p[1,7]/p[0,6]
let span_n = n[7]/n[0]
let span_p = p[7]/p[0]
let step_max = max(vecmax(stepn), vecmax(stepp))
let step_min = min(vecmin(stepn), vecmin(stepp))
echo "span_n = $&span_n"
echo "span_p = $&span_p"
echo "step_max = $&step_max"
echo "step_min = $&step_min"
echo "kick_pct = $&kick"
.endc
.end

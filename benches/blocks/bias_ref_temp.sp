* bias reference over temperature
.include models.spice
.include corner.spice
.include ../../subckt/bias_ref.spice
.include ../../subckt/mirror_bank.spice
.option num_threads=1

* hold the reference awake with the mirror bank at code 3
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpd pd 0 0
rtrim2 0 trim2 200
rtrim1 vdd trim1 200
rtrim0 vdd trim0 200
xref vdd 0 pd vbn vbp bias_ref
xbank vdd 0 pd vbn vbp trim2 trim1 trim0 vsn vsp mirror_bank

.control
let iref = vector(3)
let k = 0

* solve the operating point at 0, 27 and 70 C
foreach celsius 0 27 70
  option temp=$celsius
  setplot const
  let value = 0
  op
  let value = abs(@m.xref.xmp2.msky130_fd_pr__pfet_01v8[id])*1e6
  * print 0 for a failed op (const stays the current plot) or a zero-current solution
  if value < 0.5*12.7
    let value = 0
  end
  let iref[k] = value
  echo "iref_{$celsius}c_ua = $&value"
  let k = k + 1
end

* compare with 27 C
let rise_70c_pct = (iref[2]/iref[1] - 1)*100
let fall_0c_pct = (iref[0]/iref[1] - 1)*100
echo "drift_70c_pct = $&rise_70c_pct"
echo "drift_0c_pct = $&fall_0c_pct"
.endc
.end

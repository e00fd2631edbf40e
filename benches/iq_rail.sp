Estrix quiescent current against the rail, 0 to 3.6 V
.include ip/bandgap.spice
.include ip/estrix.spice

* The rail rises at 1 V/ms through 1 Ohm, so that displacement currents
* (1 nA per pF on the rail) are small beside the bias currents, then holds
* 3.6 V for 100 us. The pull-up and its load have their own source, so only the
* circuit's current passes vmeas.
.param tramp = 3.6m
.param thold = 100u
vsup vsrc 0 pwl(0 0 {tramp} 3.6 {tramp + thold} 3.6)
rsrc vsrc vdd 1
vmeas vdd vddip 0
xdut vddip 0 rst estrix
vpull vpull 0 pwl(0 0 {tramp} 3.6 {tramp + thold} 3.6)
rpu vpull rst 100k
cl rst 0 20p

* parameter probes
vp_tramp p_tramp 0 {tramp}
vp_vdd p_vdd 0 {vdd}
.save v(vdd) i(vmeas) v(rst) v(p_tramp) v(p_vdd)

* 0.5 us maximum step as on the ramp bench: longer steps stop while the
* bandgap cycles at rails of 0.85-1.05 V
.tran 0.5u {tramp + thold} 0 0.5u

.control
run
let tramp = v(p_tramp)[0]
let vcorner = v(p_vdd)[0]
let tcorner = tramp*vcorner/3.6
let t3v3 = tramp*3.3/3.6
meas tran rst_end_v find v(rst) at=$&tramp
echo "rst_end_v = $&rst_end_v"

* current at 3.3 V and at the corner's rail, 50 us windows
let ta = t3v3 - 25u
let tb = t3v3 + 25u
meas tran iq_3v3_a avg i(vmeas) from=$&ta to=$&tb
let iq_3v3_ua = iq_3v3_a*1e6
echo "iq_3v3_ua = $&iq_3v3_ua"
let ta = tcorner - 25u
let tb = tcorner + 25u
meas tran iq_vdd_a avg i(vmeas) from=$&ta to=$&tb
let iq_vdd_ua = iq_vdd_a*1e6
echo "iq_vdd_ua = $&iq_vdd_ua"

* table: 49 points 75 mV apart, each the mean over 50 us (50 mV) of rail;
* the 3.6 V point is taken on the hold. linearize makes a new plot, current
* from here on, so tramp is read again there.
linearize v(vdd) i(vmeas) v(p_tramp)
let tramp = v(p_tramp)[0]
let dt = time[1] - time[0]
let k = 0
while k < 49
  let tk = tramp*k/48
  let ta = max(tk - 25u, 0)
  let tb = min(tk + 25u, tramp)
  if k eq 48
    let ta = tramp + 25u
    let tb = tramp + 75u
  end
  let a = floor(ta/dt + 0.5)
  let b = floor(tb/dt + 0.5)
  let vk = mean(v(vdd)[a,b])
  let ik = mean(i(vmeas)[a,b])
  echo "iq_point $&vk $&ik"
  let k = k + 1
end
let iq_points = k
echo "iq_points = $&iq_points"
.endc
.end

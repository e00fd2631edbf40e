Estrix ripup bench: power-up on a rail that already carries square ripple
.include ip/bandgap.spice
.include ip/estrix.spice

* 20 us ramp with 300 mVpp square ripple at 100 kHz from the start
.param tend = 450u
vsup vsrc vmid pwl(0 0 20u {vdd} {tend} {vdd})
vrip1 vmid vm2 pulse(0 0.15 0 10n 10n 1 2)
vrip2 vm2 0 pulse(0 -0.3 5u 10n 10n {5u - 10n} 10u)
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* parameter probe
vp_tend p_tend 0 {tend}
.save v(vdd) v(rst) v(xdut.vref) v(xdut.vtap) v(xdut.dok) v(p_tend)
.tran 20n {tend} 0 0.5u

.control
run
let tend = v(p_tend)[0]
let tlast = tend - 1u
meas tran t_1v2 when v(vdd)=1.2 rise=1

* rising trip of this run
* k_r comes from the means of VTAP and the rail over one period, taken while
* the blanking still holds the switch closed.
meas tran vref_end find v(xdut.vref) at=$&tlast
let dh = v(xdut.dok) - v(vdd)/2
meas tran t_dok when dh=0 rise=1 td=$&t_1v2
let tk0 = t_dok + 10u
let tk1 = tk0 + 10u
meas tran vtap_k avg v(xdut.vtap) from=$&tk0 to=$&tk1
meas tran vdd_k avg v(vdd) from=$&tk0 to=$&tk1
let v_rise = vref_end*vdd_k/vtap_k
meas tran t_trip when v(vdd)=$&v_rise rise=1

* one release, no reset after it
meas tran hold_max_v max v(rst) from=$&t_1v2 to=$&t_trip
let rel = v(rst) - v(vdd)/2
meas tran t_rel when rel=0 rise=1 td=$&t_1v2
let release_us = (t_rel - t_trip)*1e6
let t_after = t_rel + 10u
let watch_us = (tend - t_after)*1e6
meas tran rst_after_min_v min v(rst) from=$&t_after to=$&tend

echo "v_rise = $&v_rise"
echo "hold_max_v = $&hold_max_v"
echo "release_us = $&release_us"
echo "watch_us = $&watch_us"
echo "rst_after_min_v = $&rst_after_min_v"
.endc
.end

Estrix between bench: a rail that stops between the two trips
.include ip/bandgap.spice
.include ip/estrix.spice

* rail held 300 us between the trips, then on to {vdd}
.param thold = {tramp + 300u}
.param tend = {thold + 10u + 260u}
vsup vsrc 0 pwl(0 0 {tramp} {vstop} {thold} {vstop} {thold + 10u} {vdd} {tend} {vdd})
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* parameter probes
vp_thold p_thold 0 {thold}
vp_tend p_tend 0 {tend}
.save v(vdd) v(rst) v(xdut.vref) v(xdut.vtap) v(xdut.cok) v(p_thold) v(p_tend)
.tran 0.1u {tend} 0 0.5u

.control
run
let thold = v(p_thold)[0]
let tend = v(p_tend)[0]
let tk = thold - 2u

* held between the trips
meas tran t_1v2 when v(vdd)=1.2 rise=1
meas tran held_max_v max v(rst) from=$&t_1v2 to=$&thold
meas tran cok_end find v(xdut.cok) at=$&tk

* rising trip of this run: settled VREF over the divider's closed-switch ratio
meas tran vref_k find v(xdut.vref) at=$&tk
meas tran vtap_k find v(xdut.vtap) at=$&tk
meas tran vdd_k find v(vdd) at=$&tk
let v_rise = vref_k*vdd_k/vtap_k
meas tran t_trip when v(vdd)=$&v_rise rise=1 td=$&thold

* one release after the rail passes the rising trip
let rel = v(rst) - v(vdd)/2
meas tran t_rel when rel=0 rise=1 td=$&t_1v2
let release_us = (t_rel - t_trip)*1e6
let t_after = t_rel + 10u
meas tran rst_after_min_v min v(rst) from=$&t_after to=$&tend

echo "held_max_v = $&held_max_v"
echo "cok_end = $&cok_end"
echo "v_rise = $&v_rise"
echo "release_us = $&release_us"
echo "rst_after_min_v = $&rst_after_min_v"
.endc
.end

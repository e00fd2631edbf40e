Estrix sag bench: the rail sags between the trips while the release delay runs
.include ip/bandgap.spice
.include ip/estrix.spice

* sag to 2.92 V for 150 us, 20-45 us into the release delay
.param tsag = 92u
.param tend = 360u
vsup vsrc 0 pwl(0 0 20u {vdd} {tsag} {vdd} {tsag + 1u} 2.92 {tsag + 150u} 2.92 {tsag + 151u} {vdd} {tend} {vdd})
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* parameter probes
vp_tsag p_tsag 0 {tsag}
vp_tend p_tend 0 {tend}
.save v(vdd) v(rst) v(xdut.good) v(xdut.dok) v(xdut.vref) v(xdut.vtap) v(p_tsag) v(p_tend)
.tran 0.1u {tend} 0 0.5u

.control
run
let tsag = v(p_tsag)[0]
let tend = v(p_tend)[0]
meas tran t_1v2 when v(vdd)=1.2 rise=1

* the delay's start and the sag's place in it
let gh = v(xdut.good) - v(vdd)/2
meas tran t_good when gh=0 rise=1 td=$&t_1v2
let sag_into_delay_us = (tsag - t_good)*1e6

* rising trip of this run: VREF before the sag, k_r while the switch is closed
let tpre = tsag - 1u
meas tran vref_pre find v(xdut.vref) at=$&tpre
let dh = v(xdut.dok) - v(vdd)/2
meas tran t_dok when dh=0 rise=1 td=$&t_1v2
let tk = t_dok + 20u
meas tran vtap_k find v(xdut.vtap) at=$&tk
meas tran vdd_k find v(vdd) at=$&tk
let v_rise = vref_pre*vdd_k/vtap_k
meas tran t_trip when v(vdd)=$&v_rise rise=1

* one release, no reset after it
let rel = v(rst) - v(vdd)/2
meas tran t_rel when rel=0 rise=1 td=$&t_1v2
let release_us = (t_rel - t_trip)*1e6
meas tran v_at_release find v(vdd) at=$&t_rel
let t_after = t_rel + 10u
meas tran rst_after_min_v min v(rst) from=$&t_after to=$&tend

echo "sag_into_delay_us = $&sag_into_delay_us"
echo "v_rise = $&v_rise"
echo "release_us = $&release_us"
echo "v_at_release = $&v_at_release"
echo "rst_after_min_v = $&rst_after_min_v"
.endc
.end

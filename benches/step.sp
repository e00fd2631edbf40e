Estrix step bench: reset asserted after a fast brown-out step
.include ip/bandgap.spice
.include ip/estrix.spice

* 1 us step from {vdd} to 2.6 V at 400 us, after release
.param tstep = 400u
vsup vsrc 0 pwl(0 0 20u {vdd} {tstep} {vdd} {tstep + 1u} 2.6 {tstep + 30u} 2.6)
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* parameter probe
vp_tstep p_tstep 0 {tstep}
.tran 0.1u {tstep + 30u} 0 0.5u

.control
run
let tstep = v(p_tstep)[0]
let tpre = tstep - 1u
meas tran rst_before_v find v(rst) at=$&tpre

* assertion from the step and from the VTAP crossing
meas tran t_assert when v(rst)=0.3 fall=1 td=$&tstep
let err = v(xdut.vtap) - v(xdut.vref)
meas tran t_cross when err=0 fall=1 td=$&tstep
let assert_us = (t_assert - tstep)*1e6
let from_cross_us = (t_assert - t_cross)*1e6
echo "rst_before_v = $&rst_before_v"
echo "assert_us = $&assert_us"
echo "from_cross_us = $&from_cross_us"
.endc
.end

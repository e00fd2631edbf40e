Estrix step bench: reset asserted after a fast brown-out step
.include ip/bandgap.spice
.include ip/estrix.spice
.include benches/released.inc

* released at the operating point at {vdd}, a 1 us step to 2.6 V at 20 us
.param tstep = 20u
vsup vsrc 0 pwl(0 {vdd} {tstep} {vdd} {tstep + 1u} 2.6 {tstep + 30u} 2.6)
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* parameter probe
vp_tstep p_tstep 0 {tstep}
.save v(vdd) v(rst) v(xdut.vref) v(xdut.vtap) v(p_tstep)
.tran 0.1u {tstep + 30u} 0 0.5u

.control
run
let tstep = v(p_tstep)[0]
let tpre = tstep - 1u

* start from the operating point: settled and released
meas tran vref_pre find v(xdut.vref) at=$&tpre
let start_err_pct = 100*abs(v(xdut.vref)[0] - vref_pre)/vref_pre
echo "start_err_pct = $&start_err_pct"
if start_err_pct gt 0.5
  echo "no figures: VREF at t = 0 is off its settled value"
  quit 1
end
if v(rst)[0] lt 0.9*v(vdd)[0]
  echo "no figures: RESET_N is not released at t = 0"
  quit 1
end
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

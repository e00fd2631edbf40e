Estrix glitch bench: longest rail dip below the falling trip that leaves RESET_N released
.include ip/bandgap.spice
.include ip/estrix.spice

* The rail rises to {vdd} in 20 us and RESET_N is released by 300 us. Then
* 24 dips to {vtrip_dip}, 30 us apart, with 10 ns edges and widths at the
* level of 0.2 to 2 us in 0.1 us steps and 2.2 to 3 us in 0.2 us steps. The
* run stops 1 us after RESET_N first falls below 0.3 V; {vtrip} is the
* falling trip at the corner, read from the trip bench, for the depth.
vsup vsrc 0 pwl(0 0 20u {vdd}
+ 300u {vdd} {300u + 10n} {vtrip_dip} {300u + 10n + 0.2u} {vtrip_dip} {300u + 20n + 0.2u} {vdd}
+ 330u {vdd} {330u + 10n} {vtrip_dip} {330u + 10n + 0.3u} {vtrip_dip} {330u + 20n + 0.3u} {vdd}
+ 360u {vdd} {360u + 10n} {vtrip_dip} {360u + 10n + 0.4u} {vtrip_dip} {360u + 20n + 0.4u} {vdd}
+ 390u {vdd} {390u + 10n} {vtrip_dip} {390u + 10n + 0.5u} {vtrip_dip} {390u + 20n + 0.5u} {vdd}
+ 420u {vdd} {420u + 10n} {vtrip_dip} {420u + 10n + 0.6u} {vtrip_dip} {420u + 20n + 0.6u} {vdd}
+ 450u {vdd} {450u + 10n} {vtrip_dip} {450u + 10n + 0.7u} {vtrip_dip} {450u + 20n + 0.7u} {vdd}
+ 480u {vdd} {480u + 10n} {vtrip_dip} {480u + 10n + 0.8u} {vtrip_dip} {480u + 20n + 0.8u} {vdd}
+ 510u {vdd} {510u + 10n} {vtrip_dip} {510u + 10n + 0.9u} {vtrip_dip} {510u + 20n + 0.9u} {vdd}
+ 540u {vdd} {540u + 10n} {vtrip_dip} {540u + 10n + 1u} {vtrip_dip} {540u + 20n + 1u} {vdd}
+ 570u {vdd} {570u + 10n} {vtrip_dip} {570u + 10n + 1.1u} {vtrip_dip} {570u + 20n + 1.1u} {vdd}
+ 600u {vdd} {600u + 10n} {vtrip_dip} {600u + 10n + 1.2u} {vtrip_dip} {600u + 20n + 1.2u} {vdd}
+ 630u {vdd} {630u + 10n} {vtrip_dip} {630u + 10n + 1.3u} {vtrip_dip} {630u + 20n + 1.3u} {vdd}
+ 660u {vdd} {660u + 10n} {vtrip_dip} {660u + 10n + 1.4u} {vtrip_dip} {660u + 20n + 1.4u} {vdd}
+ 690u {vdd} {690u + 10n} {vtrip_dip} {690u + 10n + 1.5u} {vtrip_dip} {690u + 20n + 1.5u} {vdd}
+ 720u {vdd} {720u + 10n} {vtrip_dip} {720u + 10n + 1.6u} {vtrip_dip} {720u + 20n + 1.6u} {vdd}
+ 750u {vdd} {750u + 10n} {vtrip_dip} {750u + 10n + 1.7u} {vtrip_dip} {750u + 20n + 1.7u} {vdd}
+ 780u {vdd} {780u + 10n} {vtrip_dip} {780u + 10n + 1.8u} {vtrip_dip} {780u + 20n + 1.8u} {vdd}
+ 810u {vdd} {810u + 10n} {vtrip_dip} {810u + 10n + 1.9u} {vtrip_dip} {810u + 20n + 1.9u} {vdd}
+ 840u {vdd} {840u + 10n} {vtrip_dip} {840u + 10n + 2u} {vtrip_dip} {840u + 20n + 2u} {vdd}
+ 870u {vdd} {870u + 10n} {vtrip_dip} {870u + 10n + 2.2u} {vtrip_dip} {870u + 20n + 2.2u} {vdd}
+ 900u {vdd} {900u + 10n} {vtrip_dip} {900u + 10n + 2.4u} {vtrip_dip} {900u + 20n + 2.4u} {vdd}
+ 930u {vdd} {930u + 10n} {vtrip_dip} {930u + 10n + 2.6u} {vtrip_dip} {930u + 20n + 2.6u} {vdd}
+ 960u {vdd} {960u + 10n} {vtrip_dip} {960u + 10n + 2.8u} {vtrip_dip} {960u + 20n + 2.8u} {vdd}
+ 990u {vdd} {990u + 10n} {vtrip_dip} {990u + 10n + 3u} {vtrip_dip} {990u + 20n + 3u} {vdd}
+ 1020u {vdd})
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* end of run: 1 us after RESET_N asserts in the dip train
.param ttrain = 300u
cdone done 0 1n
bdone_i 0 done i = 1n*1e6*0.5*(1 + tanh((0.3 - v(rst))/0.02))*u(time - ttrain)

* step pacer, off the circuit, as on the trip bench: a sine of fpace across
* 1 pF while a comparator of the circuit is deciding, so that those edges
* are taken in steps of a fraction of a microsecond. Windows: the main
* comparator within 3 mV of VREF or its second stage between the rails, the
* blanking comparator within 15 mV, VCAP at 0.55-0.72 of the rail, and the
* first 40 us.
.param fpace = 250k
bwin_i 0 win i = 1f*(min(1, near(v(xdut.vtap) - v(xdut.vref), 3m) + mid(v(xdut.xcmp.y)) + near(v(xdut.xdly.cb) - v(xdut.xdly.vt), 15m) + band(v(xdut.vcap)/v(vdd), 0.55, 0.72) + 0.5*(1 + tanh((40u - time)/1u))) - v(win))/1u
cwin win 0 1f
bpace pace 0 v = v(win)*sin(2*pi*fpace*time)
cpace pace 0 1p
.func near(d, w) = 0.5*(1 - tanh((abs(d) - w)/(w/4)))
.func band(x, lo, hi) = 0.25*(1 + tanh((x - lo)/0.005))*(1 + tanh((hi - x)/0.005))
.func mid(y) = 0.25*(1 + tanh((y - 0.05)/5m))*(1 + tanh((v(vdd) - 0.05 - y)/5m))

* parameter probes
vp_ttrain p_ttrain 0 {ttrain}
vp_vtrip p_vtrip 0 {vtrip}
vp_vdip p_vdip 0 {vtrip_dip}

.save v(vdd) v(rst) v(xdut.vref) v(done) v(p_ttrain) v(p_vtrip) v(p_vdip)
.tran 0.1u 1020u 0 0.5u

.control
stop when v(done) > 1
run
let ttrain = v(p_ttrain)[0]
let vtrip = v(p_vtrip)[0]
let vdip = v(p_vdip)[0]
let depth_mv = (vtrip - vdip)*1000
echo "depth_mv = $&depth_mv"

* released before the train, and the lowest rail of the dips
let tpre = ttrain - 1u
meas tran rst_before_v find v(rst) at=$&tpre
meas tran vdd_min_v min v(vdd) from=$&ttrain
echo "rst_before_v = $&rst_before_v"
echo "vdd_min_v = $&vdd_min_v"

* VREF pulled down by the dips' edges, which eats into the comparator's
* overdrive on shallow dips
meas tran vref_before_v find v(xdut.vref) at=$&tpre
meas tran vref_min_v min v(xdut.vref) from=$&ttrain
let vref_drop_mv = (vref_before_v - vref_min_v)*1000
echo "vref_drop_mv = $&vref_drop_mv"

* the dip that asserted: the one started last before RESET_N fell
compose widths_us values 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2 2.2 2.4 2.6 2.8 3
meas tran rst_min_v min v(rst) from=$&ttrain
let asserted = rst_min_v lt 0.3
echo "asserted = $&asserted"
if asserted
  meas tran t_assert when v(rst)=0.3 fall=1 td=$&ttrain
  let dip = floor((t_assert - ttrain)/30u)
  let first_us = widths_us[dip]
  let longest_us = 0
  if dip gt 0
    let longest_us = widths_us[dip - 1]
  end
  let assert_us = (t_assert - ttrain - 30u*dip)*1e6
  echo "first_us = $&first_us"
  echo "assert_us = $&assert_us"
else
  let longest_us = widths_us[length(widths_us) - 1]
end
echo "longest_us = $&longest_us"
.endc
.end

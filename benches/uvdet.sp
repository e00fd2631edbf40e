Estrix uvdet bench: DOK thresholds, Q2's bias and ripple

* slow sweep through the thresholds
* At 0.5 mV/us the comparison lags about 40 mV, so v_det reads that much
* above the static threshold and v_det_fall as much below it.
vr1 r1 0 pwl(0 0 102.3u 2.25 1102.3u 2.75 1150u {vdd} 1200u {vdd} 1250u 2.75 2350u 2.2 2470u 1.0)
rr1 r1 vdd1 1
vam vdd1 vddu 0
xu1 vddu 0 dok1 uvdet
xlp1 dokb1 dok1 vdd1 vdd1 sg13_hv_pmos w=2u l=0.5u
xln1 dokb1 dok1 0 0 sg13_hv_nmos w=1u l=0.5u

* fast start, then 20 periods of 1 MHz square ripple, 300 mVpp
vr2 r2 0 pwl(0 0 20u {vdd})
vsq r2a r2 pulse(0 0.3 60u 10n 10n 0.49u 1u 20)
voff r2a r2b pulse(0 0.15 60u 10n 10n 20u 1 1)
rr2 r2b vdd2 1
xu2 vdd2 0 dok2 uvdet
xlp2 dokb2 dok2 vdd2 vdd2 sg13_hv_pmos w=2u l=0.5u
xln2 dokb2 dok2 0 0 sg13_hv_nmos w=1u l=0.5u

.control
save v(vdd1) v(dok1) i(vam) v(xu1.e) v(xu1.b) v(xu1.r0) v(vdd2) v(dok2)
tran 1u 2.47m 0 5u

* thresholds
let dh = v(dok1) - v(vdd1)/2
meas tran tr when dh=0 rise=last from=100u to=1150u
meas tran tf when dh=0 fall=1 from=1200u
meas tran v_det find v(vdd1) at=$&tr
meas tran v_det_fall find v(vdd1) at=$&tf
let hyst = (v_det - v_det_fall)*1000
echo "hyst_mv = $&hyst"

* Q2 at the threshold and at the rail
let vcb = v(xu1.e) - v(xu1.b)
let vce = v(xu1.e) - v(xu1.r0)
meas tran q2_vcb_v find vcb at=$&tr
meas tran q2_vce_max_v max vce from=1150u to=1200u

* current at the rail
meas tran iq avg i(vam) from=1180u to=1200u
let iqu = iq*1e6
echo "iq_ua = $&iqu"

* default on ramps
meas tran t12 when v(vdd1)=1.2 rise=1
meas tran t22 when v(vdd1)=2.2 rise=1
meas tran dok_low_max_v max v(dok1) from=$&t12 to=$&t22
meas tran t12f when v(vdd2)=1.2 rise=1
meas tran t22f when v(vdd2)=2.2 rise=1
meas tran dok_low_max_fast_v max v(dok2) from=$&t12f to=$&t22f

* ripple
meas tran dok_min_v min v(dok2) from=60u to=80u
meas tran rail_min_v min v(vdd2) from=60u to=80u
.endc
.end

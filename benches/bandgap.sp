Estrix bandgap bench: reference, pre-regulator, sinks, start-up, V_bg_valid
.include ip/bandgap.spice

* Three copies, each on its own rail through 1 Ohm, each sink loaded by a
* diode on the rail as the comparator and the delay load it.

* copy 1: 10 us ramp
vs1 src1 0 pwl(0 0 10u {vdd} 400u {vdd})
rs1 src1 vdd1 1
xbg1 vdd1 0 vref1 ibc1 ibd1 bandgap
xlc1 ibc1 ibc1 vdd1 vdd1 sg13_hv_pmos w=2u l=4u
xld1 ibd1 ibd1 vdd1 vdd1 sg13_hv_pmos w=2u l=4u
cv1 vref1 0 50f

* copy 3: 500 us ramp
vs3 src3 0 pwl(0 0 500u {vdd} 3.5m {vdd})
rs3 src3 vdd3 1
xbg3 vdd3 0 vref3 ibc3 ibd3 bandgap
xlc3 ibc3 ibc3 vdd3 vdd3 sg13_hv_pmos w=2u l=4u
xld3 ibd3 ibd3 vdd3 vdd3 sg13_hv_pmos w=2u l=4u
cv3 vref3 0 50f

* copy 2: 3 ms ramp, ammeters on the sinks
vs2 src2 0 pwl(0 0 3m {vdd} 3.5m {vdd})
rs2 src2 vdd2 1
xbg2 vdd2 0 vref ibc ibd bandgap
vmc vdd2 pc 0
xlc ibc ibc pc pc sg13_hv_pmos w=2u l=4u
vmd vdd2 pd 0
xld ibd ibd pd pd sg13_hv_pmos w=2u l=4u
cv2 vref 0 50f

.tran 0.2u 3.5m 0 5u
.save v(vdd1) v(vref1) v(vref3) v(vdd2) v(vref) v(xbg2.vreg) i(vs2) i(vmc) i(vmd)
.control
run

* settled values and currents at 3.5 ms, copy 2
meas tran vref_set find v(vref) at=3.499m
let vref_v = vref_set
echo vref = $&vref_v
meas tran vreg find v(xbg2.vreg) at=3.499m
meas tran irail find i(vs2) at=3.499m
meas tran icomp find i(vmc) at=3.499m
meas tran idly find i(vmd) at=3.499m
let i_comp_ua = icomp*1e6
let i_dly_ua = idly*1e6
let iq_all_ua = -irail*1e6
let iq_ua = iq_all_ua - i_comp_ua - i_dly_ua
echo i_comp_ua = $&i_comp_ua
echo i_dly_ua = $&i_dly_ua
echo iq_ua = $&iq_ua
echo iq_all_ua = $&iq_all_ua

* last rail at which VREF was 0.5% off, copy 2
let verr = abs(v(vref) - vref_set) - 0.005*vref_set
meas tran t_valid when verr=0 cross=last
meas tran v_bg_valid find v(vdd2) at=t_valid

* VREF 30 us after the 10 us ramp, and its peak
meas tran vref1_40u find v(vref1) at=40u
meas tran vref1_end find v(vref1) at=399u
let vref_startup_err_pct = 100*abs(vref1_40u - vref1_end)/vref1_end
echo vref_startup_err_pct = $&vref_startup_err_pct
meas tran vref_peak max v(vref1) from=0 to=100u

* VREF 30 us after the 500 us ramp
meas tran vref3_530u find v(vref3) at=530u
meas tran vref3_end find v(vref3) at=1m
let vref_startup_500u_err_pct = 100*abs(vref3_530u - vref3_end)/vref3_end
echo vref_startup_500u_err_pct = $&vref_startup_500u_err_pct
.endc
.end

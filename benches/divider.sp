Estrix divider bench: ratios, hysteresis switch and VTAP filter

* rail: {vdd}, then 2.95 V with the switch closed, then a 100 mV step at 80 us
* The switch is closed at 2.95 V, near the rising trip, to give it the Vgs
* that it has when it matters.
vrail rail 0 pwl(0 {vdd} 30u {vdd} 30.1u 2.95 60u 2.95 60.1u {vdd} 80u {vdd} 80.01u {vdd-0.1})
rrail rail vdd 1
vam vdd vddd 0                                ; ammeter of the divider alone

* good: switch open, closed from 30 to 60 us
vcok cokd 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 60u 0 60.01u {vdd})
rcok cokd cok 1k
xdut vddd 0 tap cok divider

* next stage: the comparator, inn at 1.040 V through 10 k, 0.5 uA bias sink
vref refs 0 1.040
rref refs inn 10k
iib ib 0 0.5u
xcmp vdd 0 tap inn ib cmpo comp
xlp cmpob cmpo vdd vdd sg13_hv_pmos w=2u l=0.5u
xln cmpob cmpo 0 0 sg13_hv_nmos w=1u l=0.5u

.control
save v(vdd) v(tap) v(xdut.n1) i(vam) @n.xdut.xmsw.nsg13_hv_nmos[ids]
tran 10n 100u

* ratios, Rh, Ron and leakage
meas tran vdo find v(vdd) at=29u
meas tran vto find v(tap) at=29u
meas tran vno find v(xdut.n1) at=29u
meas tran io find i(vam) at=29u
meas tran iswo find @n.xdut.xmsw.nsg13_hv_nmos[ids] at=29u
meas tran vdc find v(vdd) at=59u
meas tran vtc find v(tap) at=59u
meas tran vnc find v(xdut.n1) at=59u
meas tran iswc find @n.xdut.xmsw.nsg13_hv_nmos[ids] at=59u
let kf = vto/vdo
let kr = vtc/vdc
let rh = vno/(io - iswo)
let ron = vnc/iswc
let ronpct = 100*ron/rh
let leakpct = 100*abs(iswo)/io
let hyst = 1040/kr - 1040/kf
let idiv = io*1e6
let vtf = 1.040/kf
let vtr = 1.040/kr
echo "k_f = $&kf"
echo "k_r = $&kr"
echo "rh_ohm = $&rh"
echo "ron_ohm = $&ron"
echo "ron_rh_pct = $&ronpct"
echo "ileak_pct = $&leakpct"
echo "hyst_mv_at_vref = $&hyst"
echo "idiv_ua = $&idiv"
echo "vtrip_fall_at_vref_v = $&vtf"
echo "vtrip_rise_at_vref_v = $&vtr"

* VTAP filter, 63.2% of the step
meas tran vt0 find v(tap) at=79.9u
meas tran vt1 find v(tap) at=99u
let vtau = vt0 - 0.632*(vt0 - vt1)
meas tran ttau when v(tap)=$&vtau fall=1 from=80u to=99u
let tau = (ttau - 80.005u)*1e6
echo "tau_us = $&tau"
.endc
.end

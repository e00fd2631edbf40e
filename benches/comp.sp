Estrix comp bench: offset, decision time and supply current of the comparator
vrail rail 0 {vdd}
rrail rail vdd 1
vam vdd vddc 0                                ; ammeter of the comp's supply

* VREF and bias stand-ins
vref refs 0 1.040
rref refs inn 10k
iib ib 0 0.5u                                 ; bench sink standing for the bandgap's NMOS

* inp: 0.1 mV/us up and down, then 50 mV/us steps
vin ins 0 pwl(0 1.02 20u 1.02 420u 1.06 440u 1.06 840u 1.02 860u 0.99 880u 0.99
+ 882u 1.09 920u 1.09 922u 0.99 960u 0.99)
rin ins inp 10k
xdut vddc 0 inp inn ib out comp

* next stage: an sg13_hv inverter's gate
xlp outb out vdd vdd sg13_hv_pmos w=2u l=0.5u
xln outb out 0 0 sg13_hv_nmos w=1u l=0.5u

.control
save v(inp) v(inn) v(out) v(vdd) i(vam) v(xdut.x) v(xdut.cs)
save @n.xdut.xmpt1.nsg13_hv_pmos[vds] @n.xdut.xmpt1.nsg13_hv_pmos[vdss]
tran 20n 960u
let vh = v(vdd)[0]/2

* offset and own hysteresis, at the slow crossings
meas tran t_up when v(out)=$&vh rise=1 from=20u to=440u
meas tran t_dn when v(out)=$&vh fall=1 from=440u to=840u
meas tran vin_up find v(inp) at=$&t_up
meas tran vin_dn find v(inp) at=$&t_dn
meas tran vinn find v(inn) at=430u
let vos = ((vin_up + vin_dn)/2 - vinn)*1000
let chys = (vin_up - vin_dn)*1000
echo "vos_mv = $&vos"
echo "chys_mv = $&chys"

* decision time, worse edge
meas tran tcr when v(inp)=v(inn) rise=1 from=870u to=900u
meas tran tor when v(out)=$&vh rise=1 from=870u to=920u
meas tran tcf when v(inp)=v(inn) fall=1 from=910u to=950u
meas tran tof when v(out)=$&vh fall=1 from=910u to=960u
let tdr = (tor - tcr)*1e6
let tdf = (tof - tcf)*1e6
let tdec = tdr
if tdf > tdr
  let tdec = tdf
end
echo "t_dec_rise_us = $&tdr"
echo "t_dec_fall_us = $&tdf"
echo "t_dec_us = $&tdec"

* supply current, worse state
meas tran i1 avg i(vam) from=410u to=420u
meas tran i0 avg i(vam) from=850u to=860u
let iq1 = i1*1e6
let iq0 = i0*1e6
let iq = iq1
if iq0 > iq1
  let iq = iq0
end
echo "iq_hi_ua = $&iq1"
echo "iq_lo_ua = $&iq0"
echo "iq_ua = $&iq"

* tail saturation margin at balance
meas tran vds_t find @n.xdut.xmpt1.nsg13_hv_pmos[vds] at=$&t_up
meas tran vdss_t find @n.xdut.xmpt1.nsg13_hv_pmos[vdss] at=$&t_up
let tsat = (abs(vds_t) - abs(vdss_t))*1000
echo "tail_sat_margin_mv = $&tsat"
.endc
.end

Estrix outdrv bench: RESET_N held on a fast rail ramp, gate tracking, output sink strength
.include ip/outdrv.spice

* rail ramp at 0.33 V/us, in and dok held low
.param tr = {vdd/0.33e6}
vsup vsrc 0 pwl(0 0 {tr} {vdd})
rsrc vsrc vdd 1
rin in 0 10k
rdk dok 0 10k
xdut vdd 0 in dok rst outdrv
rpu vdd rst 100k
cl rst 0 20p

* output sink at Vgs 1.0 V, Vds 0.3 V
* xdc's gate sits at its own 1.0 V supply because in = dok = 0.
vdc1 vdc 0 1.0
vo03 rdc 0 0.3
xdc vdc 0 0 0 rdc outdrv

.tran 5n {tr+2u} 0 20n
.save v(vdd) v(rst) v(xdut.g) i(vo03)

.control
* sink current, operating point
op
let i_sink_ua = -vo03#branch*1e6
echo "i_sink_ua = $&i_sink_ua"

* RESET_N and gate lag on the ramp
run
meas tran t12 when v(vdd)=1.2 rise=1
meas tran t30 when v(vdd)=3.0 rise=1
meas tran m_rst12 find v(rst) at=$&t12
meas tran m_g12 find v(xdut.g) at=$&t12
meas tran m_hold max v(rst) from=$&t12 to=$&t30
meas tran m_peak max v(rst)
let rst_peak_v = m_peak
echo "rst_peak_v = $&rst_peak_v"
let rst_at_1v2 = m_rst12
let gate_lag_mv = (1.2 - m_g12)*1e3
let hold_max_v = m_hold
echo "rst_at_1v2 = $&rst_at_1v2"
echo "hold_max_v = $&hold_max_v"
echo "gate_lag_mv = $&gate_lag_mv"
.endc
.end

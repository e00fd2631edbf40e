Estrix ripple bench: no false reset under square ripple on the rail
* The rail rises to {vdd} in 20 us and carries 300 mV peak-to-peak square
* ripple with 10 ns edges from then on; the part releases under it by 250 us
* and is watched for 22 periods or 120 us, whichever is longer.
.include ip/bandgap.spice
.include ip/estrix.spice

.param tr0 = 250u
.param tend = {tr0 + max(120u, 22/fripple)}
vsup vsrc vmid pwl(0 0 20u {vdd} {tend} {vdd})
vrip1 vmid vm2 pulse(0 0.15 20u 10n 10n 1 2)
vrip2 vm2 0 pulse(0 -0.3 {20u + 0.5/fripple} 10n 10n {0.5/fripple - 10n} {1/fripple})
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p
* parameter probes: the control block reads the times from these nodes
vp_tr0 p_tr0 0 {tr0}
vp_tend p_tend 0 {tend}
* Every 10 ns edge kicks the circuit's small capacitors, and chgtol 1e-16 then
* takes about 150 steps a period; the usual 1e-14 halves that and moves
* RESET_N by under 1 mV at 1 MHz
.option chgtol=1e-14

* step pacer, off the circuit, as in the trip bench: a 250 kHz sine across
* 1 pF while the blanking comparator decides, while the deglitch filter's f
* or VCAP crosses a Schmitt threshold, and in the first 40 us; with 1 fF on
* every node from the project's options. Without them a few runs stopped at
* the end of blanking.
.param fpace = 250k
bwin_i 0 win i = 1f*(min(1, near(v(xdut.xdly.cb) - v(xdut.xdly.vt), 15m) + band(v(xdut.xdly.f)/v(vdd), 0.2, 0.8) + band(v(xdut.vcap)/v(vdd), 0.55, 0.72) + 0.5*(1 + tanh((40u - time)/1u))) - v(win))/1u
cwin win 0 1f
bpace pace 0 v = v(win)*sin(2*pi*fpace*time)
cpace pace 0 1p
.func near(d, w) = 0.5*(1 - tanh((abs(d) - w)/(w/4)))
.func band(x, lo, hi) = 0.25*(1 + tanh((x - lo)/0.005))*(1 + tanh((hi - x)/0.005))
* gmin 1e-10 (70 pA across a junction at 0.7 V, far under any bias here):
* with it the end of blanking no longer stops ngspice in any run
.option gmin=1e-10
.save v(rst) v(xdut.vcap) v(p_tr0) v(p_tend)
.tran 5n {tend} 0 0.25u

.control
run
let tr0 = v(p_tr0)[0]
let tend = v(p_tend)[0]
let tpre = tr0 - 1u
meas tran rst_before_v find v(rst) at=$&tpre
meas tran vcap_before_v find v(xdut.vcap) at=$&tpre
meas tran rst_min_v min v(rst) from=$&tr0 to=$&tend
meas tran vcap_min_v min v(xdut.vcap) from=$&tr0 to=$&tend
echo "rst_before_v = $&rst_before_v"
echo "rst_min_v = $&rst_min_v"
echo "vcap_before_v = $&vcap_before_v"
echo "vcap_min_v = $&vcap_min_v"
.endc
.end

Estrix ripple bench: no false reset under square ripple on the rail
* The run starts released from the DC operating point at {vdd} (the DC sweep
* row bandgap_one_state shows it to be the only one from a 2.2 V rail up;
* the control block checks VREF and RESET_N at t = 0). After 10 us the rail carries 300 mV
* peak-to-peak square ripple with 10 ns edges, watched for 22 periods or
* 100 us, whichever is longer. At 1 MHz the lowest RESET_N and VCAP over the
* first 100 us equal those over the next 100 us within 6 uV, and VREF's mean
* within 1 uV, at six corner and temperature pairs (doc/design-notes.md,
* "Ripple bench: its window"). The power-up under ripple is the ripup
* bench's.
.include ip/bandgap.spice
.include ip/estrix.spice
.include benches/released.inc

.param tr0 = 10u
.param tend = {tr0 + max(100u, 22/fripple)}
vsup vsrc vmid pwl(0 {vdd} {tend} {vdd})
vrip1 vmid vm2 pulse(0 0.15 {tr0} 10n 10n 1 2)
vrip2 vm2 0 pulse(0 -0.3 {tr0 + 0.5/fripple} 10n 10n {0.5/fripple - 10n} {1/fripple})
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
* 1 pF while the deglitch filter's f or VCAP crosses a Schmitt threshold;
* with 1 fF on every node from the project's options
.param fpace = 250k
bwin_i 0 win i = 1f*(min(1, band(v(xdut.xdly.f)/v(vdd), 0.2, 0.8) + band(v(xdut.vcap)/v(vdd), 0.55, 0.72)) - v(win))/1u
cwin win 0 1f
bpace pace 0 v = v(win)*sin(2*pi*fpace*time)
cpace pace 0 1p
.func band(x, lo, hi) = 0.25*(1 + tanh((x - lo)/0.005))*(1 + tanh((hi - x)/0.005))
.save v(vdd) v(rst) v(xdut.vref) v(xdut.vcap) v(p_tr0) v(p_tend)
.tran 5n {tend} 0 0.25u

.control
run
let tr0 = v(p_tr0)[0]
let tend = v(p_tend)[0]
let tpre = tr0 - 1u

* start from the operating point: settled and released
let vref0 = v(xdut.vref)[0]
let rst0 = v(rst)[0]
let vdd0 = v(vdd)[0]
meas tran vref_pre find v(xdut.vref) at=$&tpre
let start_err_pct = 100*abs(vref0 - vref_pre)/vref_pre
echo "start_err_pct = $&start_err_pct"
if start_err_pct gt 0.5
  echo "no figures: VREF at t = 0 is off its settled value"
  quit 1
end
if rst0 lt 0.9*vdd0
  echo "no figures: RESET_N is not released at t = 0"
  quit 1
end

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

Estrix trip bench: falling trip and hysteresis on a slow rail sweep
.include ip/bandgap.spice
.include ip/estrix.spice

.param vtop = 2.96
.param rate = 500
.param tsw = {350u + (vdd - vtop)/5000}
.param rise = 1

* rail: up in 20 us, held until released, down at 5 V/ms to just above the
* trip window, then swept at 0.5 V/ms; the sweep turns 40 us after RESET_N
* asserts, so a run spends its time near its own trips
vsup vsrc vmid pwl(0 0 20u {vdd} 350u {vdd} {tsw} {vtop})
bsweep vmid 0 v = v(sweep)
rsrc vsrc vdd 1
xdut vdd 0 rst estrix
rpu vdd rst 100k
cl rst 0 20p

* sweep integrator: falls at rate, turns once turn passes 1 V
csweep sweep 0 1n
bsweep_i 0 sweep i = 1n*rate*tanh(20*(v(turn) - 1))*u(time - tsw)

* turn-round timer: 1 V per 40 us of asserted RESET_N in the sweep
cturn turn 0 1n
bturn_i 0 turn i = 1n*2.5e4*0.5*(1 + tanh((0.3 - v(rst))/0.02))*u(time - tsw)

* end of run: 10 us after COK is high again past the turn, or with rise = 0
* (falling trip only) 20 us after RESET_N asserts
cdone done 0 1n
bdone_i 0 done i = 1n*1e5*(rise*u(v(turn) - 1.5)*0.5*(1 + tanh((v(xdut.cok) - 1.4)/0.05)) + (1 - rise)*u(v(turn) - 0.25))

* step pacer, off the circuit: a sine of fpace across 1 pF while a
* comparator of the circuit is deciding, so that those edges are taken in
* steps of a fraction of a microsecond; a 1 us step across them stops
* ngspice. Windows: the main comparator within 3 mV of VREF or its second
* stage between the rails, the blanking comparator within 15 mV, VCAP at
* 0.55-0.72 of the rail (the Schmitt's upper threshold), and the first 40 us.
* A 1 us lag keeps the window from switching within one Newton solve.
.param fpace = 250k
bwin_i 0 win i = 1f*(min(1, near(v(xdut.vtap) - v(xdut.vref), 3m) + mid(v(xdut.xcmp.y)) + near(v(xdut.xdly.cb) - v(xdut.xdly.vt), 15m) + band(v(xdut.vcap)/v(vdd), 0.55, 0.72) + 0.5*(1 + tanh((40u - time)/1u))) - v(win))/1u
cwin win 0 1f
bpace pace 0 v = v(win)*sin(2*pi*fpace*time)
cpace pace 0 1p
.func near(d, w) = 0.5*(1 - tanh((abs(d) - w)/(w/4)))
.func band(x, lo, hi) = 0.25*(1 + tanh((x - lo)/0.005))*(1 + tanh((hi - x)/0.005))
.func mid(y) = 0.25*(1 + tanh((y - 0.05)/5m))*(1 + tanh((v(vdd) - 0.05 - y)/5m))

vp_tsw p_tsw 0 {tsw}
vp_rise p_rise 0 {rise}

* 1 fF from every node to ground, less than any drawn node carries: without
* it a few runs in a hundred stop at a comparator's decision even when paced
.option cshunt=1e-15
.save v(vdd) v(rst) v(xdut.cok) v(xdut.dok) v(turn) v(done) v(p_tsw) v(p_rise)
.tran 0.5u 3.5m 0 1u

.control
stop when v(done) > 1
run
let tsw = v(p_tsw)[0]
let full = v(p_rise)[0]
meas tran t_fall when v(rst)=0.3 fall=1 td=$&tsw
meas tran fall_v find v(vdd) at=$&t_fall
meas tran t_cokf when v(xdut.cok)=1.4 fall=1 td=$&tsw
meas tran v_cok_fall find v(vdd) at=$&t_cokf
echo "fall_v = $&fall_v"
echo "v_cok_fall = $&v_cok_fall"
if full
  meas tran t_turn when v(turn)=1 rise=1
  meas tran t_rise when v(xdut.cok)=1.4 rise=1 td=$&t_turn
  meas tran rise_v find v(vdd) at=$&t_rise
  meas tran dok_min min v(xdut.dok) from=$&tsw to=$&t_rise
  let hyst_mv = (rise_v - fall_v)*1000
  echo "rise_v = $&rise_v"
  echo "hyst_mv = $&hyst_mv"
else
  meas tran dok_min min v(xdut.dok) from=$&tsw
end
let dok_fell = dok_min lt 1.0
echo "dok_fell = $&dok_fell"
if dok_fell
  meas tran t_dokf when v(xdut.dok)=1.4 fall=1 td=$&tsw
  meas tran v_dok_fall find v(vdd) at=$&t_dokf
  echo "v_dok_fall = $&v_dok_fall"
end
.endc
.end

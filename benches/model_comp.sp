Estrix model bench: comparator thresholds and input noise at the falling trip
* The model bench's decks run on Sparse 1.3, not the project's KLU: ngspice
* runs noise analyses on Sparse 1.3 only, and under KLU the comparator's
* mismatch deck met singular matrices on its operating points
.option sparse

* The model bench gives the rail, VREF and the bias current that the bandgap
* deck found at the same corner, and slope, the rate of VTAP on the trip
* bench's sweep (V/s).
.param vrail = 2.85
.param vref = 1.04
.param ibias = 0.5u
.param slope = 182
.param tramp = {9m/slope}

vcc scc 0 {vrail}
rcc scc vdd 1
vref refs 0 {vref}
rref refs inn 1k
vin inp inn dc 0 ac 1 pwl(0 3m {tramp} -6m)
iib ib 0 {ibias}
xcmp vdd 0 inp inn ib out comp

* next stage: the delay's NAND gates on COK
xlp outb out vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xln outb out 0 0 sg13_hv_nmos w=0.5u l=0.5u

.tran 20n {tramp} 0 100n
.control
op
let vh = v(vdd)/2
set vhalf = "$&vh"

* static thresholds: falling from above, rising from below
dc vin 6m -6m -10u
meas dc vos_fall when v(out)=$vhalf fall=1
let vos_fall_mv = vos_fall*1000
echo "vos_fall_mv = $&vos_fall_mv"
set vfall = "$&vos_fall"
dc vin -6m 6m 10u
meas dc vos_rise when v(out)=$vhalf rise=1
let vos_rise_mv = vos_rise*1000
echo "vos_rise_mv = $&vos_rise_mv"

* falling threshold on the trip bench's ramp: the overdrive that the
* decision takes at that rate
run
meas tran t_fall when v(out)=$vhalf fall=1
let vdiff = v(inp) - v(inn)
meas tran vos_ramp find vdiff at=$&t_fall
let vos_ramp_mv = vos_ramp*1000
echo "vos_ramp_mv = $&vos_ramp_mv"

* input-referred noise of the first stage, at the static falling threshold
alter vin dc = $vfall
noise v(xcmp.x) vin dec 10 1 100meg
setplot previous
wrdata model_noise_comp.data inoise_spectrum
.endc
.end

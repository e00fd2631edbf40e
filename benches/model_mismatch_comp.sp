Estrix model bench: mismatch samples of the comparator's falling threshold
* The model bench's decks run on Sparse 1.3, not the project's KLU: ngspice
* runs noise analyses on Sparse 1.3 only, and under KLU the comparator's
* mismatch deck met singular matrices on its operating points
.option sparse

* The model bench repeats every line that holds @ once for each sample, @
* standing for the sample's number. The copies share the rail, VREF and the
* input; each draws its own mismatch.
.param vrail = 2.85
.param vref = 1.04
.param ibias = 0.5u

vcc scc 0 {vrail}
rcc scc vdd 1
vref refs 0 {vref}
rref refs inn 1k
vin inp inn dc 0

iib@ ib@ 0 {ibias}
xcmp@ vdd 0 inp inn ib@ out@ comp
xlp@ outb@ out@ vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xln@ outb@ out@ 0 0 sg13_hv_nmos w=0.5u l=0.5u

.control
op
let vh = v(vdd)/2
set vhalf = "$&vh"
dc vin 12m -12m -80u
meas dc vos_@ when v(out@)=$vhalf fall=1
let vos_fall_mv_@ = vos_@*1000
echo "vos_fall_mv_@ = $&vos_fall_mv_@"
.endc
.end

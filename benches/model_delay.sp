Estrix model bench: deglitch time of the delay block
* The model bench's decks run on Sparse 1.3, not the project's KLU: ngspice
* runs noise analyses on Sparse 1.3 only, and under KLU the comparator's
* mismatch deck met singular matrices on its operating points
.option sparse

* The model bench gives the rail and the delay's bias current from the
* bandgap deck. The operating point is the released state (cb and VCAP at
* the rail), so COK can fall at 1 us.
.param vrail = 2.85
.param ibias = 0.2u

vsup ssup 0 {vrail}
rsup ssup vdd 1
vdk dok 0 {vrail}
vck csrc 0 pwl(0 {vrail} 1u {vrail} 1.01u 0)
rck csrc cok 10k
iib ib 0 {ibias}
xdly vdd 0 cok dok ib vcap good delay
cgood good 0 20f
xsch vdd 0 vcap rel schmitt

.tran 5n 4u 0 20n
.control
run
let vh = v(vdd)[0]/2
set vhalf = "$&vh"
meas tran t_cok when v(cok)=$vhalf fall=1
meas tran t_good when v(good)=$vhalf fall=1
let t_dg_us = (t_good - t_cok)*1e6
echo "t_dg_us = $&t_dg_us"
.endc
.end

Estrix bgcore bench: PTAT gain of the npn banks and core resistors

* Two copies of the core on bench currents. I0 is the branch current of the
* closed bandgap at the typical corner, kept at every corner because the
* figure is a ratio.
* copy a: the design point, Q1 at 4 I0, R1 with Q2 and R2 with Q3 at I0
* copy b: every branch at 2 I0, so Q1 has Q3's current density
.param i0 = 1.05u
ia1 0 caa {4*i0}
ia2 0 cba {i0}
ia3 0 vrua {i0}
xcorea 0 caa cba vrua taila daa dba bgcore

ib1 0 cab {2*i0}
ib2 0 cbb {2*i0}
ib3 0 vrub {2*i0}
xcoreb 0 cab cbb vrub tailb dab dbb bgcore

* input pairs at their tail current, drains at their level in the bandgap
vs vdd 0 {vdd}
ita vdd taila 0.5u
itb vdd tailb 0.5u
vdaa daa 0 0.84
vdba dba 0 0.84
vdab dab 0 0.84
vdbb dbb 0 0.84

.control
op
let i0 = @ia2[dc]

* q2 and q3 are inside the cell, so each drop is taken from port voltages.
* I0 R2: Q3 at I0 against Q1 at 2 I0, equal densities
* I0 R1: doubling I2 less doubling Q1's current, each diode giving n VT ln 2
let r2drop = v(vrua) - v(cab)
let r1drop = (v(cbb) - v(cba)) - (v(caa) - v(cab))
let dvbe = r1drop - (v(cba) - v(caa))
let nvt = (v(caa) - v(cab))/ln(2)

* PTAT gain (R2/R1) dVbe / n VT against 33/8 ln 60 of the schematic's counts
let r2_r1 = r2drop/r1drop
let ptat_gain = r2_r1*dvbe/nvt
let ptat_err_pct = 100*(ptat_gain/(33/8*ln(60)) - 1)
let dvbe_mv = 1000*dvbe
let nvt_mv = 1000*nvt
let r1_kohm = r1drop/i0/1000
let r2_kohm = r2drop/i0/1000

* Every input is checked, so a failed operating point prints no figure.
if (nvt gt 15m) & (nvt lt 45m) & (r1drop gt 10m) & (r2drop gt 40m) & (dvbe gt 40m)
  echo "dvbe_mv = $&dvbe_mv"
  echo "nvt_mv = $&nvt_mv"
  echo "r1_kohm = $&r1_kohm"
  echo "r2_kohm = $&r2_kohm"
  echo "r2_r1 = $&r2_r1"
  echo "ptat_gain = $&ptat_gain"
  echo "ptat_err_pct = $&ptat_err_pct"
else
  echo "bgcore bench: operating point out of range, no figures"
end
.endc
.end

* Estrix started and released: the first guess of the DC operating point
* Benches that start from the operating point at {vdd} include this. The
* guess only steers the operating point towards the started bandgap and the
* released output; each bench checks at t = 0 that VREF has settled there
* and that RESET_N is released.
.nodeset v(xdut.vref)=1.04 v(xdut.xbg.vru)=1.04 v(xdut.xbg.vreg)=2.15 v(xdut.xbg.vg)=1.2
+ v(xdut.xbg.kick)=2.1 v(xdut.xbg.nbias)=0.65 v(xdut.xbg.tail)=1.3 v(xdut.xbg.ca)=0.61
+ v(xdut.xbg.cb)=0.61 v(xdut.vcap)={vdd} v(xdut.rel)={vdd} v(xdut.good)={vdd}
+ v(xdut.cok)={vdd} v(xdut.dok)={vdd} v(rst)={vdd}

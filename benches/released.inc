* Estrix started and released: the first guess of the DC operating point
* Benches that start from the operating point at {vdd} include this. The
* guess only steers the operating point towards the started bandgap and the
* released output; each bench checks at t = 0 that VREF has settled there
* and that RESET_N is released.

* bandgap
.nodeset v(xdut.vref)=1.04 v(xdut.xbg.vru)=1.04 v(xdut.xbg.vreg)=2.15

* logic at its rails: rail good, blanking over, VCAP full, released
.nodeset v(xdut.cok)={vdd} v(xdut.dok)={vdd} v(xdut.good)={vdd} v(xdut.vcap)={vdd}
+ v(xdut.rel)={vdd} v(rst)={vdd} v(xdut.xcmp.y)=0 v(xdut.xdly.dokb)=0
+ v(xdut.xdly.cb)={vdd} v(xdut.xdly.bgp)={vdd} v(xdut.xdly.bgb)=0 v(xdut.xdly.bgok)={vdd}
+ v(xdut.xdly.nd)=0 v(xdut.xdly.ga)={vdd} v(xdut.xdly.f)={vdd} v(xdut.xdly.gdn)=0
+ v(xdut.xdly.gd)={vdd} v(xdut.xdly.q)=0 v(xdut.xdly.qb)={vdd} v(xdut.xdly.x)=0
+ v(xdut.xsch.y)=0 v(xdut.xout.g)=0

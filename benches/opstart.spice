* opstart: where the operating point of the whole macro (instance xdut) starts
* the gigaohm inputs and their drivers at 0.389 vdd; the OTA's nodes near where they settle, so
* the operating point of its high-gain loops converges (doc/failures.md, 25)
.nodeset v(xdut.xch.inn)={0.389*vdd} v(xdut.xch.inp)={0.389*vdd} v(xdut.mid)={0.389*vdd} v(out)={0.389*vdd} v(vref)={0.389*vdd}
.nodeset v(xdut.xch.xota.cs)={0.389*vdd+0.5} v(xdut.xch.xota.x1)={0.389*vdd+0.3} v(xdut.xch.xota.x2)={0.389*vdd+0.3} v(xdut.xch.xota.vc)={0.389*vdd-0.1}
.nodeset v(xdut.xch.xota.d1)=0.46 v(xdut.xch.o1)=0.46 v(xdut.cn)=0.35 v(xdut.xch.xota.c1)=0.35 v(xdut.xch.xota.g5l)=1.0 v(xdut.xch.xota.g5r)=1.0

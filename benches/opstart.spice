* opstart: where the operating point of the whole macro (instance xdut) starts
* the gigaohm inputs and their drivers at 0.389 vdd; each OTA's nodes near where they settle, so
* the operating point of its high-gain loops converges (doc/failures.md, 25)
.nodeset v(xdut.mid)={0.389*vdd} v(vref)={0.389*vdd}
.nodeset v(xdut.xch1.inn)={0.389*vdd} v(xdut.xch1.inp)={0.389*vdd} v(out1)={0.389*vdd}
.nodeset v(xdut.xch1.xota.cs)={0.389*vdd+0.5} v(xdut.xch1.xota.x1)={0.389*vdd+0.3} v(xdut.xch1.xota.x2)={0.389*vdd+0.3} v(xdut.xch1.xota.vc)={0.389*vdd-0.1}
.nodeset v(xdut.xch1.xota.d1)=0.46 v(xdut.xch1.o1)=0.46 v(xdut.cn1)=0.35 v(xdut.xch1.xota.c1)=0.35 v(xdut.xch1.xota.g5l)=1.0 v(xdut.xch1.xota.g5r)=1.0
.nodeset v(xdut.xch2.inn)={0.389*vdd} v(xdut.xch2.inp)={0.389*vdd} v(out2)={0.389*vdd}
.nodeset v(xdut.xch2.xota.cs)={0.389*vdd+0.5} v(xdut.xch2.xota.x1)={0.389*vdd+0.3} v(xdut.xch2.xota.x2)={0.389*vdd+0.3} v(xdut.xch2.xota.vc)={0.389*vdd-0.1}
.nodeset v(xdut.xch2.xota.d1)=0.46 v(xdut.xch2.o1)=0.46 v(xdut.cn2)=0.35 v(xdut.xch2.xota.c1)=0.35 v(xdut.xch2.xota.g5l)=1.0 v(xdut.xch2.xota.g5r)=1.0
.nodeset v(xdut.rr1)={0.389*vdd} v(xdut.rr2)={0.389*vdd}
* the restore followers' input copy of VREF
.nodeset v(xdut.xovr1.vrf)={0.389*vdd} v(xdut.xovr2.vrf)={0.389*vdd}

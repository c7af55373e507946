* nodes of every npn13G2 that the vce benches map, and the outputs
.save v(vcc) v(inp) v(inn) v(outp) v(outn)
.save v(xdut.xbias.qa) v(xdut.xbias.qb) v(xdut.xbias.eb) v(xdut.xbias.q3) v(xdut.xbias.cv) v(xdut.vbase)
.save v(xdut.xbias.ev) v(xdut.xbias.dd) v(xdut.dump)
.save v(xdut.q1cp) v(xdut.inp_cell) v(xdut.q1cn) v(xdut.inn_cell) v(xdut.ve) v(xdut.xstage1.yd)
.save v(xdut.xstage1.ey) v(xdut.c1n) v(xdut.c1p)
.save v(xdut.c2n) v(xdut.xstage2.e2) v(xdut.c2p)
.save v(xdut.xstage3.c3n) v(xdut.xstage3.b3p) v(xdut.xstage3.e3p) v(xdut.xstage3.c3p) v(xdut.xstage3.b3n)
.save v(xdut.xstage3.e3n) v(xdut.xstage3.kp) v(xdut.xstage3.kn)

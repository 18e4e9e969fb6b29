* div2 from M high and its slave low, with the clock low. From this state M rises after
* the second clock rise at tt, ss_hot, ss_cold and ff_cold, which the prbs measurement
* counts as clock edge 0 and checks.
.ic v(xdut.mp)={vdd-0.25} v(xdut.mn)={vdd-0.55}
.ic v(xdut.sp)={vdd-0.55} v(xdut.sn)={vdd-0.25}

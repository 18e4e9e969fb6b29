* div2 from M high and its slave low, with the clock low. Both latches then drift towards
* that state while the clock is held, and the second clock rise sets M high, so M rises
* after even clock edges at every corner.
.ic v(xdut.mp)={vdd-0.25} v(xdut.mn)={vdd-0.55}
.ic v(xdut.xdiv.sp)={vdd-0.55} v(xdut.xdiv.sn)={vdd-0.25}

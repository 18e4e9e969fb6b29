* div2 from its master high and its slave low, with the clock low. From this state M rises after
* the second clock rise at tt, ss_hot, ss_cold and ff_cold, which the prbs measurement
* counts as clock edge 0 and checks. The slave starts at its own levels, because a state far
* from them kicks the bias lines, which the held benches of the trim then wait out. The levels
* are those of a held state at tt: the master at 1.14 and 0.72 V, the slave at 1.15 and 0.78 V.
.ic v(xdut.xdiv.xp)={vdd-0.05} v(xdut.xdiv.xn)={vdd-0.5}
.ic v(xdut.sp)={vdd-0.45} v(xdut.sn)={vdd-0.05}

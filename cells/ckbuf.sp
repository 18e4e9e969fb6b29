* CML clock buffer
.subckt ckbuf VDD VSS INP INN OUTP OUTN VBN TOP LP LN
+ itail=3m shift=0.15 swing=0.4 rcoil=12.5 wpair=72u ngpair=16
.param rload={swing/itail - rcoil}
.param wload={max(2u, itail/1m*2u)}
.param lload={(rload - 70e-6/wload)*(wload + 0.006u)/260}
.param rlevel={shift/itail}
.param wlevel={max(2u, itail/1m*2u)}
.param llevel={(rlevel - 70e-6/wlevel)*(wlevel + 0.006u)/260}
.param wtail={16u*itail/100u}

* level shift
xrtop VDD TOP VSS rppd w={wlevel} l={llevel}  $ shift over the whole tail current

* loads
* The loads are rppd, which moves by 10% over the corners where rsil moves from 0.79 to
* 1.40 times. A clock's swing sets no eye, and its edges and levels then hold at every corner.
xrp LP OUTP VSS rppd w={wload} l={lload}  $ swing/itail less the series R of its coil
xrn LN OUTN VSS rppd w={wload} l={lload}  $ swing/itail less the series R of its coil

* switching pair
xmp OUTN INP TAIL VSS sg13_lv_nmos w={wpair} l=0.13u ng={ngpair}  $ sized per instance in the top level
xmn OUTP INN TAIL VSS sg13_lv_nmos w={wpair} l=0.13u ng={ngpair}  $ sized per instance in the top level

* tail
xmt TAIL VBN VSS VSS sg13_lv_nmos w={wtail} l=0.5u ng={wtail/2u}  $ unit mirror

* wire loads
xcwp OUTP VSS cparasitic c=10f  $ output route
xcwn OUTN VSS cparasitic c=10f  $ output route
xcwt TAIL VSS cparasitic c=5f  $ short tail node
.ends ckbuf

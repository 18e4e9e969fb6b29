* CML clock buffer
.subckt ckbuf VDD VSS INP INN OUTP OUTN VBN TOP LP LN
+ itail=3m shift=0.15 swing=0.4 rcoil=12.5 wpair=72u ngpair=16
.param rload={swing/itail - rcoil}
.param rlevel={shift/itail}
.param wload={max(1u, itail/1.5m*1u)}
.param lload={(rload - 9e-6/wload)*(wload + 0.01u)/7}
.param wlevel={max(2u, itail/1m*2u)}
.param llevel={(rlevel - 70e-6/wlevel)*(wlevel + 0.006u)/260}
.param wtail={16u*itail/100u}

* level shift
xrtop VDD TOP VSS rppd w={wlevel} l={llevel}  $ shift over the whole tail current

* loads
xrp LP OUTP VSS rsil w={wload} l={lload}  $ 133 ohm less 12.5 ohm of its 2.1 nH coil at the defaults
xrn LN OUTN VSS rsil w={wload} l={lload}  $ 133 ohm less 12.5 ohm of its 2.1 nH coil at the defaults

* switching pair
xmp OUTN INP TAIL VSS sg13_lv_nmos w={wpair} l=0.13u ng={ngpair}  $ 42 uA/um at the defaults
xmn OUTP INN TAIL VSS sg13_lv_nmos w={wpair} l=0.13u ng={ngpair}  $ 42 uA/um at the defaults

* tail
xmt TAIL VBN VSS VSS sg13_lv_nmos w={wtail} l=0.5u ng={wtail/2u}  $ unit mirror

* wire loads
xcwp OUTP VSS cparasitic c=10f  $ output route
xcwn OUTN VSS cparasitic c=10f  $ output route
xcwt TAIL VSS cparasitic c=5f  $ short tail node
.ends ckbuf

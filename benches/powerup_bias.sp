* Bias start-up from a supply ramp
.include ../cells/bias.sp

* supply ramp, 1 ns, and the reference current with it
vdd VDD 0 pwl(0 0 0.1n 0 1.1n {vdd})
vsup SUP 0 pwl(0 0 0.1n 0 1.1n {vdd})
iref SUP IREF pwl(0 0 0.1n 0 1.1n 100u)

* swing code 100, then 111 at 500 ns and 000 at 600 ns
vsw2 SW2 0 pwl(0 0 0.1n 0 1.1n {vdd} 600n {vdd} 600.1n 0)
vsw1 SW1 0 pwl(0 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0)
vsw0 SW0 0 pwl(0 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0)

xbias VDD 0 IREF SW0 SW1 SW2 VBN VBNS VBNL bias

* tail gates of the macro, 26.1 mA at 6.25 uA/um on VBN, the selector's 1280 um on VBNL and
* 9 mA at 25 uA/um on VBNS
xtails SUP VBN 0 0 sg13_lv_nmos w=4176u l=0.5u ng=2088
xseltail SUP VBNL 0 0 sg13_lv_nmos w=1280u l=0.5u ng=640
xouttail SUP VBNS 0 0 sg13_lv_nmos w=360u l=0.5u ng=180

.control
save v(vbn) v(vbns) i(vdd) @n.xbias.xdout.nsg13_lv_nmos[ids]
tran 0.1n 700n
meas tran vbn_end find v(vbn) at=495n
meas tran vbns_end find v(vbns) at=495n

* last time outside the 0.5% band
let early = time lt 495n
let vbn_out = abs(v(vbn) - vbn_end) gt 0.005*vbn_end
let vbns_out = abs(v(vbns) - vbns_end) gt 0.005*vbns_end
let vbn_settle_ns = 1e9*vecmax(time*vbn_out*early)
let vbns_settle_ns = 1e9*vecmax(time*vbns_out*early)

* VBNS current per code, as a fraction of IREF
meas tran i100 find @n.xbias.xdout.nsg13_lv_nmos[ids] at=495n
meas tran i111 find @n.xbias.xdout.nsg13_lv_nmos[ids] at=595n
meas tran i000 find @n.xbias.xdout.nsg13_lv_nmos[ids] at=695n
meas tran idd find i(vdd) at=495n
let ratio_100 = i100/100u
let ratio_111 = i111/100u
let ratio_000 = i000/100u
let bias_ua = -1e6*idd
print vbn_end vbns_end vbn_settle_ns vbns_settle_ns ratio_000 ratio_100 ratio_111 bias_ua
.endc
.end

* div2 probe: whole macro, data held, clock held low (the master holding)
* Prints, 2.9 ns after the operating point, the clock levels at div2's clock pairs, the master's
* tail node, the overdrive (VGS less the model's threshold) and current of the master's off clock
* device, the currents of its on clock device, data pair and cross pair, and the master's own
* outputs XP - XN. Then a differential current into XP and XN is swept from 2 mA aiding the held
* state to 3 mA against it, 0.25 mA a nanosecond, and the current at which XP - XN last falls
* through zero is the hold margin: near zero or negative where the master no longer holds.
.include ../cells/bayside_mux.sp

* supply, reference and codes
vvdd vdd 0 {vdd}
vvss vss 0 0
vdata vdata 0 {vdd}
iref vdd iref 100u
vsw0 sw0 0 0
vsw1 sw1 0 0
vsw2 sw2 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* clock held low through 50 ohm
vckp ckp_src vdata -0.25
vckn ckn_src vdata 0
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* data held, D0 high and D1 low
vd0p d0p_src 0 {vdd}
vd0n d0n_src 0 {vdd-0.3}
vd1p d1p_src 0 {vdd-0.3}
vd1n d1n_src 0 {vdd}
rd0p d0p_src d0p 50
rd0n d0n_src d0n 50
rd1p d1p_src d1p 50
rd1n d1n_src d1n 50

* macro, line and divided-clock load
xdut vdd vss ckp ckn d0p d0n d1p d1n outp outn iref sw0 sw1 sw2 t0 t1 t2 t3 t4 dckp dckn bayside_mux
rlinep outp vdd 50
rlinen outn vdd 50
cloadp outp 0 200f
cloadn outn 0 200f
cdckp dckp 0 50f
cdckn dckn 0 50f

* current out of the master's XP and into XN, against its held state: 0 to 3 ns, then to
* -2 mA (aiding) by 5 ns, then to +3 mA by 25 ns, 0.25 mA a nanosecond
imarg xdut.xdiv.xp xdut.xdiv.xn pwl(0 0 3n 0 5n -2m 25n 3m)

* M high and the slave low
.include divider_phase.inc

.option method=gear reltol=1e-4
.save v(xdut.xdiv.xp) v(xdut.xdiv.xn) v(xdut.cip) v(xdut.cin) v(xdut.xdiv.tm)
.save @n.xdut.xdiv.xmcp.nsg13_lv_nmos[ids] @n.xdut.xdiv.xmcn.nsg13_lv_nmos[ids]
.save @n.xdut.xdiv.xmdp.nsg13_lv_nmos[ids] @n.xdut.xdiv.xmdn.nsg13_lv_nmos[ids]
.save @n.xdut.xdiv.xmxp.nsg13_lv_nmos[ids] @n.xdut.xdiv.xmxn.nsg13_lv_nmos[ids]
.save @n.xdut.xdiv.xmcp.nsg13_lv_nmos[vth]
.control
tran 10p 25n
let m = v(xdut.xdiv.xp) - v(xdut.xdiv.xn)
let ov = v(xdut.cip) - v(xdut.xdiv.tm) - @n.xdut.xdiv.xmcp.nsg13_lv_nmos[vth]
meas tran m_at find m at=2.9n
meas tran ck_low_v find v(xdut.cip) at=2.9n
meas tran ck_high_v find v(xdut.cin) at=2.9n
meas tran tail_node_v find v(xdut.xdiv.tm) at=2.9n
meas tran ov_at find ov at=2.9n
meas tran off_at find @n.xdut.xdiv.xmcp.nsg13_lv_nmos[ids] at=2.9n
meas tran on_at find @n.xdut.xdiv.xmcn.nsg13_lv_nmos[ids] at=2.9n
meas tran dp_at find @n.xdut.xdiv.xmdp.nsg13_lv_nmos[ids] at=2.9n
meas tran dn_at find @n.xdut.xdiv.xmdn.nsg13_lv_nmos[ids] at=2.9n
meas tran xp_at find @n.xdut.xdiv.xmxp.nsg13_lv_nmos[ids] at=2.9n
meas tran xn_at find @n.xdut.xdiv.xmxn.nsg13_lv_nmos[ids] at=2.9n
meas tran t_flip when m=0 fall=last
* the swept current at the last fall of M, from its PWL above
let margin_ma = -2 + 5*(t_flip - 5e-9)/20e-9
let m_held_mv = 1000*m_at
let off_overdrive_mv = 1000*ov_at
let i_off_ma = 1000*off_at
let i_on_ma = 1000*on_at
let i_data_p_ma = 1000*dp_at
let i_data_n_ma = 1000*dn_at
let i_cross_p_ma = 1000*xp_at
let i_cross_n_ma = 1000*xn_at
print ck_low_v ck_high_v tail_node_v off_overdrive_mv i_off_ma i_on_ma i_data_p_ma i_data_n_ma i_cross_p_ma i_cross_n_ma m_held_mv margin_ma
.endc
.end

* phases bench: PRBS7 launched from DCK, from either start-up phase of div2
.include ../cells/bayside_mux.sp
.include phase_sources.inc

* start-up phase of div2: 0 lets M rise after even clock edges, 1 after odd ones
.param phase=0

* supply, reference and codes
* The static code pins are driven through 1 kohm, as from logic. From stiff sources ngspice
* stopped this bench on "timestep too small" at the T4 source at ss with bcs passives at
* 1.14 V and 100 C.
vvdd vdd 0 {vdd}
vvss vss 0 0
vdata vdata 0 {vdd}
iref vdd iref 100u
vsw0 sw0_src 0 0
vsw1 sw1_src 0 0
vsw2 sw2_src 0 {vdd}
vt0 t0_src 0 0
vt1 t1_src 0 0
vt2 t2_src 0 0
vt3 t3_src 0 0
vt4 t4_src 0 {vdd}
rsw0 sw0_src sw0 1k
rsw1 sw1_src sw1 1k
rsw2 sw2_src sw2 1k
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k

* 10 GHz clock through 50 ohm, first rise at 20 ps
vckp ckp_src vdata pulse(-0.25 0 10p 20p 20p 30p 100p)
vckn ckn_src vdata pulse(0 -0.25 10p 20p 20p 30p 100p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* data source timed from DCK
* It reads DCK without loading it, retimes each logic-level stream on DCK's rise with a
* clock-to-output delay of tdck, and drives 20 ps CML edges through 50 ohm.
bdck dckdiff 0 v = v(dckp) - v(dckn)
aadc [dckdiff d0raw d1raw] [dckd d0d d1d] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1e-13 fall_delay=1e-13)
aff0 d0d dckd none none q0 q0b launch
aff1 d1d dckd none none q1 q1b launch
.model launch d_dff(clk_delay={tdck} set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
adac [q0 q1] [l0 l1] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)
bd0p d0p_src 0 v = v(vdata) - 0.25*(1 - v(l0))
bd0n d0n_src 0 v = v(vdata) - 0.25*v(l0)
bd1p d1p_src 0 v = v(vdata) - 0.25*(1 - v(l1))
bd1n d1n_src 0 v = v(vdata) - 0.25*v(l1)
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

* divider state with the clock low
* Phase 0 starts M high and the slave low, phase 1 the reverse, which moves every edge of M
* and DCK by one clock period. Each starts at the levels of a held state.
.ic v(xdut.xdiv.xp)={phase > 0.5 ? vdd-0.5 : vdd-0.05} v(xdut.xdiv.xn)={phase > 0.5 ? vdd-0.05 : vdd-0.5}
.ic v(xdut.sp)={phase > 0.5 ? vdd-0.05 : vdd-0.45} v(xdut.sn)={phase > 0.5 ? vdd-0.45 : vdd-0.05}

.option method=gear reltol=1e-4
.tran 0.5p 19.6n
.save v(outp) v(outn) v(xdut.mp) v(xdut.mn) v(dckp) v(dckn) v(d0p) v(d0n) v(d1p) v(d1n) v(xdut.vbn) v(xdut.vbns) i(vvdd)
.control
run
set wr_singlescale
set wr_vecnames
let outp = v(outp)
let outn = v(outn)
let mp = v(xdut.mp)
let mn = v(xdut.mn)
let dck = v(dckp)-v(dckn)
let d0 = v(d0p)-v(d0n)
let d1 = v(d1p)-v(d1n)
let vbn = v(xdut.vbn)
let vbns = v(xdut.vbns)
let ivdd = i(vvdd)
wrdata phases.txt outp outn mp mn dck d0 d1 vbn vbns ivdd
.endc

* div2 rate bench: whole macro, data held, clock at a given rate
.include ../cells/bayside_mux.sp

.param rate=10e9
.param period={1/rate}
.param tsettle=1n
.param periods=24
.csparam period={period}
.csparam tsettle={tsettle}
.csparam periods={periods}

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

* clock through 50 ohm with 20 ps edges
vckp ckp_src vdata pulse(-0.25 0 10p 20p 20p {period/2-20p} {period})
vckn ckn_src vdata pulse(0 -0.25 10p 20p 20p {period/2-20p} {period})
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

.include divider_phase.inc

.option method=gear reltol=1e-4
.save v(xdut.mp) v(xdut.mn)
.control
let t_to = tsettle + periods*period
tran 0.5p $&t_to
let m = v(xdut.mp) - v(xdut.mn)

* count M's zero crossings over the window, on a uniform time step
linearize m
let late = m[floor(tsettle/0.5p), length(m) - 1]
let above = late gt 0
let n = length(above)
let changes = abs(above[1, n - 1] - above[0, n - 2])
let edges = mean(changes)*length(changes)
let m_swing_mv = 1000*(vecmax(late) - vecmin(late))

* one M edge a clock period, within one, with M switching
let divides = (edges ge periods - 1) and (edges le periods + 1) and (m_swing_mv gt 100)
print edges m_swing_mv divides
.endc
.end

* div2 hold bench: whole macro, data held, clock stopped or held
.include ../cells/bayside_mux.sp

* 0 stops the clock high after six rises, 1 stops it low after the sixth fall,
* 2 holds it high and 3 holds it low from the operating point
.param case=0
.param ph={case > 2.5 ? -0.25 : 0}
.param pl={case > 1.5 ? ph : -0.25}
.param pf={case > 0.5 && case < 1.5 ? -0.25 : ph}
.param tstop={case > 1.5 ? 0 : (case > 0.5 ? 580p : 530p)}
.csparam tstop={tstop}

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

* 10 GHz clock through 50 ohm with 20 ps edges, then stopped
vckp ckp_src vdata pwl(0 {pl} 10p {pl} 30p {ph} 60p {ph} 80p {pl} 110p {pl} 130p {ph} 160p {ph} 180p {pl}
+ 210p {pl} 230p {ph} 260p {ph} 280p {pl} 310p {pl} 330p {ph} 360p {ph} 380p {pl}
+ 410p {pl} 430p {ph} 460p {ph} 480p {pl} 510p {pl} 530p {ph} 560p {ph} 580p {pf})
vckn ckn_src vdata pwl(0 {-0.25-pl} 10p {-0.25-pl} 30p {-0.25-ph} 60p {-0.25-ph} 80p {-0.25-pl}
+ 110p {-0.25-pl} 130p {-0.25-ph} 160p {-0.25-ph} 180p {-0.25-pl} 210p {-0.25-pl} 230p {-0.25-ph}
+ 260p {-0.25-ph} 280p {-0.25-pl} 310p {-0.25-pl} 330p {-0.25-ph} 360p {-0.25-ph} 380p {-0.25-pl}
+ 410p {-0.25-pl} 430p {-0.25-ph} 460p {-0.25-ph} 480p {-0.25-pl} 510p {-0.25-pl} 530p {-0.25-ph}
+ 560p {-0.25-ph} 580p {-0.25-pf})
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

* M high and the slave low, a held state of either clock level
.include divider_phase.inc

.option method=gear reltol=1e-4
.save v(xdut.mp) v(xdut.mn)
.control
tran 10p 101n
let m = v(xdut.mp) - v(xdut.mn)

* take M's sign 200 ps after the stop, then its smallest value of that sign over 100 ns
let t_from = tstop + 200p
let t_to = tstop + 100n
meas tran m_start find m at=$&t_from
let held = m*(2*(m_start gt 0) - 1)
meas tran held_min min held from=$&t_from to=$&t_to
let hold_mv = 1000*held_min
print m_start hold_mv
.endc
.end

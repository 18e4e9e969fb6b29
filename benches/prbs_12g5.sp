* prbs bench at 12.5 Gb/s: whole macro on PRBS7 with a 12.5 GHz clock and 6.25 Gb/s streams
* The prbs bench at 10 Gb/s with the clock period, the bit period and the launch delay scaled by 0.8;
* the 20 ps edges of clock and data are kept.
* No row judges it; make prbs-12g5 prints it beside the model's 12.5 Gb/s eye.
.include ../cells/bayside_mux.sp
.include prbs_12g5_sources.inc

* launch delay of the data, 0.8 times the 10 Gb/s bench's 245 ps, so that each bit sits at the same
* fraction of its period before the fall of CKL after an odd clock edge
.param tlaunch=196p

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

* 12.5 GHz clock through 50 ohm, first rise at 20 ps so that div2 leaves its initial state at once;
* the edges stay 20 ps, so each level is flat for 20 ps
vckp ckp_src vdata pulse(-0.25 0 10p 20p 20p 20p 80p)
vckn ckn_src vdata pulse(0 -0.25 10p 20p 20p 20p 80p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* data through 50 ohm, 250 serial bits (prbs_12g5_sources.inc)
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

* divider phase: M rises after even clock edges
.include divider_phase.inc

.option method=gear reltol=1e-4
.tran 0.5p 19.6n
.save v(outp) v(outn) v(xdut.mp) v(xdut.mn) v(xdut.vbn) v(xdut.vbns) i(vvdd)
.control
run
set wr_singlescale
set wr_vecnames
let outp = v(outp)
let outn = v(outn)
let mp = v(xdut.mp)
let mn = v(xdut.mn)
let vbn = v(xdut.vbn)
let vbns = v(xdut.vbns)
let ivdd = i(vvdd)
wrdata prbs.txt outp outn mp mn vbn vbns ivdd
.endc

* sel2 step bench

.param tbit=200p tedge=20p tfirst=500p
.param hold=0 phase_held=1

* supply and bias lines
vdd VDD 0 {vdd}
ibias VDD VBN 100u
xbias VBN VBN 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 $ unit diode
ibiass VDD VBNS 100u
xbiass VBNS VBNS 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 $ output stage diode
ibiasl VDD VBNL 31.25u
xbiasl VBNL VBNL 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 $ selector tail line

* passive corner replica: the loads of div2, ckbuf and the latches are rppd
irppd 0 rppdrep 1m
xrppdrep rppdrep 0 0 rppd w=1u l=1u $ 326.94 ohm at typ, 27 C

* select, 5 GHz clock CML standing in for div2's M
* The high level is VDD less 0.30 V and the swing is 0.38 V, the levels of div2's shifted M
* held at tt; both are set by rppd in div2, so both follow the corner through the rppd replica.
vphase phase 0 pulse(0 1 {tfirst-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
bsel s 0 v = {hold} > 0.5 ? {phase_held} : v(phase)
bsp spsrc 0 v = v(VDD) - (0.30 + 0.38*(1-v(s)))*v(rppdrep)/0.32694
bsn snsrc 0 v = v(VDD) - (0.30 + 0.38*v(s))*v(rppdrep)/0.32694
rsp spsrc SP 50
rsn snsrc SN 50

* data, latch outputs from 50 ohm: 0.3 V of swing below VDD, on rppd loads
* Each input changes 50 ps into the half period in which the other one is
* selected. Serial bits, B first: 0 0 0 1 1 1 0 1 0 0 1 1 0 1 1 0 0 1 0 1 1 1 0 0
vda da 0 pwl(0 0
+ {tfirst+50p+1*tbit-tedge/2} 0 {tfirst+50p+1*tbit+tedge/2} 1
+ {tfirst+50p+4*tbit-tedge/2} 1 {tfirst+50p+4*tbit+tedge/2} 0
+ {tfirst+50p+5*tbit-tedge/2} 0 {tfirst+50p+5*tbit+tedge/2} 1
+ {tfirst+50p+7*tbit-tedge/2} 1 {tfirst+50p+7*tbit+tedge/2} 0
+ {tfirst+50p+8*tbit-tedge/2} 0 {tfirst+50p+8*tbit+tedge/2} 1
+ {tfirst+50p+11*tbit-tedge/2} 1 {tfirst+50p+11*tbit+tedge/2} 0)
vdb db 0 pwl(0 0
+ {tfirst-50p+2*tbit-tedge/2} 0 {tfirst-50p+2*tbit+tedge/2} 1
+ {tfirst-50p+3*tbit-tedge/2} 1 {tfirst-50p+3*tbit+tedge/2} 0
+ {tfirst-50p+5*tbit-tedge/2} 0 {tfirst-50p+5*tbit+tedge/2} 1
+ {tfirst-50p+6*tbit-tedge/2} 1 {tfirst-50p+6*tbit+tedge/2} 0
+ {tfirst-50p+7*tbit-tedge/2} 0 {tfirst-50p+7*tbit+tedge/2} 1
+ {tfirst-50p+8*tbit-tedge/2} 1 {tfirst-50p+8*tbit+tedge/2} 0
+ {tfirst-50p+10*tbit-tedge/2} 0 {tfirst-50p+10*tbit+tedge/2} 1
+ {tfirst-50p+11*tbit-tedge/2} 1 {tfirst-50p+11*tbit+tedge/2} 0)
ba a 0 v = {hold} > 0.5 ? 1 : v(da)
bb b 0 v = {hold} > 0.5 ? 1 : v(db)
bap apsrc 0 v = v(VDD) - 0.3*v(rppdrep)/0.32694*(1-v(a))
ban ansrc 0 v = v(VDD) - 0.3*v(rppdrep)/0.32694*v(a)
bbp bpsrc 0 v = v(VDD) - 0.3*v(rppdrep)/0.32694*(1-v(b))
bbn bnsrc 0 v = v(VDD) - 0.3*v(rppdrep)/0.32694*v(b)
rap apsrc AP 50
ran ansrc AN 50
rbp bpsrc BP 50
rbn bnsrc BN 50

* selector under test
xsel VDD 0 AP AN BP BN SP SN OUTP OUTN LP LN VBNL sel2
xlp VDD LP 0 coil l=3.5n
xln VDD LN 0 coil l=3.5n

* real load, the output driver with its coils and line
xdrv VDD 0 OUTP OUTN PADP PADN VBN VBNS LPDP LPDN LOUTP LOUTN drv
xlpdp VDD LPDP 0 coil l=2.2n
xlpdn VDD LPDN 0 coil l=2.2n
xloutp VDD LOUTP 0 coil l=0.6n
xloutn VDD LOUTN 0 coil l=0.6n
rlinep VDD PADP 50
rlinen VDD PADN 50
clinep PADP 0 200f
clinen PADN 0 200f

.option method=gear reltol=1e-4
.save v(VDD) v(SP) v(SN) v(OUTP) v(OUTN) v(xsel.tail) v(xsel.sa) v(xsel.sb)

.control
* hold each select phase with both inputs at one
alterparam hold=1
foreach ph 1 0
  alterparam phase_held=$ph
  reset
  op
  echo "select held at phase $ph: tail node and select pair VDS"
  let sel_tail = v(xsel.tail)
  let sel_sa_vds = v(xsel.sa) - v(xsel.tail)
  let sel_sb_vds = v(xsel.sb) - v(xsel.tail)
  let out_diff = v(OUTP) - v(OUTN)
  print sel_tail sel_sa_vds sel_sb_vds out_diff
end

* step with both inputs toggling
alterparam hold=0
reset
tran 0.5p 3n
let sd = v(SP) - v(SN)
let od = v(OUTP) - v(OUTN)
meas tran out_low avg v(OUTP) from=600p to=700p
meas tran out_high avg v(OUTP) from=900p to=1000p
let out_swing = out_high - out_low
let out_drop = v(VDD)[0] - out_high
let l20 = out_low + 0.2*out_swing
let l80 = out_low + 0.8*out_swing
meas tran out_rise trig v(OUTP) val=$&l20 rise=1 td=750p targ v(OUTP) val=$&l80 rise=1 td=750p
meas tran out_fall trig v(OUTP) val=$&l80 fall=1 td=1050p targ v(OUTP) val=$&l20 fall=1 td=1050p
meas tran tsel_rise trig sd val=0 fall=1 td=750p targ od val=0 rise=1 td=750p
meas tran tsel_fall trig sd val=0 rise=1 td=1050p targ od val=0 fall=1 td=1050p
print out_swing out_drop

* check each half period half a bit after the output's crossing
let tsample = (tsel_rise + tsel_fall)/2 + 50p
compose bits values 0 0 0 1 1 1 0 1 0 0 1 1 0 1 1 0 0 1 0 1 1 1 0 0
let errors = 0
let eye_min = 1
let j = 0
while j < 24
  let tj = 500p + j*100p + tsample
  meas tran oj find od at=$&tj
  if (oj > 0) ne (bits[j] > 0.5)
    let errors = errors + 1
  end
  let eye_min = min(eye_min, abs(oj))
  let j = j + 1
end
print errors eye_min
.endc

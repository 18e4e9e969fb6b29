* latch step bench

.param tbit=200p tedge=20p tfirst=500p dsetup=100p
.param dswing=0.25 hold=0 phase_held=1

* supply and bias line
vdd VDD 0 {vdd}
ibias VDD VBN 100u
xbias VBN VBN 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 $ unit diode
ibiasl VDD VBNL 31.25u
xbiasl VBNL VBNL 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 $ selector tail line

* passive corner replica: the loads of div2, ckbuf and the latches are rppd
irppd 0 rppdrep 1m
xrppdrep rppdrep 0 0 rppd w=1u l=1u $ 326.94 ohm at typ, 27 C

* clock, 5 GHz clock CML
* The levels follow the corner through the replica: the high level is VDD less
* a 0.25 V shift and the swing is 0.3 V, both rppd, as ckbuf makes them.
vphase phase 0 pulse(0 1 {tfirst-tbit-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
vheld held 0 pwl(0 {phase_held} 300p {phase_held} 320p {1-phase_held} 600p {1-phase_held} 620p {phase_held})
bck ck 0 v = {hold} > 0.5 ? v(held) : v(phase)
bckp ckpsrc 0 v = v(VDD) - (0.25 + 0.3*(1-v(ck)))*v(rppdrep)/0.32694
bckn cknsrc 0 v = v(VDD) - (0.25 + 0.3*v(ck))*v(rppdrep)/0.32694
rckp ckpsrc CKP 50
rckn cknsrc CKN 50

* data, 5 Gb/s with edges dsetup before the sampling edges
* bits 0 0 1 1 1 0 0 0 1 0 1 0, sampled at tfirst + k tbit
vdata data 0 pwl(0 0
+ {tfirst+2*tbit-dsetup-tedge/2} 0 {tfirst+2*tbit-dsetup+tedge/2} 1
+ {tfirst+5*tbit-dsetup-tedge/2} 1 {tfirst+5*tbit-dsetup+tedge/2} 0
+ {tfirst+8*tbit-dsetup-tedge/2} 0 {tfirst+8*tbit-dsetup+tedge/2} 1
+ {tfirst+9*tbit-dsetup-tedge/2} 1 {tfirst+9*tbit-dsetup+tedge/2} 0
+ {tfirst+10*tbit-dsetup-tedge/2} 0 {tfirst+10*tbit-dsetup+tedge/2} 1
+ {tfirst+11*tbit-dsetup-tedge/2} 1 {tfirst+11*tbit-dsetup+tedge/2} 0)
bd d 0 v = {hold} > 0.5 ? 1 : v(data)
bdp dpsrc 0 v = v(VDD) - dswing*(1-v(d))
bdn dnsrc 0 v = v(VDD) - dswing*v(d)
rdp dpsrc DP 50
rdn dnsrc DN 50

* flip-flop under test
xl1 VDD 0 DP DN CKN CKP Q1P Q1N L1P L1N VBN latch
xl2 VDD 0 Q1P Q1N CKP CKN Q2P Q2N L2P L2N VBN latch
xlc1p VDD L1P 0 coil l=5.2n
xlc1n VDD L1N 0 coil l=5.2n
xlc2p VDD L2P 0 coil l=5.2n
xlc2n VDD L2N 0 coil l=5.2n

* real load, a selector's A pair
xsel VDD 0 Q2P Q2N VDD BN CKP CKN SOP SON LSP LSN VBNL sel2
rbn VDD BN 300
xlsp VDD LSP 0 coil l=3.5n
xlsn VDD LSN 0 coil l=3.5n

.option method=gear reltol=1e-4
.save v(VDD) v(CKP) v(CKN) v(Q1P) v(Q1N) v(Q2P) v(Q2N)

.control
* hold each clock phase with data at one
* An operating point leaves the holding latch metastable, so the clock toggles
* twice to settle both latches and the devices are read at the end of the run.
alterparam hold=1
foreach ph 1 0
  alterparam phase_held=$ph
  reset
  tran 1p 1.2n
  echo "clock held at phase $ph: VDS - vdss and VGD margin"
  let l1_tail = @n.xl1.xtail.nsg13_lv_nmos[vds] - @n.xl1.xtail.nsg13_lv_nmos[vdss]
  let l1_ckp_vds = @n.xl1.xcp.nsg13_lv_nmos[vds] - @n.xl1.xcp.nsg13_lv_nmos[vdss]
  let l1_ckn_vds = @n.xl1.xcn.nsg13_lv_nmos[vds] - @n.xl1.xcn.nsg13_lv_nmos[vdss]
  let l1_ckp_vgd = @n.xl1.xcp.nsg13_lv_nmos[vth] - @n.xl1.xcp.nsg13_lv_nmos[vgs] + @n.xl1.xcp.nsg13_lv_nmos[vds]
  let l1_ckn_vgd = @n.xl1.xcn.nsg13_lv_nmos[vth] - @n.xl1.xcn.nsg13_lv_nmos[vgs] + @n.xl1.xcn.nsg13_lv_nmos[vds]
  let l2_tail = @n.xl2.xtail.nsg13_lv_nmos[vds] - @n.xl2.xtail.nsg13_lv_nmos[vdss]
  let l2_ckp_vds = @n.xl2.xcp.nsg13_lv_nmos[vds] - @n.xl2.xcp.nsg13_lv_nmos[vdss]
  let l2_ckn_vds = @n.xl2.xcn.nsg13_lv_nmos[vds] - @n.xl2.xcn.nsg13_lv_nmos[vdss]
  let l2_ckp_vgd = @n.xl2.xcp.nsg13_lv_nmos[vth] - @n.xl2.xcp.nsg13_lv_nmos[vgs] + @n.xl2.xcp.nsg13_lv_nmos[vds]
  let l2_ckn_vgd = @n.xl2.xcn.nsg13_lv_nmos[vth] - @n.xl2.xcn.nsg13_lv_nmos[vgs] + @n.xl2.xcn.nsg13_lv_nmos[vds]
  let q1_diff = v(Q1P)[length(v(Q1P))-1] - v(Q1N)[length(v(Q1N))-1]
  let q2_diff = v(Q2P)[length(v(Q2P))-1] - v(Q2N)[length(v(Q2N))-1]
  print l1_tail l1_ckp_vds l1_ckn_vds l1_ckp_vgd l1_ckn_vgd
  print l2_tail l2_ckp_vds l2_ckn_vds l2_ckp_vgd l2_ckn_vgd
  let tail_ma = 1000*@n.xl2.xtail.nsg13_lv_nmos[ids]
  print q1_diff q2_diff tail_ma
end

* step with centred data
alterparam hold=0
alterparam dsetup=100p
reset
tran 0.5p 3.1n
let ckd = v(CKP) - v(CKN)
let qd = v(Q2P) - v(Q2N)
let t2 = 500p + 2*200p
let t5 = 500p + 5*200p
let t2early = t2 - 50p
let t5early = t5 - 50p
meas tran tcq_rise trig ckd val=0 rise=1 td=$&t2early targ qd val=0 rise=1 td=$&t2early
meas tran tcq_fall trig ckd val=0 rise=1 td=$&t5early targ qd val=0 fall=1 td=$&t5early
meas tran q_high avg v(Q2P) from=1.3n to=1.5n
meas tran q_low avg v(Q2P) from=1.9n to=2.1n
meas tran qd_high avg qd from=1.3n to=1.5n
meas tran qd_low avg qd from=1.9n to=2.1n
let q_swing = q_high - q_low
let q_drop = v(VDD)[0] - q_high
let l20 = qd_low + 0.2*(qd_high - qd_low)
let l80 = qd_low + 0.8*(qd_high - qd_low)
meas tran q_rise trig qd val=$&l20 rise=1 td=$&t2 targ qd val=$&l80 rise=1 td=$&t2
meas tran q_fall trig qd val=$&l80 fall=1 td=$&t5 targ qd val=$&l20 fall=1 td=$&t5
print q_swing q_drop

* check each bit half a bit after Q's crossing
let tsample = (tcq_rise + tcq_fall)/2 + 100p
set tsample = $&tsample
compose bits values 0 0 1 1 1 0 0 0 1 0 1 0
let errors = 0
let eye_min = 1
let k = 2
while k < 12
  let tk = 500p + k*200p + tsample
  meas tran qk find qd at=$&tk
  if (qk > 0) ne (bits[k] > 0.5)
    let errors = errors + 1
  end
  let eye_min = min(eye_min, abs(qk))
  let k = k + 1
end
print errors eye_min

* sweep the data edge toward the sampling edge and past it
set setup_margin = none
set passing = 1
foreach shift 50 40 30 25 20 15 10 5 0 -5 -10 -20
  alterparam dsetup=$shift*1e-12
  reset
  tran 0.5p 3.1n
  compose bits values 0 0 1 1 1 0 0 0 1 0 1 0
  let qd = v(Q2P) - v(Q2N)
  let wrong = 0
  let k = 2
  while k < 12
    let tk = 500p + k*200p + $tsample
    meas tran qk find qd at=$&tk
    if (qk > 0) ne (bits[k] > 0.5)
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  echo "data edge $shift ps before the sampling edge: $&wrong wrong bits"
  if (wrong = 0) and ($passing = 1)
    set setup_margin = $shift
  else
    set passing = 0
  end
end
echo "setup_ps = $setup_margin"
.endc

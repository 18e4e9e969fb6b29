* sel2 bench: output edge into the predriver's input pair, inputs from their real loads
.include ../cells/sel2.sp

.param tbit=100p tedge=20p tfirst=300p
.param ilatch=1.08m imaster=4.7m
.csparam tbit={tbit} tfirst={tfirst}

* supply and bias lines
* VBN comes from 100 uA into a copy of the bias cell's unit diode, and VBNL from 31.25 uA into
* a copy of its selector tail diode, as the macro makes them.
vvdd vdd 0 {vdd}
iref vdd vbn 100u
xdiode vbn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
irefl vdd vbnl 31.25u
xdiodel vbnl vbnl 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

* selector and its coils
xsel vdd 0 ap an bp bn sp sn outp outn lp ln vbnl sel2
xlp vdd lp 0 coil l=3.5n
xln vdd ln 0 coil l=3.5n

* next stage, the predriver's input pair with its tail and loads
xpa pdn outp tp 0 sg13_lv_nmos w=48u l=0.13u ng=16
xpb pdp outn tp 0 sg13_lv_nmos w=48u l=0.13u ng=16
xpt tp vbn 0 0 sg13_lv_nmos w=800u l=0.5u ng=400
xrpp1 lpp midp 0 rsil w=6.4u l=38.47u
xrpp2 midp pdp 0 rsil w=6.4u l=38.47u
xrpn1 lpn midn 0 rsil w=6.4u l=38.47u
xrpn2 midn pdn 0 rsil w=6.4u l=38.47u
xlpp vdd lpp 0 coil l=2.2n
xlpn vdd lpn 0 coil l=2.2n

* select: div2's M from the master's loads below its 0.05 V shift, then div2's level shift
* Each side is a source whose low level is the master's switched current through that
* corner's load and coil, behind a copy of the load resistor, and then a copy of the shift
* network that div2 puts between its master and the selector. The coil is left out of the
* path because it would ring against sel2's gates alone, without the rest of M's load.
* The master's shift resistor carries the master's current alone, 4.7 mA at tt from its
* 394 mV held swing in the div2 hold bench (75 ohm and 9.2 ohm of coil).
xrtop vdd top 0 rppd w=12u l=0.1582u
itop top 0 {imaster}
irepm 0 repm 1m
xrepm repm 0 0 rppd w=12u l=3.1939u
vsel s 0 pulse(0 1 {tfirst-tedge/2} {tedge} {tedge} {tbit-tedge} {2*tbit})
bsp spsrc 0 v = v(top) - {imaster}*(1000*v(repm) + 9.2)*(1 - v(s))
bsn snsrc 0 v = v(top) - {imaster}*(1000*v(repm) + 9.2)*v(s)
xrmp spsrc xp 0 rppd w=12u l=3.1939u
xrmn snsrc xn 0 rppd w=12u l=3.1939u
xrlp xp sp 0 rppd w=1u l=14.8192u
xrln xn sn 0 rppd w=1u l=14.8192u
xclp xp sp cap_cmim w=18u l=18u
xcln xn sn cap_cmim w=18u l=18u
xblp sp vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xbln sn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4

* data: latches L2 and L5, as sources behind copies of their load resistors
* Serial bits from tfirst: 0 0 0 0 1 1 1 1 0 0 1 1 0 1 1 0 0 1 1 1 0 0 0 1 1 0 0 1 0 0 1 1 0 0.
* B carries the even bits and A the odd ones; each changes halfway through the other's bit.
va a 0 pwl(0 0
+ {tfirst+4.5*tbit-tedge/2} 0 {tfirst+4.5*tbit+tedge/2} 1
+ {tfirst+8.5*tbit-tedge/2} 1 {tfirst+8.5*tbit+tedge/2} 0
+ {tfirst+10.5*tbit-tedge/2} 0 {tfirst+10.5*tbit+tedge/2} 1
+ {tfirst+14.5*tbit-tedge/2} 1 {tfirst+14.5*tbit+tedge/2} 0
+ {tfirst+16.5*tbit-tedge/2} 0 {tfirst+16.5*tbit+tedge/2} 1
+ {tfirst+20.5*tbit-tedge/2} 1 {tfirst+20.5*tbit+tedge/2} 0
+ {tfirst+22.5*tbit-tedge/2} 0 {tfirst+22.5*tbit+tedge/2} 1
+ {tfirst+24.5*tbit-tedge/2} 1 {tfirst+24.5*tbit+tedge/2} 0
+ {tfirst+26.5*tbit-tedge/2} 0 {tfirst+26.5*tbit+tedge/2} 1
+ {tfirst+28.5*tbit-tedge/2} 1 {tfirst+28.5*tbit+tedge/2} 0
+ {tfirst+30.5*tbit-tedge/2} 0 {tfirst+30.5*tbit+tedge/2} 1
+ {tfirst+32.5*tbit-tedge/2} 1 {tfirst+32.5*tbit+tedge/2} 0)
vb b 0 pwl(0 0
+ {tfirst+3.5*tbit-tedge/2} 0 {tfirst+3.5*tbit+tedge/2} 1
+ {tfirst+7.5*tbit-tedge/2} 1 {tfirst+7.5*tbit+tedge/2} 0
+ {tfirst+9.5*tbit-tedge/2} 0 {tfirst+9.5*tbit+tedge/2} 1
+ {tfirst+11.5*tbit-tedge/2} 1 {tfirst+11.5*tbit+tedge/2} 0
+ {tfirst+13.5*tbit-tedge/2} 0 {tfirst+13.5*tbit+tedge/2} 1
+ {tfirst+15.5*tbit-tedge/2} 1 {tfirst+15.5*tbit+tedge/2} 0
+ {tfirst+17.5*tbit-tedge/2} 0 {tfirst+17.5*tbit+tedge/2} 1
+ {tfirst+19.5*tbit-tedge/2} 1 {tfirst+19.5*tbit+tedge/2} 0
+ {tfirst+23.5*tbit-tedge/2} 0 {tfirst+23.5*tbit+tedge/2} 1
+ {tfirst+25.5*tbit-tedge/2} 1 {tfirst+25.5*tbit+tedge/2} 0
+ {tfirst+29.5*tbit-tedge/2} 0 {tfirst+29.5*tbit+tedge/2} 1
+ {tfirst+31.5*tbit-tedge/2} 1 {tfirst+31.5*tbit+tedge/2} 0)
irepl 0 repl 1m
xrepl repl 0 0 rppd w=2u l=1.5755u
bap apsrc 0 v = v(vdd) - {ilatch}*(1000*v(repl) + 22.8)*(1 - v(a))
ban ansrc 0 v = v(vdd) - {ilatch}*(1000*v(repl) + 22.8)*v(a)
bbp bpsrc 0 v = v(vdd) - {ilatch}*(1000*v(repl) + 22.8)*(1 - v(b))
bbn bnsrc 0 v = v(vdd) - {ilatch}*(1000*v(repl) + 22.8)*v(b)
xrap apsrc ap 0 rppd w=2u l=1.5755u
xran ansrc an 0 rppd w=2u l=1.5755u
xrbp bpsrc bp 0 rppd w=2u l=1.5755u
xrbn bnsrc bn 0 rppd w=2u l=1.5755u

.option method=gear reltol=1e-4
.save v(vdd) v(outp) v(outn) v(sp) v(sn) v(ap) v(an)

.control
tran 0.5p 3.8n
let od = v(outp) - v(outn)

* input levels at the end of a held half period
let t_from = tfirst + 19*tbit + 60p
let t_to = t_from + 40p
meas tran sel_low avg v(sp) from=$&t_from to=$&t_to
let t_from = t_from + tbit
let t_to = t_to + tbit
meas tran sel_high avg v(sp) from=$&t_from to=$&t_to
let t_from = tfirst + 19.5*tbit
let t_to = t_from + 50p
meas tran data_high avg v(ap) from=$&t_from to=$&t_to
let t_from = t_from + 2*tbit
let t_to = t_to + 2*tbit
meas tran data_low avg v(ap) from=$&t_from to=$&t_to
let select_swing_mv = 1000*(sel_high - sel_low)
let select_drop_mv = 1000*(v(vdd)[0] - sel_high)
let data_swing_mv = 1000*(data_high - data_low)

* settled levels, end of the third equal bit
* A failed meas keeps the value of the last loop pass, so each result is unset first
* and a missed measure ends the run with an undefined vector.
compose high_bits values 6 7 19
compose low_bits values 2 3 22
let high = 0
let low = 0
let k = 0
while k < 3
  let t_from = tfirst + high_bits[k]*tbit + 60p
  let t_to = t_from + 40p
  unlet level
  meas tran level avg od from=$&t_from to=$&t_to
  let high = high + level/3
  let t_from = tfirst + low_bits[k]*tbit + 60p
  let t_to = t_from + 40p
  unlet level
  meas tran level avg od from=$&t_from to=$&t_to
  let low = low + level/3
  let k = k + 1
end
let swing_mv = 1000*(high - low)
let l20 = low + 0.2*(high - low)
let l80 = low + 0.8*(high - low)

* 20-80% times of the select edges between pairs of equal bits
compose rise_bits values 4 10 17 23 30
compose fall_bits values 8 15 20 25 32
let rise_ps = 0
let fall_ps = 0
let k = 0
while k < 5
  let start = tfirst + rise_bits[k]*tbit - 20p
  unlet edge
  meas tran edge trig od val=$&l20 rise=1 td=$&start targ od val=$&l80 rise=1 td=$&start
  let rise_ps = max(rise_ps, edge*1e12)
  let start = tfirst + fall_bits[k]*tbit - 20p
  unlet edge
  meas tran edge trig od val=$&l80 fall=1 td=$&start targ od val=$&l20 fall=1 td=$&start
  let fall_ps = max(fall_ps, edge*1e12)
  let k = k + 1
end
let edge_ps = max(rise_ps, fall_ps)
print select_swing_mv select_drop_mv data_swing_mv
print swing_mv rise_ps fall_ps edge_ps
.endc
.end

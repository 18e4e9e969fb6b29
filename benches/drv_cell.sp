* drv bench: differential 20-80% output edge at SW = 111 into the line and pad
.include ../cells/drv.sp

* supply and bias
* VBN is 100 uA into the bias cell's unit diode. VBNS is its output diode fed
* with (12 + 7)/16 x 100 uA, the current the bias cell gives it at SW = 111.
vvdd vdd 0 {vdd}
ibn vdd vbn 100u
xdbn vbn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
ibns vdd vbns 118.75u
xdbns vbns vbns 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* driver with its coils
xdrv vdd 0 inp inn outp outn vbn vbns lpp lpn lop lon drv
xlpp vdd lpp 0 coil l=2.2n
xlpn vdd lpn 0 coil l=2.2n
xlop vdd lop 0 coil l=0.6n
xlon vdd lon 0 coil l=0.6n

* line and pad
rlinep vdd outp 50
rlinen vdd outn 50
cpadp outp 0 200f
cpadn outn 0 200f

* sel2 stand-in: one 2 mA CML stage with its peaked loads and output route
xsa inn gp ts 0 sg13_lv_nmos w=48u l=0.13u ng=16
xsb inp gn ts 0 sg13_lv_nmos w=48u l=0.13u ng=16
xst ts vbn 0 0 sg13_lv_nmos w=320u l=0.5u ng=160
xrsp lsp inp 0 rsil w=2u l=40u
xrsn lsn inn 0 rsil w=2u l=40u
xlsp vdd lsp 0 coil l=1n
xlsn vdd lsn 0 coil l=1n
xcwsp inp 0 cparasitic c=15f
xcwsn inn 0 cparasitic c=15f

* data at 10 Gb/s from 50 ohm with 20 ps edges: 0 x10, then 1111 0000 11 00 111 000 1 0 11 00
vbit bit 0 pwl(0 -1 1000p -1 1020p 1 1400p 1 1420p -1 1800p -1 1820p 1 2000p 1 2020p -1
+ 2200p -1 2220p 1 2500p 1 2520p -1 2800p -1 2820p 1 2900p 1 2920p -1 3000p -1 3020p 1
+ 3200p 1 3220p -1)
bsp sp 0 v=vdd-0.15+0.15*v(bit)
bsn sn 0 v=vdd-0.15-0.15*v(bit)
rsp sp gp 50
rsn sn gn 50

.control
save v(outp) v(outn)
tran 0.5p 3400p
let dif = v(outp) - v(outn)

* delay to the first output crossing
meas tran cross when dif=0 rise=1 td=1000p
let delay = cross - 1000p
let delay_ps = delay*1e12

* settled levels, in the middle of the last bit of the runs of three or more
let from = 1320p + delay
let to = 1380p + delay
meas tran high1 avg dif from=$&from to=$&to
let from = 2420p + delay
let to = 2480p + delay
meas tran high2 avg dif from=$&from to=$&to
let from = 820p + delay
let to = 880p + delay
meas tran low1 avg dif from=$&from to=$&to
let from = 1720p + delay
let to = 1780p + delay
meas tran low2 avg dif from=$&from to=$&to
let from = 2720p + delay
let to = 2780p + delay
meas tran low3 avg dif from=$&from to=$&to
let high = (high1 + high2)/2
let low = (low1 + low2 + low3)/3
let swing_mv = 1000*(high - low)
let l20 = low + 0.2*(high - low)
let l80 = low + 0.8*(high - low)

* rises after two or more equal bits
meas tran rise1 trig dif val=$&l20 rise=1 td=1000p targ dif val=$&l80 rise=1 td=1000p
meas tran rise2 trig dif val=$&l20 rise=1 td=1800p targ dif val=$&l80 rise=1 td=1800p
meas tran rise3 trig dif val=$&l20 rise=1 td=2200p targ dif val=$&l80 rise=1 td=2200p
meas tran rise4 trig dif val=$&l20 rise=1 td=2800p targ dif val=$&l80 rise=1 td=2800p
let rise_ps = 1e12*max(max(rise1, rise2), max(rise3, rise4))

* falls after two or more equal bits
meas tran fall1 trig dif val=$&l80 fall=1 td=1400p targ dif val=$&l20 fall=1 td=1400p
meas tran fall2 trig dif val=$&l80 fall=1 td=2000p targ dif val=$&l20 fall=1 td=2000p
meas tran fall3 trig dif val=$&l80 fall=1 td=2500p targ dif val=$&l20 fall=1 td=2500p
meas tran fall4 trig dif val=$&l80 fall=1 td=3200p targ dif val=$&l20 fall=1 td=3200p
let fall_ps = 1e12*max(max(fall1, fall2), max(fall3, fall4))

let edge_ps = max(rise_ps, fall_ps)
print swing_mv delay_ps rise_ps fall_ps edge_ps
.endc
.end

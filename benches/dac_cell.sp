* dac bench: output offset at each of the 32 codes, into the back termination and line
.include ../cells/dac.sp

* supply and tail bias
* VBN comes from 100 uA into a copy of the bias cell's unit diode, as the macro makes it.
vvdd vdd 0 {vdd}
iref vdd vbn 100u
xdiode vbn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

* DAC into the driver's back termination and the line
xdac vdd 0 t0 t1 t2 t3 t4 outp outn vbn dac
xrop lop outp 0 rsil w=8u l=51.62u
xron lon outn 0 rsil w=8u l=51.62u
xlop vdd lop 0 coil l=0.6n
xlon vdd lon 0 coil l=0.6n
rlinep outp vdd 50
rlinen outn vdd 50

* code bits at CMOS levels from one swept code
vcode code 0 0
bt0 t0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bt1 t1 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
bt2 t2 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
bt3 t3 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
bt4 t4 0 v = {vdd} * floor((floor(v(code) + 0.5)) / 16)

.dc vcode 0 31 1
.control
run
let offsets = v(outp) - v(outn)
let lsb = (offsets[31] - offsets[0]) / 31
let steps = (offsets[1,31] - offsets[0,30]) / lsb
let lsb_mv = 1000 * abs(lsb)
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
let reach_up_mv = 1000 * abs(offsets[31] - offsets[16])
let reach_down_mv = 1000 * abs(offsets[0] - offsets[16])
print lsb_mv step_min_lsb step_max_lsb reach_up_mv reach_down_mv
.endc

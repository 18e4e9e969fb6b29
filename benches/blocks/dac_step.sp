* Trim DAC steps at the driver output

* supply and bias lines
vdd VDD 0 {vdd}
ibn VDD VBN 100u
xdbn VBN VBN 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
ibs VDD VBNS 100u
xdbs VBNS VBNS 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* coils
xlpp VDD LPP 0 coil l=2.2n
xlpn VDD LPN 0 coil l=2.2n
xlop VDD LOP 0 coil l=0.6n
xlon VDD LON 0 coil l=0.6n

* driver and DAC
xdrv VDD 0 INP INN OUTP OUTN VBN VBNS LPP LPN LOP LON drv
xdac VDD 0 T0 T1 T2 T3 T4 OUTP OUTN VBN dac

* line
rlinep VDD OUTP 50
rlinen VDD OUTN 50

* held data at CML levels, trim code bits
vinp INP VDD dc 0
vinn INN VDD dc -0.3
vt0 T0 0 dc 0
vt1 T1 0 dc 0
vt2 T2 0 dc 0
vt3 T3 0 dc 0
vt4 T4 0 dc 0

.control
op
let vddv = v(vdd)
set vddv = "$&vddv"

* tail nodes at TRIM 0, data one
* The extraction renames every device, so only nets are read here.
let out_tail_mv = 1000*v(xdrv.to)
let pre_tail_mv = 1000*v(xdrv.tp)
let dac_unit_vds_mv = 1000*(v(xdac.s4) - v(xdac.m4))
print out_tail_mv pre_tail_mv dac_unit_vds_mv

* offsets, data one and zero, every code
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c0 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c0 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c1 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c1 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c2 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c2 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c3 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c3 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c4 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c4 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c5 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c5 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c6 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c6 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c7 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c7 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c8 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c8 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c9 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c9 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c10 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c10 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c11 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c11 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c12 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c12 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c13 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c13 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c14 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c14 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c15 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c15 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c16 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c16 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c17 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c17 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c18 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c18 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c19 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c19 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c20 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c20 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c21 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c21 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c22 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c22 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c23 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c23 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c24 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c24 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c25 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c25 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c26 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c26 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c27 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = 0
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c27 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c28 = "$&x"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c28 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c29 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c29 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c30 = "$&x"
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c30 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = 0
alter vinn dc = -0.3
op
let x = v(outp) - v(outn)
set d1c31 = "$&x"
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vinp dc = -0.3
alter vinn dc = 0
op
let x = v(outp) - v(outn)
set d0c31 = "$&x"

let off0 = 1000*($d1c0 + $d0c0)/2
let off1 = 1000*($d1c1 + $d0c1)/2
let off2 = 1000*($d1c2 + $d0c2)/2
let off3 = 1000*($d1c3 + $d0c3)/2
let off4 = 1000*($d1c4 + $d0c4)/2
let off5 = 1000*($d1c5 + $d0c5)/2
let off6 = 1000*($d1c6 + $d0c6)/2
let off7 = 1000*($d1c7 + $d0c7)/2
let off8 = 1000*($d1c8 + $d0c8)/2
let off9 = 1000*($d1c9 + $d0c9)/2
let off10 = 1000*($d1c10 + $d0c10)/2
let off11 = 1000*($d1c11 + $d0c11)/2
let off12 = 1000*($d1c12 + $d0c12)/2
let off13 = 1000*($d1c13 + $d0c13)/2
let off14 = 1000*($d1c14 + $d0c14)/2
let off15 = 1000*($d1c15 + $d0c15)/2
let off16 = 1000*($d1c16 + $d0c16)/2
let off17 = 1000*($d1c17 + $d0c17)/2
let off18 = 1000*($d1c18 + $d0c18)/2
let off19 = 1000*($d1c19 + $d0c19)/2
let off20 = 1000*($d1c20 + $d0c20)/2
let off21 = 1000*($d1c21 + $d0c21)/2
let off22 = 1000*($d1c22 + $d0c22)/2
let off23 = 1000*($d1c23 + $d0c23)/2
let off24 = 1000*($d1c24 + $d0c24)/2
let off25 = 1000*($d1c25 + $d0c25)/2
let off26 = 1000*($d1c26 + $d0c26)/2
let off27 = 1000*($d1c27 + $d0c27)/2
let off28 = 1000*($d1c28 + $d0c28)/2
let off29 = 1000*($d1c29 + $d0c29)/2
let off30 = 1000*($d1c30 + $d0c30)/2
let off31 = 1000*($d1c31 + $d0c31)/2
let lsb_mv = (off31 - off0)/31
let reach_up_mv = off31 - off16
let reach_down_mv = off16 - off0
let dc_swing_mv = 2000*($d1c16 - $d0c16)/2
let step_min_lsb = 100
let step_max_lsb = -100
let step_min_lsb = min(step_min_lsb, (off1 - off0)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off1 - off0)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off2 - off1)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off2 - off1)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off3 - off2)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off3 - off2)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off4 - off3)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off4 - off3)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off5 - off4)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off5 - off4)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off6 - off5)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off6 - off5)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off7 - off6)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off7 - off6)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off8 - off7)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off8 - off7)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off9 - off8)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off9 - off8)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off10 - off9)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off10 - off9)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off11 - off10)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off11 - off10)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off12 - off11)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off12 - off11)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off13 - off12)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off13 - off12)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off14 - off13)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off14 - off13)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off15 - off14)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off15 - off14)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off16 - off15)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off16 - off15)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off17 - off16)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off17 - off16)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off18 - off17)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off18 - off17)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off19 - off18)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off19 - off18)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off20 - off19)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off20 - off19)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off21 - off20)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off21 - off20)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off22 - off21)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off22 - off21)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off23 - off22)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off23 - off22)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off24 - off23)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off24 - off23)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off25 - off24)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off25 - off24)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off26 - off25)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off26 - off25)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off27 - off26)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off27 - off26)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off28 - off27)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off28 - off27)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off29 - off28)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off29 - off28)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off30 - off29)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off30 - off29)/lsb_mv)
let step_min_lsb = min(step_min_lsb, (off31 - off30)/lsb_mv)
let step_max_lsb = max(step_max_lsb, (off31 - off30)/lsb_mv)
print dc_swing_mv off0 off16 off31 lsb_mv reach_up_mv reach_down_mv step_min_lsb step_max_lsb
.endc
.end

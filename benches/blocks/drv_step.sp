* Output driver at 10 Gb/s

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

* driver with the trim DAC at mid-scale
xdrv VDD 0 INP INN OUTP OUTN VBN VBNS LPP LPN LOP LON drv
xdac VDD 0 0 0 0 0 VDD OUTP OUTN VBN dac

* line and pad load
rlinep VDD OUTP 50
rlinen VDD OUTN 50
cpadp OUTP 0 200f
cpadn OUTN 0 200f

* sel2 stand-in, one 2 mA CML stage with peaked loads
xsa INN GP TS 0 sg13_lv_nmos w=48u l=0.13u ng=16
xsb INP GN TS 0 sg13_lv_nmos w=48u l=0.13u ng=16
xst TS VBN 0 0 sg13_lv_nmos w=320u l=0.5u ng=160
xrsp LSP INP 0 rsil w=2u l=40u
xrsn LSN INN 0 rsil w=2u l=40u
xlsp VDD LSP 0 coil l=1n
xlsn VDD LSN 0 coil l=1n
xcwsp INP 0 cparasitic c=15f
xcwsn INN 0 cparasitic c=15f

* data, 70 bits from 50 ohm with 20 ps edges
vbit BIT 0 pwl( 0p -1 500p -1 520p 1 800p 1 820p -1 1400p -1 1420p 1 1500p 1 1520p -1 2000p -1 2020p
+ 1 2200p 1 2220p -1 2600p -1 2620p 1 2700p 1 2720p -1 2800p -1 2820p 1 2900p 1 2920p -1 3200p -1
+ 3220p 1 3600p 1 3620p -1 3800p -1 3820p 1 3900p 1 3920p -1 4200p -1 4220p 1 4300p 1 4320p -1 4400p
+ -1 4420p 1 4600p 1 4620p -1 4800p -1 4820p 1 5100p 1 5120p -1 5200p -1 5220p 1 5300p 1 5320p -1
+ 5400p -1 5420p 1 5500p 1 5520p -1 5700p -1 5720p 1 6200p 1 6220p -1 6300p -1 6320p 1 6400p 1 6420p
+ -1 6800p -1 6820p 1 7100p 1 7120p -1)
bsp SP 0 v=vdd-0.15+0.15*v(BIT)
bsn SN 0 v=vdd-0.15-0.15*v(BIT)
rsp SP GP 50
rsn SN GN 50

.control
save v(outp) v(outn) v(inp) v(inn) v(xdrv.pdp) v(xdrv.pdn) i(vdd)
tran 1p 7300p
linearize
meas tran idd avg i(vdd) from=800p to=7200p
let supply_ma = -1000*idd
let dif = v(outp) - v(outn)
let pre = v(xdrv.pdp) - v(xdrv.pdn)
let din = v(inp) - v(inn)

* output levels, third bit of each run
let hsum = 0
let lsum = 0
let hsum = hsum + mean(dif[740,790])
let hsum = hsum + mean(dif[3440,3490])
let hsum = hsum + mean(dif[3540,3590])
let hsum = hsum + mean(dif[5040,5090])
let hsum = hsum + mean(dif[5940,5990])
let hsum = hsum + mean(dif[6040,6090])
let hsum = hsum + mean(dif[6140,6190])
let hsum = hsum + mean(dif[7040,7090])
let lsum = lsum + mean(dif[440,490])
let lsum = lsum + mean(dif[1040,1090])
let lsum = lsum + mean(dif[1140,1190])
let lsum = lsum + mean(dif[1240,1290])
let lsum = lsum + mean(dif[1340,1390])
let lsum = lsum + mean(dif[1740,1790])
let lsum = lsum + mean(dif[1840,1890])
let lsum = lsum + mean(dif[1940,1990])
let lsum = lsum + mean(dif[2440,2490])
let lsum = lsum + mean(dif[2540,2590])
let lsum = lsum + mean(dif[3140,3190])
let lsum = lsum + mean(dif[4140,4190])
let lsum = lsum + mean(dif[6640,6690])
let lsum = lsum + mean(dif[6740,6790])
let vhigh = hsum/8
let vlow = lsum/14
let swing_mv = 1000*(vhigh - vlow)
let l20 = vlow + 0.2*(swing_mv/1000)
let l80 = vlow + 0.8*(swing_mv/1000)
let overshoot_pct = 100*(vecmax(dif[800,7200]) - vhigh)/(vhigh - vlow)

* output 20-80% times after two equal bits
let rise_ps = 0
let fall_ps = 0
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=500p targ dif val=$&l80 rise=1 td=500p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=1400p targ dif val=$&l80 rise=1 td=1400p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=2000p targ dif val=$&l80 rise=1 td=2000p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=2600p targ dif val=$&l80 rise=1 td=2600p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=3200p targ dif val=$&l80 rise=1 td=3200p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=3800p targ dif val=$&l80 rise=1 td=3800p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=4200p targ dif val=$&l80 rise=1 td=4200p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=4800p targ dif val=$&l80 rise=1 td=4800p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=5700p targ dif val=$&l80 rise=1 td=5700p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l20 rise=1 td=6800p targ dif val=$&l80 rise=1 td=6800p
let rise_ps = max(rise_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l80 fall=1 td=800p targ dif val=$&l20 fall=1 td=800p
let fall_ps = max(fall_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l80 fall=1 td=2200p targ dif val=$&l20 fall=1 td=2200p
let fall_ps = max(fall_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l80 fall=1 td=3600p targ dif val=$&l20 fall=1 td=3600p
let fall_ps = max(fall_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l80 fall=1 td=4600p targ dif val=$&l20 fall=1 td=4600p
let fall_ps = max(fall_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l80 fall=1 td=5100p targ dif val=$&l20 fall=1 td=5100p
let fall_ps = max(fall_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l80 fall=1 td=6200p targ dif val=$&l20 fall=1 td=6200p
let fall_ps = max(fall_ps, edge*1e12)
let edge = 1
meas tran edge trig dif val=$&l80 fall=1 td=7100p targ dif val=$&l20 fall=1 td=7100p
let fall_ps = max(fall_ps, edge*1e12)

* predriver levels, third bit of each run
let hsum = 0
let lsum = 0
let hsum = hsum + mean(pre[740,790])
let hsum = hsum + mean(pre[3440,3490])
let hsum = hsum + mean(pre[3540,3590])
let hsum = hsum + mean(pre[5040,5090])
let hsum = hsum + mean(pre[5940,5990])
let hsum = hsum + mean(pre[6040,6090])
let hsum = hsum + mean(pre[6140,6190])
let hsum = hsum + mean(pre[7040,7090])
let lsum = lsum + mean(pre[440,490])
let lsum = lsum + mean(pre[1040,1090])
let lsum = lsum + mean(pre[1140,1190])
let lsum = lsum + mean(pre[1240,1290])
let lsum = lsum + mean(pre[1340,1390])
let lsum = lsum + mean(pre[1740,1790])
let lsum = lsum + mean(pre[1840,1890])
let lsum = lsum + mean(pre[1940,1990])
let lsum = lsum + mean(pre[2440,2490])
let lsum = lsum + mean(pre[2540,2590])
let lsum = lsum + mean(pre[3140,3190])
let lsum = lsum + mean(pre[4140,4190])
let lsum = lsum + mean(pre[6640,6690])
let lsum = lsum + mean(pre[6740,6790])
let pre_vhigh = hsum/8
let pre_vlow = lsum/14
let pre_swing_mv = 1000*(pre_vhigh - pre_vlow)
let l20 = pre_vlow + 0.2*(pre_swing_mv/1000)
let l80 = pre_vlow + 0.8*(pre_swing_mv/1000)
let pre_overshoot_pct = 100*(vecmax(pre[800,7200]) - pre_vhigh)/(pre_vhigh - pre_vlow)

* predriver 20-80% times after two equal bits
let pre_rise_ps = 0
let pre_fall_ps = 0
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=500p targ pre val=$&l80 rise=1 td=500p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=1400p targ pre val=$&l80 rise=1 td=1400p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=2000p targ pre val=$&l80 rise=1 td=2000p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=2600p targ pre val=$&l80 rise=1 td=2600p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=3200p targ pre val=$&l80 rise=1 td=3200p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=3800p targ pre val=$&l80 rise=1 td=3800p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=4200p targ pre val=$&l80 rise=1 td=4200p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=4800p targ pre val=$&l80 rise=1 td=4800p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=5700p targ pre val=$&l80 rise=1 td=5700p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l20 rise=1 td=6800p targ pre val=$&l80 rise=1 td=6800p
let pre_rise_ps = max(pre_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l80 fall=1 td=800p targ pre val=$&l20 fall=1 td=800p
let pre_fall_ps = max(pre_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l80 fall=1 td=2200p targ pre val=$&l20 fall=1 td=2200p
let pre_fall_ps = max(pre_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l80 fall=1 td=3600p targ pre val=$&l20 fall=1 td=3600p
let pre_fall_ps = max(pre_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l80 fall=1 td=4600p targ pre val=$&l20 fall=1 td=4600p
let pre_fall_ps = max(pre_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l80 fall=1 td=5100p targ pre val=$&l20 fall=1 td=5100p
let pre_fall_ps = max(pre_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l80 fall=1 td=6200p targ pre val=$&l20 fall=1 td=6200p
let pre_fall_ps = max(pre_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig pre val=$&l80 fall=1 td=7100p targ pre val=$&l20 fall=1 td=7100p
let pre_fall_ps = max(pre_fall_ps, edge*1e12)

* input levels, third bit of each run
let hsum = 0
let lsum = 0
let hsum = hsum + mean(din[740,790])
let hsum = hsum + mean(din[3440,3490])
let hsum = hsum + mean(din[3540,3590])
let hsum = hsum + mean(din[5040,5090])
let hsum = hsum + mean(din[5940,5990])
let hsum = hsum + mean(din[6040,6090])
let hsum = hsum + mean(din[6140,6190])
let hsum = hsum + mean(din[7040,7090])
let lsum = lsum + mean(din[440,490])
let lsum = lsum + mean(din[1040,1090])
let lsum = lsum + mean(din[1140,1190])
let lsum = lsum + mean(din[1240,1290])
let lsum = lsum + mean(din[1340,1390])
let lsum = lsum + mean(din[1740,1790])
let lsum = lsum + mean(din[1840,1890])
let lsum = lsum + mean(din[1940,1990])
let lsum = lsum + mean(din[2440,2490])
let lsum = lsum + mean(din[2540,2590])
let lsum = lsum + mean(din[3140,3190])
let lsum = lsum + mean(din[4140,4190])
let lsum = lsum + mean(din[6640,6690])
let lsum = lsum + mean(din[6740,6790])
let in_vhigh = hsum/8
let in_vlow = lsum/14
let in_swing_mv = 1000*(in_vhigh - in_vlow)
let l20 = in_vlow + 0.2*(in_swing_mv/1000)
let l80 = in_vlow + 0.8*(in_swing_mv/1000)
let in_overshoot_pct = 100*(vecmax(din[800,7200]) - in_vhigh)/(in_vhigh - in_vlow)

* input 20-80% times after two equal bits
let in_rise_ps = 0
let in_fall_ps = 0
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=500p targ din val=$&l80 rise=1 td=500p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=1400p targ din val=$&l80 rise=1 td=1400p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=2000p targ din val=$&l80 rise=1 td=2000p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=2600p targ din val=$&l80 rise=1 td=2600p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=3200p targ din val=$&l80 rise=1 td=3200p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=3800p targ din val=$&l80 rise=1 td=3800p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=4200p targ din val=$&l80 rise=1 td=4200p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=4800p targ din val=$&l80 rise=1 td=4800p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=5700p targ din val=$&l80 rise=1 td=5700p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l20 rise=1 td=6800p targ din val=$&l80 rise=1 td=6800p
let in_rise_ps = max(in_rise_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l80 fall=1 td=800p targ din val=$&l20 fall=1 td=800p
let in_fall_ps = max(in_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l80 fall=1 td=2200p targ din val=$&l20 fall=1 td=2200p
let in_fall_ps = max(in_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l80 fall=1 td=3600p targ din val=$&l20 fall=1 td=3600p
let in_fall_ps = max(in_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l80 fall=1 td=4600p targ din val=$&l20 fall=1 td=4600p
let in_fall_ps = max(in_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l80 fall=1 td=5100p targ din val=$&l20 fall=1 td=5100p
let in_fall_ps = max(in_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l80 fall=1 td=6200p targ din val=$&l20 fall=1 td=6200p
let in_fall_ps = max(in_fall_ps, edge*1e12)
let edge = 1
meas tran edge trig din val=$&l80 fall=1 td=7100p targ din val=$&l20 fall=1 td=7100p
let in_fall_ps = max(in_fall_ps, edge*1e12)

* delay from the first rising edge
let mid = (vhigh + vlow)/2
meas tran cross when dif=$&mid rise=1 td=500p
let delay_ps = cross*1e12 - 510

* eye at the best sampling phase, bits after the first eight
compose bits values 0 0 0 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
let eye_mv = -1000
let phase_ps = 0
let p = 0
while p < 160
  let one = 10
  let zero = -10
  let k = 8
  while k < 68
    let v = dif[200 + 100*k + p]
    if bits[k] > 0.5
      if v < one
        let one = v
      end
    else
      if v > zero
        let zero = v
      end
    end
    let k = k + 1
  end
  if 1000*(one - zero) > eye_mv
    let eye_mv = 1000*(one - zero)
    let phase_ps = p
  end
  let p = p + 2
end
print in_swing_mv in_rise_ps in_fall_ps
print pre_swing_mv pre_rise_ps pre_fall_ps pre_overshoot_pct
print swing_mv eye_mv phase_ps rise_ps fall_ps overshoot_pct delay_ps supply_ma
.endc
.end

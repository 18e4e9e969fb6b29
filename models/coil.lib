* Peaking coil
* Lumped spiral: series L and R, and at each end an oxide capacitance to a
* substrate node that returns to the substrate through a spreading resistance.
* Series R is solved so that the whole model reads exactly q at f with end b at
* AC ground:
*   Ysh = 1/(rsub + 1/(j w cox)) = g + j b
*   (b + q g) rs^2 + q rs + (b + q g) (w l)^2 - w l = 0
.subckt coil a b sub l=1n q=5 freq=5g
.param omega = {2*3.14159265358979*freq}
.param cox = {4e-6*l}
.param rsub = 2k
.param wcr = {omega*cox*rsub}
.param gsh = {omega*omega*cox*cox*rsub/(1 + wcr*wcr)}
.param bsh = {omega*cox/(1 + wcr*wcr)}
.param ka = {bsh + q*gsh}
.param kc = {ka*omega*omega*l*l - omega*l}
.param rs = {(-q + sqrt(q*q - 4*ka*kc))/(2*ka)}

* series branch
lser a mid {l}
rser mid b {rs}

* oxide and substrate at each end
coxa a suba {cox}
rsuba suba sub {rsub}
coxb b subb {cox}
rsubb subb sub {rsub}
.ends coil

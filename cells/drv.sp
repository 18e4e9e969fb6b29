* Output driver
.subckt drv VDD VSS INP INN OUTP OUTN VBN VBNS LPP LPN LOP LON

* predriver pair
xpa PDN INP TP VSS sg13_lv_nmos w=48u l=0.13u ng=16  $ 104 uA/um at 5 mA
xpb PDP INN TP VSS sg13_lv_nmos w=48u l=0.13u ng=16  $ same as xpa
xpt TP VBN VSS VSS sg13_lv_nmos w=800u l=0.5u ng=400  $ 5 mA, 50 units, for full output switching at ff

* predriver loads
* Each load is two halves in series, 6.4 um wide so that each end's contact carries the
* whole tail, 5.23 mA at ff_wcs_hot, within 0.3 mA a contact pitch. A single 3 um rsil held 2.4 mA.
xrpp1 LPP MIDP VSS rsil w=6.4u l=38.47u  $ coil half, 86.7 ohm with xrpp2, 100 ohm less 13.0 ohm of its 2.2 nH coil
xrpp2 MIDP PDP VSS rsil w=6.4u l=38.47u  $ drain half
xrpn1 LPN MIDN VSS rsil w=6.4u l=38.47u  $ coil half, as xrpp1
xrpn2 MIDN PDN VSS rsil w=6.4u l=38.47u  $ drain half

* output pair
xoa OUTN PDP TO VSS sg13_lv_nmos w=170u l=0.13u ng=34  $ 53 uA/um, narrowest that keeps the tail 50 mV above VDS,sat at ss_hot
xob OUTP PDN TO VSS sg13_lv_nmos w=170u l=0.13u ng=34  $ same as xoa
xot TO VBNS VSS VSS sg13_lv_nmos w=360u l=0.5u ng=180  $ 9 mA at mid-scale, 25 uA/um

* back termination
xrop LOP OUTP VSS rsil w=8u l=51.62u  $ 50 ohm less 3.8 ohm of its 0.6 nH coil
xron LON OUTN VSS rsil w=8u l=51.62u  $ 50 ohm less 3.8 ohm of its 0.6 nH coil

.ends drv

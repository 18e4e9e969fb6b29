* CML 2:1 selector
.subckt sel2 VDD VSS AP AN BP BN SP SN OUTP OUTN LP LN VBNL

* loads
* The loads were sized for 1.91 mA. The tail on VBNL carries 2.04 mA at tt while M toggles, and
* held 2.24 mA at tt and 1.9 mA at ss with bcs passives at 1.14 V and 0 C, where the eye needs
* the swing. Its VDS, and so its current, falls with M's high level.
xrp LP OUTP VSS rsil w=2u l=38.43u $ 157 ohm less 18.7 ohm of its 3.5 nH coil
xrn LN OUTN VSS rsil w=2u l=38.43u $ 157 ohm less 18.7 ohm of its 3.5 nH coil

* A pair
xap OUTN AP sa VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 25 uA/um, light load on L2 and L5
xan OUTP AN sa VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 25 uA/um, light load on L2 and L5

* B pair
xbp OUTN BP sb VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 25 uA/um, light load on L2 and L5
xbn OUTP BN sb VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 25 uA/um, light load on L2 and L5

* select pair
xsa sa SN tail VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 25 uA/um, light load on M
xsb sb SP tail VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 25 uA/um, light load on M

* tail
* M's high level must sit low enough for the select pair to saturate, which leaves the tail
* little VDS. At a quarter of VBN's density it saturates about 35 mV lower than a tail on VBN.
xtail tail VBNL VSS VSS sg13_lv_nmos w=1280u l=0.5u ng=640 $ 80 times VBNL's diode: 2.24 mA held at tt, 10% under the ratio

* end dummies
* Each pair row ends in a dummy finger at each side, with its gate on VSS and both
* diffusions on the row's common source, so the outer fingers see the same neighbours.
xadum sa VSS sa VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ A row, one finger each end
xbdum sb VSS sb VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ B row, one finger each end
xsdum tail VSS tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ select row, one finger each end
.ends sel2

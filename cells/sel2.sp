* CML 2:1 selector
.subckt sel2 VDD VSS AP AN BP BN SP SN OUTP OUTN LP LN VBN

* loads
* The loads are sized for the 1.91 mA that the tail carries at tt, 4% short of
* 2 mA because its VDS sits below the bias diode's.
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
xtail tail VBN VSS VSS sg13_lv_nmos w=320u l=0.5u ng=160 $ 2 mA, 20 units

* end dummies
* Each pair row ends in a dummy finger at each side, with its gate on VSS and both
* diffusions on the row's common source, so the outer fingers see the same neighbours.
xadum sa VSS sa VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ A row, one finger each end
xbdum sb VSS sb VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ B row, one finger each end
xsdum tail VSS tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ select row, one finger each end
.ends sel2

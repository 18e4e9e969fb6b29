* CML latch
.subckt latch VDD VSS DP DN CKP CKN QP QN LP LN VBN

* loads
* The loads are sized for the 1.1 mA that the tail carries at tt, short of 1.2 mA because
* its VDS sits below the bias diode's. They are rppd, which moves by 10% over the corners.
xrp LP QP VSS rppd w=2u l=1.5755u $ 239 ohm, plus 22.8 ohm of its 5.2 nH coil
xrn LN QN VSS rppd w=2u l=1.5755u $ 239 ohm, plus 22.8 ohm of its 5.2 nH coil

* data pair
xdp QN DP sd VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 13.5 uA/um when tracking
xdn QP DN sd VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 13.5 uA/um when tracking

* cross pair
xxp QN QP sx VSS sg13_lv_nmos w=50u l=0.13u ng=25 $ carries the whole tail in hold, as data pair
xxn QP QN sx VSS sg13_lv_nmos w=50u l=0.13u ng=25 $ carries the whole tail in hold, as data pair

* clock pair
xcp sd CKP tail VSS sg13_lv_nmos w=48u l=0.13u ng=24 $ half the first cut, which halves the load on CKL
xcn sx CKN tail VSS sg13_lv_nmos w=48u l=0.13u ng=24 $ half the first cut, which halves the load on CKL

* tail
xtail tail VBN VSS VSS sg13_lv_nmos w=192u l=0.5u ng=96 $ 1.2 mA, 12 units

* wire loads
xcwqp QP VSS cparasitic c=10f $ 60 um route to next stage
xcwqn QN VSS cparasitic c=10f $ 60 um route to next stage
xcwsd sd VSS cparasitic c=5f $ local
xcwsx sx VSS cparasitic c=5f $ local
xcwtail tail VSS cparasitic c=5f $ local
.ends latch

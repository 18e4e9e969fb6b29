* Bias generator
.subckt bias VDD VSS IREF SW0 SW1 SW2 VBN VBNS VBNL

* reference diode with cascode
* The copy's drain is held at VBN, as the diode's is, by cascodes of one size.
* Without them the copy's VDS followed VDD - VSG and it ran 8% high at tt.
xcref IREF IREF RD VSS sg13_lv_nmos w=64u l=1u ng=16  $ cascode diode, long for a low VGS
xdref RD VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8  $ unit diode, 6.25 uA/um
xrfeed RD VBN VSS rppd w=1u l=3.7u  $ 1 kohm gate feed, filters tail kickback

* cascoded copy into the PMOS diode
xncopy CD VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8  $ 100 uA unit copy
xccopy PG IREF CD VSS sg13_lv_nmos w=64u l=1u ng=16  $ holds CD at VBN
xpdiode PG PG VDD VDD sg13_lv_pmos w=64u l=1u ng=16  $ 16 sixteenths, 4u each, low VSG

* fixed leg, 12 sixteenths
xpfix DFIX PG VDD VDD sg13_lv_pmos w=48u l=1u ng=12  $ 75 uA
xsfix VBNS VSS DFIX VDD sg13_lv_pmos w=12u l=0.13u ng=4  $ always on, matches the switch drop

* switched legs, 1 2 4 sixteenths
xp0 D0 PG VDD VDD sg13_lv_pmos w=4u l=1u ng=1  $ 6.25 uA
xp1 D1 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=2  $ 12.5 uA
xp2 D2 PG VDD VDD sg13_lv_pmos w=16u l=1u ng=4  $ 25 uA
xs0 VBNS SWB0 D0 VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ series switch, 1u per sixteenth
xs1 VBNS SWB1 D1 VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ series switch, 2 sixteenths
xs2 VBNS SWB2 D2 VDD sg13_lv_pmos w=4u l=0.13u ng=1  $ series switch, 4 sixteenths

* switch drive
xin0 SWB0 SW0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xip0 SWB0 SW0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xin1 SWB1 SW1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xip1 SWB1 SW1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xin2 SWB2 SW2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xip2 SWB2 SW2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility

* selector tail line
* The selector's tail stands below M's shifted high level, so it runs at a quarter of the unit
* density. Its VDS sits 0.2 V under this diode's, so it copies 0.9 of the ratio at tt.
xpsel VBNL PG VDD VDD sg13_lv_pmos w=20u l=1u ng=5  $ 31.25 uA, 5 sixteenths
xdsel VBNL VBNL VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8  $ 1.95 uA/um

* output diode
xdout VBNS VBNS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2  $ 25 uA/um at mid-scale

* VBNS decoupling
* The output stage's tail drain kicks its 360 um gate through CGD at every data edge, and the
* small output diode let VBNS move by 0.6% from one nanosecond to another with the pattern
* at ss_hot. The capacitor holds it.
xcdvbns VBNS VSS cap_cmim w=40u l=40u  $ 2.4 pF

* wire loads
xcwpg PG VSS cparasitic c=5f  $ short local
xcwcd CD VSS cparasitic c=3f  $ local
xcwrd RD VSS cparasitic c=3f  $ local
xcwvbn VBN VSS cparasitic c=15f  $ line leaves the cell
xcwvbns VBNS VSS cparasitic c=15f  $ line leaves the cell
xcwvbnl VBNL VSS cparasitic c=15f  $ line leaves the cell
xcwsw0 SWB0 VSS cparasitic c=3f  $ local
xcwsw1 SWB1 VSS cparasitic c=3f  $ local
xcwsw2 SWB2 VSS cparasitic c=3f  $ local
.ends bias

* CML divide-by-two
.subckt div2 VDD VSS CKP CKN MP MN SP SN VBN TOPM TOPS LMP LMN LSP LSN
+ imaster=6m islave=5m rmload=75 rsload=76 mshift=0.05 sshift=0.05

* load and shift values
.param wmload={imaster/1m*2u}
.param lmload={(rmload - 70e-6/wmload)*(wmload + 0.006u)/260}
.param wsload={islave/1m*2u}
.param lsload={(rsload - 70e-6/wsload)*(wsload + 0.006u)/260}
.param wmlevel={imaster/1m*2u}
.param lmlevel={(mshift/(0.9*imaster) - 70e-6/wmlevel)*(wmlevel + 0.006u)/260}
.param wslevel={islave/1m*2u}
.param lslevel={(sshift/(0.9*islave) - 70e-6/wslevel)*(wslevel + 0.006u)/260}

* level shifts
* Both shifts are small, so that the master's and slave's own outputs sit high and each latch's
* stack keeps its tail node up. With the clock held, the off clock device's VGS is the clock's low
* level less that node: with a 0.25 V master shift the node sat at 0.09 to 0.17 V, the off device
* carried up to 0.9 mA against the held state, and the master lost it at 100 C with the clock low.
* At 0.05 V it carries 0.47 mA at most, and the held master takes 0.16 mA or more to flip.
xrtopm VDD TOPM VSS rppd w={wmlevel} l={lmlevel}  $ 0.05 V at 0.9 of the master's tail
xrtops VDD TOPS VSS rppd w={wslevel} l={lslevel}  $ 0.05 V at 0.9 of the slave's tail

* master loads
* The loads are rppd, so that the held swing at ff_cold and the node time constant at ss_hot
* stay within 10% of typical.
xrmp LMP XP VSS rppd w={wmload} l={lmload}  $ 75 ohm, plus 9.2 ohm of its 1.5 nH coil: held swing of 260 mV at ss, bcs, 1.14 V, 100 C
xrmn LMN XN VSS rppd w={wmload} l={lmload}  $ 75 ohm, plus 9.2 ohm of its 1.5 nH coil: held swing of 260 mV at ss, bcs, 1.14 V, 100 C

* master, tracks while CK is high
xmdp XN SN DM VSS sg13_lv_nmos w=50u l=0.13u ng=10  $ 120 uA/um when steered, light load on S
xmdn XP SP DM VSS sg13_lv_nmos w=50u l=0.13u ng=10  $ 120 uA/um when steered, light load on S
xmxp XN XP XM VSS sg13_lv_nmos w=80u l=0.13u ng=16  $ wider than the data pair, so the held state is fully switched at ff_cold
xmxn XP XN XM VSS sg13_lv_nmos w=80u l=0.13u ng=16  $ wider than the data pair, so the held state is fully switched at ff_cold
xmcp DM CKP TM VSS sg13_lv_nmos w=60u l=0.13u ng=12  $ triode when on; narrow enough for ckin at 12.5 GHz
xmcn XM CKN TM VSS sg13_lv_nmos w=60u l=0.13u ng=12  $ triode when on; narrow enough for ckin at 12.5 GHz
xmt TM VBN VSS VSS sg13_lv_nmos w={16u*imaster/100u} l=0.5u ng={8*imaster/100u}  $ 60 units, 6 mA

* M, the master's outputs shifted down for the selector
* The selector's select pair saturates with 50 mV to spare at 1.14 V and 0 C only with M high
* about 0.3 V below VDD, while the master holds its state at 100 C only with its own outputs
* 0.05 V below VDD. A shift in the master's loads moves both together, so M is taken through a
* resistor that carries a small constant current, and the capacitor across it passes the edges.
* M stays DC-coupled and holds with the clock stopped. The resistor is rppd, as the loads are.
xrlp XP MP VSS rppd w=1u l=14.8192u  $ 3.9 kohm: 0.24 V at the bleed's 61 uA at tt
xrln XN MN VSS rppd w=1u l=14.8192u  $ 3.9 kohm: 0.24 V at the bleed's 61 uA at tt
xclp XP MP cap_cmim w=18u l=18u  $ 0.49 pF: the eye at ss_bcs_cold wants more, 12.5 GHz division at ss_hot less
xcln XN MN cap_cmim w=18u l=18u  $ 0.49 pF: the eye at ss_bcs_cold wants more, 12.5 GHz division at ss_hot less
xblp MP VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4  $ half a unit, the bleed
xbln MN VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4  $ half a unit, the bleed

* slave loads
xrsp LSP SP VSS rppd w={wsload} l={lsload}  $ 76 ohm, plus 7.4 ohm of its 1.2 nH coil
xrsn LSN SN VSS rppd w={wsload} l={lsload}  $ 76 ohm, plus 7.4 ohm of its 1.2 nH coil

* slave, tracks while CK is low
xsdp SN XP DS VSS sg13_lv_nmos w=50u l=0.13u ng=10  $ 100 uA/um when steered, light load on the master
xsdn SP XN DS VSS sg13_lv_nmos w=50u l=0.13u ng=10  $ 100 uA/um when steered, light load on the master
xsxp SN SP XS VSS sg13_lv_nmos w=80u l=0.13u ng=16  $ as the master's cross pair
xsxn SP SN XS VSS sg13_lv_nmos w=80u l=0.13u ng=16  $ as the master's cross pair
xscp DS CKN TS VSS sg13_lv_nmos w=60u l=0.13u ng=12  $ as the master's clock pair
xscn XS CKP TS VSS sg13_lv_nmos w=60u l=0.13u ng=12  $ as the master's clock pair
xst TS VBN VSS VSS sg13_lv_nmos w={16u*islave/100u} l=0.5u ng={8*islave/100u}  $ 50 units, 5 mA, as fast as the master

* wire loads
xcwxp XP VSS cparasitic c=8f  $ loop wiring
xcwxn XN VSS cparasitic c=8f  $ loop wiring
xcwmp MP VSS cparasitic c=15f  $ M leaves the block
xcwmn MN VSS cparasitic c=15f  $ M leaves the block
xcwcp MP VSS cparasitic c=4f  $ capacitor's lower plate
xcwcn MN VSS cparasitic c=4f  $ capacitor's lower plate
xcwsp SP VSS cparasitic c=8f  $ loop wiring
xcwsn SN VSS cparasitic c=8f  $ loop wiring
xcwdm DM VSS cparasitic c=3f  $ short stack node
xcwxm XM VSS cparasitic c=3f  $ short stack node
xcwtm TM VSS cparasitic c=3f  $ short stack node
xcwds DS VSS cparasitic c=3f  $ short stack node
xcwxs XS VSS cparasitic c=3f  $ short stack node
xcwts TS VSS cparasitic c=3f  $ short stack node
.ends div2

* CML divide-by-two
.subckt div2 VDD VSS CKP CKN MP MN VBN TOP LMP LMN LSP LSN
+ imaster=6m islave=3m swing=0.35 ratio=0.75 shift=0.25 shiftratio=0.9
+ rmcoil=13.0 rscoil=17.5 ltop=0.13u
+ wmdata=75u wmcross=50u wmclock=100u wsdata=60u wscross=60u wsclock=60u

* load and shift values
* The loads are sized for about 0.75 of the mirror's current, which is what reaches the
* switched-on pair at tt because the tails sit at low VDS. The shift resistor sees about
* 0.9 of both mirrors.
.param wload=2u
.param lmload={(swing/(ratio*imaster) - rmcoil - 9e-6/wload)*(wload + 0.01u)/7}
.param lsload={(swing/(ratio*islave) - rscoil - 9e-6/wload)*(wload + 0.01u)/7}
.param wlevel=12u
.param llevel={(shift/(shiftratio*(imaster + islave)) - 70e-6/wlevel)*(wlevel + 0.006u)/260}

* level shift
xrtop VDD TOP VSS rppd w={wlevel} l={llevel}  $ 0.25 V over both tails

* master loads
xrmp LMP MP VSS rsil w={wload} l={lmload}  $ 78 ohm less 13.0 ohm of its 2.2 nH coil
xrmn LMN MN VSS rsil w={wload} l={lmload}  $ 78 ohm less 13.0 ohm of its 2.2 nH coil

* master, tracks while CK is high
xmdp MN SN DM VSS sg13_lv_nmos w={wmdata} l={ltop} ng={wmdata/5u}  $ 60 uA/um when steered
xmdn MP SP DM VSS sg13_lv_nmos w={wmdata} l={ltop} ng={wmdata/5u}  $ 60 uA/um when steered
xmxp MN MP XM VSS sg13_lv_nmos w={wmcross} l={ltop} ng={wmcross/5u}  $ smaller than data pair, less load on M
xmxn MP MN XM VSS sg13_lv_nmos w={wmcross} l={ltop} ng={wmcross/5u}  $ smaller than data pair, less load on M
xmcp DM CKP TM VSS sg13_lv_nmos w={wmclock} l=0.13u ng={wmclock/5u}  $ triode when on, 0.05 to 0.1 V
xmcn XM CKN TM VSS sg13_lv_nmos w={wmclock} l=0.13u ng={wmclock/5u}  $ triode when on, 0.05 to 0.1 V
xmt TM VBN VSS VSS sg13_lv_nmos w={16u*imaster/100u} l=0.5u ng={8*imaster/100u}  $ 60 units, 6 mA for the ss_hot toggle

* slave loads
xrsp LSP SP VSS rsil w={wload} l={lsload}  $ 156 ohm less 17.5 ohm of its 3.2 nH coil
xrsn LSN SN VSS rsil w={wload} l={lsload}  $ 156 ohm less 17.5 ohm of its 3.2 nH coil

* slave, tracks while CK is low
xsdp SN MP DS VSS sg13_lv_nmos w={wsdata} l={ltop} ng={wsdata/5u}  $ 37 uA/um when steered
xsdn SP MN DS VSS sg13_lv_nmos w={wsdata} l={ltop} ng={wsdata/5u}  $ 37 uA/um when steered
xsxp SN SP XS VSS sg13_lv_nmos w={wscross} l={ltop} ng={wscross/5u}  $ same as slave data pair
xsxn SP SN XS VSS sg13_lv_nmos w={wscross} l={ltop} ng={wscross/5u}  $ same as slave data pair
xscp DS CKN TS VSS sg13_lv_nmos w={wsclock} l=0.13u ng={wsclock/5u}  $ triode when on
xscn XS CKP TS VSS sg13_lv_nmos w={wsclock} l=0.13u ng={wsclock/5u}  $ triode when on
xst TS VBN VSS VSS sg13_lv_nmos w={16u*islave/100u} l=0.5u ng={8*islave/100u}  $ 30 units, 3 mA

* wire loads
xcwmp MP VSS cparasitic c=15f  $ M leaves the block
xcwmn MN VSS cparasitic c=15f  $ M leaves the block
xcwsp SP VSS cparasitic c=8f  $ loop wiring
xcwsn SN VSS cparasitic c=8f  $ loop wiring
xcwdm DM VSS cparasitic c=3f  $ short stack node
xcwxm XM VSS cparasitic c=3f  $ short stack node
xcwtm TM VSS cparasitic c=3f  $ short stack node
xcwds DS VSS cparasitic c=3f  $ short stack node
xcwxs XS VSS cparasitic c=3f  $ short stack node
xcwts TS VSS cparasitic c=3f  $ short stack node
.ends div2

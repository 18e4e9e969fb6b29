* Offset trim DAC
.subckt dac VDD VSS T0 T1 T2 T3 T4 OUTP OUTN VBN

* bit drive
xa0n TB0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xa0p TB0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xb0n TT0 TB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xb0p TT0 TB0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xa1n TB1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xa1p TB1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xb1n TT1 TB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xb1p TT1 TB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xa2n TB2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xa2p TB2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xb2n TT2 TB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xb2p TT2 TB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xa3n TB3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xa3p TB3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xb3n TT3 TB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xb3p TT3 TB3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xa4n TB4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xa4p TB4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility
xb4n TT4 TB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, static code
xb4p TT4 TB4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the nmos for mobility

* steering pairs, a set bit pulls OUTN
xn0 OUTN TT0 S0 VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ 1u per unit
xp0 OUTP TB0 S0 VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xn0
xn1 OUTN TT1 S1 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ 1u per unit, 2 units
xp1 OUTP TB1 S1 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ 1u per unit, 2 units
xn2 OUTN TT2 S2 VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ 1u per unit, 4 units
xp2 OUTP TB2 S2 VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ 1u per unit, 4 units
xn3 OUTN TT3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ 1u per unit, 8 units
xp3 OUTP TB3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ 1u per unit, 8 units
xn4 OUTN TT4 S4 VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ 1u per unit, 16 units
xp4 OUTP TB4 S4 VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ 1u per unit, 16 units

* unit sinks
* Each unit is two l=0.5u devices in series, so it mirrors the l=0.5u unit diode
* at 35 uA while 1 um of gate length holds the 3-sigma MSB step error under 0.5 LSB.
xu0a S0 VBN M0 VSS sg13_lv_nmos w=11.2u l=0.5u ng=4  $ 1 unit
xu0b M0 VBN VSS VSS sg13_lv_nmos w=11.2u l=0.5u ng=4  $ lower half of the unit stack
xu1a S1 VBN M1 VSS sg13_lv_nmos w=22.4u l=0.5u ng=8  $ 2 units
xu1b M1 VBN VSS VSS sg13_lv_nmos w=22.4u l=0.5u ng=8  $ lower half of the unit stack
xu2a S2 VBN M2 VSS sg13_lv_nmos w=44.8u l=0.5u ng=16  $ 4 units
xu2b M2 VBN VSS VSS sg13_lv_nmos w=44.8u l=0.5u ng=16  $ lower half of the unit stack
xu3a S3 VBN M3 VSS sg13_lv_nmos w=89.6u l=0.5u ng=32  $ 8 units
xu3b M3 VBN VSS VSS sg13_lv_nmos w=89.6u l=0.5u ng=32  $ lower half of the unit stack
xu4a S4 VBN M4 VSS sg13_lv_nmos w=179.2u l=0.5u ng=64  $ 16 units
xu4b M4 VBN VSS VSS sg13_lv_nmos w=179.2u l=0.5u ng=64  $ lower half of the unit stack

* spare unit
* The 32nd place of the unit array keeps its gates on VBN, so that every unit sees the
* same neighbours, and its drains and sources sit on VSS, so it carries no current.
xspare VSS VBN VSS VSS sg13_lv_nmos w=22.4u l=0.5u ng=8  $ both halves of one unit
.ends dac

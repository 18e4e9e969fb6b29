* bayside-mux top level
.subckt bayside_mux VDD VSS CKP CKN D0P D0N D1P D1N OUTP OUTN IREF SW0 SW1 SW2 T0 T1 T2 T3 T4 DCKP DCKN

* bias tree
xbias VDD VSS IREF SW0 SW1 SW2 VBN VBNS VBNL bias

* clock input buffer and divider
* ckbuf_in's output sits 0.1 to 0.65 V below VDD, so that div2's off clock device is cut off
* when the clock stops low at ff_cold and the on device carries the tail at ss_hot.
xckin VDD VSS CKP CKN CIP CIN VBN TCKIN LCKINP LCKINN ckbuf itail=5m shift=0.1 swing=0.5245 rcoil=7.4 wpair=80u ngpair=16
xdiv VDD VSS CIP CIN MP MN SP SN VBN TDIVM TDIVS LMP LMN LSP LSN div2

* latch clock buffer
* CKL is taken from the slave, which moves half a clock period after M. With the buffer's
* and the latches' delays, each retimed edge then lands 27 to 66 ps into the half period in
* which its stream is deselected, at every corner.
xcklat VDD VSS SP SN CKLP CKLN VBN TCKL LCKLP LCKLN ckbuf itail=3m shift=0.25 swing=0.33 rcoil=12.0 wpair=60u ngpair=12

* divided clock out
xckdck VDD VSS CKLP CKLN DCKP DCKN VBN TDCK LDCKP LDCKN ckbuf itail=1m shift=0.05 swing=0.3 rcoil=10.9 wpair=16u ngpair=4

* D0 path: flip-flop
xl1 VDD VSS D0P D0N CKLP CKLN Q1P Q1N LQ1P LQ1N VBN latch
xl2 VDD VSS Q1P Q1N CKLN CKLP Q2P Q2N LQ2P LQ2N VBN latch

* D1 path: flip-flop and latch
xl3 VDD VSS D1P D1N CKLP CKLN Q3P Q3N LQ3P LQ3N VBN latch
xl4 VDD VSS Q3P Q3N CKLN CKLP Q4P Q4N LQ4P LQ4N VBN latch
xl5 VDD VSS Q4P Q4N CKLP CKLN Q5P Q5N LQ5P LQ5N VBN latch

* selector and driver
xsel VDD VSS Q2P Q2N Q5P Q5N MP MN SOP SON LSOP LSON VBNL sel2
xdrv VDD VSS SOP SON OUTP OUTN VBN VBNS LPDP LPDN LOUTP LOUTN drv
xdac VDD VSS T0 T1 T2 T3 T4 OUTP OUTN VBN dac

* routes between drawn cells, from the floorplan
xcwdacp OUTP VSS cparasitic c=4f  $ dac to driver, 50 um of Metal3
xcwdacn OUTN VSS cparasitic c=4f  $ dac to driver, 50 um of Metal3
xcwsop SOP VSS cparasitic c=4.5f  $ selector to driver, 60 um of Metal3
xcwson SON VSS cparasitic c=4.5f  $ selector to driver, 60 um of Metal3
xcwpadp OUTP VSS cparasitic c=9.5f  $ driver to pad, 100 um of 10 um TopMetal2
xcwpadn OUTN VSS cparasitic c=9.5f  $ driver to pad, 100 um of 10 um TopMetal2

* coil feeds of drawn cells, from the floorplan
xcwloutp LOUTP VSS cparasitic c=7.8f  $ 80 um of 4 um TopMetal1
xcwloutn LOUTN VSS cparasitic c=7.8f  $ 80 um of 4 um TopMetal1
xcwlpdp LPDP VSS cparasitic c=10.3f  $ 120 um of 2 um TopMetal1
xcwlpdn LPDN VSS cparasitic c=10.3f  $ 120 um of 2 um TopMetal1
xcwlsop LSOP VSS cparasitic c=12.9f  $ 150 um of 2 um TopMetal1
xcwlson LSON VSS cparasitic c=12.9f  $ 150 um of 2 um TopMetal1

* peaking coils, off core
* The selector, predriver and output coils were set by sweeps of the whole macro for the
* ss_hot output edge. They sit above m = 0.35, which leaves 10% overshoot at ff_cold.
xlckinp TCKIN LCKINP VSS coil l=1.2n
xlckinn TCKIN LCKINN VSS coil l=1.2n
xlmp TDIVM LMP VSS coil l=1.5n
xlmn TDIVM LMN VSS coil l=1.5n
xlsp TDIVS LSP VSS coil l=1.2n
xlsn TDIVS LSN VSS coil l=1.2n
xlcklp TCKL LCKLP VSS coil l=2.0n
xlckln TCKL LCKLN VSS coil l=2.0n
xldckp TDCK LDCKP VSS coil l=1.8n
xldckn TDCK LDCKN VSS coil l=1.8n
xlq1p VDD LQ1P VSS coil l=5.2n
xlq1n VDD LQ1N VSS coil l=5.2n
xlq2p VDD LQ2P VSS coil l=5.2n
xlq2n VDD LQ2N VSS coil l=5.2n
xlq3p VDD LQ3P VSS coil l=5.2n
xlq3n VDD LQ3N VSS coil l=5.2n
xlq4p VDD LQ4P VSS coil l=5.2n
xlq4n VDD LQ4N VSS coil l=5.2n
xlq5p VDD LQ5P VSS coil l=5.2n
xlq5n VDD LQ5N VSS coil l=5.2n
xlsop VDD LSOP VSS coil l=3.5n
xlson VDD LSON VSS coil l=3.5n
xlpdp VDD LPDP VSS coil l=2.2n
xlpdn VDD LPDN VSS coil l=2.2n
xloutp VDD LOUTP VSS coil l=0.6n
xloutn VDD LOUTN VSS coil l=0.6n
.ends bayside_mux

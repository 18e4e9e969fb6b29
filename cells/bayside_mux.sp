* bayside-mux top level
.subckt bayside_mux VDD VSS CKP CKN D0P D0N D1P D1N OUTP OUTN IREF SW0 SW1 SW2 T0 T1 T2 T3 T4 DCKP DCKN

* bias tree
xbias VDD VSS IREF SW0 SW1 SW2 VBN VBNS bias

* clock input buffer and divider
xckin VDD VSS CKP CKN CIP CIN VBN TCKIN LCKINP LCKINN ckbuf itail=3m
xdiv VDD VSS CIP CIN MP MN VBN TDIV LMP LMN LSP LSN div2

* latch clock buffers
xcklat1 VDD VSS MP MN CL1P CL1N VBN TCKL1 LCKL1P LCKL1N ckbuf itail=1m
xcklat2 VDD VSS CL1P CL1N CKLP CKLN VBN TCKL2 LCKL2P LCKL2N ckbuf itail=2.5m

* divided clock out
xckdck VDD VSS CKLP CKLN DCKP DCKN VBN TDCK LDCKP LDCKN ckbuf itail=1m

* D0 path: flip-flop
xl1 VDD VSS D0P D0N CKLN CKLP Q1P Q1N LQ1P LQ1N VBN latch
xl2 VDD VSS Q1P Q1N CKLP CKLN Q2P Q2N LQ2P LQ2N VBN latch

* D1 path: flip-flop and latch
xl3 VDD VSS D1P D1N CKLN CKLP Q3P Q3N LQ3P LQ3N VBN latch
xl4 VDD VSS Q3P Q3N CKLP CKLN Q4P Q4N LQ4P LQ4N VBN latch
xl5 VDD VSS Q4P Q4N CKLN CKLP Q5P Q5N LQ5P LQ5N VBN latch

* selector and driver
xsel VDD VSS Q2P Q2N Q5P Q5N MP MN SOP SON LSOP LSON VBN sel2
xdrv VDD VSS SOP SON OUTP OUTN VBN VBNS LPDP LPDN LOUTP LOUTN drv
xdac VDD VSS T0 T1 T2 T3 T4 OUTP OUTN VBN dac

* peaking coils, off core
xlckinp TCKIN LCKINP VSS coil l=0.5n
xlckinn TCKIN LCKINN VSS coil l=0.5n
xlmp TDIV LMP VSS coil l=0.5n
xlmn TDIV LMN VSS coil l=0.5n
xlsp TDIV LSP VSS coil l=0.5n
xlsn TDIV LSN VSS coil l=0.5n
xlckl1p TCKL1 LCKL1P VSS coil l=0.5n
xlckl1n TCKL1 LCKL1N VSS coil l=0.5n
xlckl2p TCKL2 LCKL2P VSS coil l=0.5n
xlckl2n TCKL2 LCKL2N VSS coil l=0.5n
xldckp TDCK LDCKP VSS coil l=0.5n
xldckn TDCK LDCKN VSS coil l=0.5n
xlq1p VDD LQ1P VSS coil l=0.5n
xlq1n VDD LQ1N VSS coil l=0.5n
xlq2p VDD LQ2P VSS coil l=0.5n
xlq2n VDD LQ2N VSS coil l=0.5n
xlq3p VDD LQ3P VSS coil l=0.5n
xlq3n VDD LQ3N VSS coil l=0.5n
xlq4p VDD LQ4P VSS coil l=0.5n
xlq4n VDD LQ4N VSS coil l=0.5n
xlq5p VDD LQ5P VSS coil l=0.5n
xlq5n VDD LQ5N VSS coil l=0.5n
xlsop VDD LSOP VSS coil l=0.5n
xlson VDD LSON VSS coil l=0.5n
xlpdp VDD LPDP VSS coil l=0.5n
xlpdn VDD LPDN VSS coil l=0.5n
xloutp VDD LOUTP VSS coil l=0.5n
xloutn VDD LOUTN VSS coil l=0.5n
.ends bayside_mux

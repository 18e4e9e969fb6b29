* div2 rate bench
.include ../../cells/ckbuf.sp
.include ../../cells/div2.sp
.include ../../cells/sel2.sp
.include ../../cells/latch.sp
.param fck=10g
.param shiftin=0.15
.param swingin=0.4
.param lin=2.1n
.param rin=12.5
.param win=72u
.param iin=3m
.param rmcoil=13
.param rscoil=17.5
.param lm=2.2n
.param ls=3.2n
.param imaster=5m
.param islave=3m
.param ltop=0.13u
.param wmdata=75u
.param wmcross=50u
.param wmclock=100u
.param wsdata=60u
.param wscross=60u
.param wsclock=60u
.param ratio=0.75
.param sdiv=0.25
.param wl1=12u
.param il2=2.5m
.param wl2=32u
.param ll1=2.3n
.param rl1=13.5
.param ll2=4.0n
.param rl2=20.3
.option method=gear reltol=1e-4

* supply and bias
vdd VDD 0 {vdd}
iref VDD VBN 100u
xunit VBN VBN 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

* clock from 50 ohm, 20 ps edges
vckp CKSP 0 pulse({vdd-0.25} {vdd} {0.25/fck} 20p 20p {0.5/fck-20p} {1/fck})
vckn CKSN 0 pulse({vdd} {vdd-0.25} {0.25/fck} 20p 20p {0.5/fck-20p} {1/fck})
rckp CKSP CKP 50
rckn CKSN CKN 50

* clock input buffer
xin VDD 0 CKP CKN CIP CIN VBN TIN LINP LINN ckbuf itail={iin} shift={shiftin} swing={swingin} rcoil={rin} wpair={win} ngpair={win/4.5u}
xlinp TIN LINP 0 coil l={lin}
xlinn TIN LINN 0 coil l={lin}

* divider
xdiv VDD 0 CIP CIN MP MN VBN TDIV LMP LMN LSP LSN div2 imaster={imaster} islave={islave} rmcoil={rmcoil} rscoil={rscoil} ltop={ltop}
+ wmdata={wmdata} wmcross={wmcross} wmclock={wmclock} wsdata={wsdata} wscross={wscross} wsclock={wsclock} ratio={ratio} shift={sdiv}
xlmp TDIV LMP 0 coil l={lm}
xlmn TDIV LMN 0 coil l={lm}
xlsp TDIV LSP 0 coil l={ls}
xlsn TDIV LSN 0 coil l={ls}

* selector as the load on M, data held
vdhi DHI 0 {vdd}
vdlo DLO 0 {vdd-0.3}
xsel VDD 0 DHI DLO DLO DHI MP MN SOP SON LSOP LSON VBN sel2
xlsop VDD LSOP 0 coil l=1.72n
xlson VDD LSON 0 coil l=1.72n

* latch clock buffers
xl1 VDD 0 MP MN C1P C1N VBN TL1 LL1P LL1N ckbuf itail=1m shift=0.05 swing=0.3 rcoil={rl1} wpair={wl1} ngpair=4
xll1p TL1 LL1P 0 coil l={ll1}
xll1n TL1 LL1N 0 coil l={ll1}
xl2 VDD 0 C1P C1N CKLP CKLN VBN TL2 LL2P LL2N ckbuf itail={il2} shift=0.25 swing=0.3 rcoil={rl2} wpair={wl2} ngpair=8
xll2p TL2 LL2P 0 coil l={ll2}
xll2n TL2 LL2N 0 coil l={ll2}

* five latches on CKL
xq1 VDD 0 DHI DLO CKLN CKLP Q1P Q1N LQ1P LQ1N VBN latch
xq2 VDD 0 DHI DLO CKLP CKLN Q2P Q2N LQ2P LQ2N VBN latch
xq3 VDD 0 DHI DLO CKLN CKLP Q3P Q3N LQ3P LQ3N VBN latch
xq4 VDD 0 DHI DLO CKLP CKLN Q4P Q4N LQ4P LQ4N VBN latch
xq5 VDD 0 DHI DLO CKLN CKLP Q5P Q5N LQ5P LQ5N VBN latch
xlq1p VDD LQ1P 0 coil l=5.2n
xlq1n VDD LQ1N 0 coil l=5.2n
xlq2p VDD LQ2P 0 coil l=5.2n
xlq2n VDD LQ2N 0 coil l=5.2n
xlq3p VDD LQ3P 0 coil l=5.2n
xlq3n VDD LQ3N 0 coil l=5.2n
xlq4p VDD LQ4P 0 coil l=5.2n
xlq4n VDD LQ4N 0 coil l=5.2n
xlq5p VDD LQ5P 0 coil l=5.2n
xlq5n VDD LQ5N 0 coil l=5.2n

* divided clock out into 50 fF
xdck VDD 0 CKLP CKLN DCKP DCKN VBN TDCK LDCKP LDCKN ckbuf itail=1m shift=0.05 swing=0.3 rcoil=10.9 wpair=16u ngpair=4
xldckp TDCK LDCKP 0 coil l=1.8n
xldckn TDCK LDCKN 0 coil l=1.8n
cdckp DCKP 0 50f
cdckn DCKN 0 50f

* divider phase, M high with CK low
.ic v(MP)={vdd-0.25} v(MN)={vdd-0.55} v(xdiv.SP)={vdd-0.25} v(xdiv.SN)={vdd-0.55}

.save v(CKP) v(CKN) v(CIP) v(CIN) v(MP) v(MN) v(CKLP) v(CKLN) v(DCKP) v(DCKN) v(xdiv.SP) v(xdiv.SN) v(C1P) v(C1N)

.control
tran 0.5p 2.8n
meas tran m_high max v(MP) from=1.5n to=2.6n
meas tran m_low min v(MP) from=1.5n to=2.6n
meas tran ckl_high max v(CKLP) from=1.5n to=2.6n
meas tran ckl_low min v(CKLP) from=1.5n to=2.6n
wrdata div2_rate.txt v(CKP) v(CKN) v(CIP) v(CIN) v(MP) v(MN) v(CKLP) v(CKLN) v(DCKP) v(DCKN) v(xdiv.SP) v(xdiv.SN) v(C1P) v(C1N)
.endc
.end

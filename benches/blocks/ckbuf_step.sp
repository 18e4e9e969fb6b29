* ckbuf step bench
.option method=gear reltol=1e-4

* supply and bias
vdd VDD 0 {vdd}
iref VDD VBN 100u
xunit VBN VBN 0 0 sg13_lv_nmos w=16u l=0.5u ng=8

* clock pins from 50 ohm, one rising edge at 100 ps
vckp CKSP 0 pwl(0 {vdd-0.25} 100p {vdd-0.25} 120p {vdd})
vckn CKSN 0 pwl(0 {vdd} 100p {vdd} 120p {vdd-0.25})
rckp CKSP CKP 50
rckn CKSN CKN 50

* ckbuf_in into the divider clock pairs
xin VDD 0 CKP CKN CIP CIN VBN TIN LINP LINN ckbuf itail=5m shift=0.1 swing=0.5245 rcoil=7.4 wpair=80u ngpair=16
xlinp TIN LINP 0 coil l=1.2n
xlinn TIN LINN 0 coil l=1.2n
xdiv VDD 0 CIP CIN MP MN SP SN VBN TDIVM TDIVS LMP LMN LSP LSN div2
xlmp TDIVM LMP 0 coil l=1.5n
xlmn TDIVM LMN 0 coil l=1.5n
xlsp TDIVS LSP 0 coil l=1.2n
xlsn TDIVS LSN 0 coil l=1.2n

* slave-level step from 50 ohm in place of the divider's slave output
vsp SSP 0 pwl(0 {vdd-0.45} 100p {vdd-0.45} 120p {vdd-0.05})
vsn SSN 0 pwl(0 {vdd-0.05} 100p {vdd-0.05} 120p {vdd-0.45})
rsp SSP XSP 50
rsn SSN XSN 50

* latch clock buffer
xl2 VDD 0 XSP XSN CKLP CKLN VBN TL2 LL2P LL2N ckbuf itail=3m shift=0.25 swing=0.33 rcoil=12.0 wpair=60u ngpair=12
xll2p TL2 LL2P 0 coil l=2.0n
xll2n TL2 LL2N 0 coil l=2.0n

* five latches on CKL, data held
vdhi DHI 0 {vdd}
vdlo DLO 0 {vdd-0.3}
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

* divider held, M high
.ic v(MP)={vdd-0.05} v(MN)={vdd-0.5} v(SP)={vdd-0.05} v(SN)={vdd-0.45}

.save v(CIP) v(CIN) v(CKLP) v(CKLN) v(DCKP) v(DCKN)

.control
tran 0.5p 900p
echo "step at 100 ps, 20-80% of each differential output"
let ci_diff = v(cip) - v(cin)
meas tran ci_before avg ci_diff from=40p to=95p
meas tran ci_after avg ci_diff from=750p to=900p
let ci_low = ci_before + 0.2*(ci_after - ci_before)
let ci_high = ci_before + 0.8*(ci_after - ci_before)
meas tran ci_t20 when ci_diff=$&ci_low cross=1
meas tran ci_t80 when ci_diff=$&ci_high cross=1
let ci_rise_ps = (ci_t80 - ci_t20)*1e12
let ci_delay_ps = (ci_t20 - 110p)*1e12
let ci_step_mv = (ci_after - ci_before)*1e3
print ci_step_mv ci_rise_ps ci_delay_ps
let ckl_diff = v(cklp) - v(ckln)
meas tran ckl_before avg ckl_diff from=40p to=95p
meas tran ckl_after avg ckl_diff from=750p to=900p
let ckl_low = ckl_before + 0.2*(ckl_after - ckl_before)
let ckl_high = ckl_before + 0.8*(ckl_after - ckl_before)
meas tran ckl_t20 when ckl_diff=$&ckl_low cross=1
meas tran ckl_t80 when ckl_diff=$&ckl_high cross=1
let ckl_rise_ps = (ckl_t80 - ckl_t20)*1e12
let ckl_delay_ps = (ckl_t20 - 110p)*1e12
let ckl_step_mv = (ckl_after - ckl_before)*1e3
print ckl_step_mv ckl_rise_ps ckl_delay_ps
let dck_diff = v(dckp) - v(dckn)
meas tran dck_before avg dck_diff from=40p to=95p
meas tran dck_after avg dck_diff from=750p to=900p
let dck_low = dck_before + 0.2*(dck_after - dck_before)
let dck_high = dck_before + 0.8*(dck_after - dck_before)
meas tran dck_t20 when dck_diff=$&dck_low cross=1
meas tran dck_t80 when dck_diff=$&dck_high cross=1
let dck_rise_ps = (dck_t80 - dck_t20)*1e12
let dck_delay_ps = (dck_t20 - 110p)*1e12
let dck_step_mv = (dck_after - dck_before)*1e3
print dck_step_mv dck_rise_ps dck_delay_ps
.endc
.end

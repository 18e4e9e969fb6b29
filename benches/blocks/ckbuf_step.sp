* ckbuf step bench
.include ../../cells/ckbuf.sp
.include ../../cells/div2.sp
.include ../../cells/latch.sp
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
xin VDD 0 CKP CKN CIP CIN VBN TIN LINP LINN ckbuf itail=5m shift=0.12 swing=0.5 rcoil=12.5 wpair=120u ngpair=24
xlinp TIN LINP 0 coil l=2.1n
xlinn TIN LINN 0 coil l=2.1n
xdiv VDD 0 CIP CIN MP MN VBN TDIV LMP LMN LSP LSN div2
xlmp TDIV LMP 0 coil l=2.2n
xlmn TDIV LMN 0 coil l=2.2n
xlsp TDIV LSP 0 coil l=3.2n
xlsn TDIV LSN 0 coil l=3.2n

* M-level step from 50 ohm in place of the divider output
vmp SMP 0 pwl(0 {vdd-0.55} 100p {vdd-0.55} 120p {vdd-0.25})
vmn SMN 0 pwl(0 {vdd-0.25} 100p {vdd-0.25} 120p {vdd-0.55})
rmp SMP XMP 50
rmn SMN XMN 50

* latch clock buffers
xl1 VDD 0 XMP XMN C1P C1N VBN TL1 LL1P LL1N ckbuf itail=1m shift=0.05 swing=0.3 rcoil=13.5 wpair=12u ngpair=4
xll1p TL1 LL1P 0 coil l=2.3n
xll1n TL1 LL1N 0 coil l=2.3n
xl2 VDD 0 C1P C1N CKLP CKLN VBN TL2 LL2P LL2N ckbuf itail=4m shift=0.25 swing=0.3 rcoil=20.3 wpair=50u ngpair=10
xll2p TL2 LL2P 0 coil l=4.0n
xll2n TL2 LL2N 0 coil l=4.0n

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
.ic v(MP)={vdd-0.25} v(MN)={vdd-0.55} v(xdiv.SP)={vdd-0.25} v(xdiv.SN)={vdd-0.55}

.save v(CIP) v(CIN) v(C1P) v(C1N) v(CKLP) v(CKLN) v(DCKP) v(DCKN)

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
let c1_diff = v(c1p) - v(c1n)
meas tran c1_before avg c1_diff from=40p to=95p
meas tran c1_after avg c1_diff from=750p to=900p
let c1_low = c1_before + 0.2*(c1_after - c1_before)
let c1_high = c1_before + 0.8*(c1_after - c1_before)
meas tran c1_t20 when c1_diff=$&c1_low cross=1
meas tran c1_t80 when c1_diff=$&c1_high cross=1
let c1_rise_ps = (c1_t80 - c1_t20)*1e12
let c1_delay_ps = (c1_t20 - 110p)*1e12
let c1_step_mv = (c1_after - c1_before)*1e3
print c1_step_mv c1_rise_ps c1_delay_ps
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

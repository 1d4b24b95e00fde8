TROPA transmit sequence through the control block
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_hf.spice
.include ../build/xschem/tropa_bias.spice
.include ../build/xschem/tropa_ovp.spice
.include ../build/xschem/tropa_ramp.spice
.include ../spice/tropa_core.spice
.include ../spice/tropa_rf.spice
.include ../build/rtl/tropa_ctrl_evt.spice
.include ../spice/tropa.spice

.param vdd=1.8 vdd_pa=3.3
.param f0=2.45e9

.include top_fixture.spice

* pins move on falling clock edges and act on the next rising edge
* enabled at 203.125 ns, where the ramp starts and reaches code 15 at 2078.125 ns; low range at 2203.125 ns,
* high range at 2328.125 ns. The run ends after the return window, because the ramp-down and the release
* take another 1.9 us; the logic bench checks them, and the dc bench reads the off state.
ven en_drive 0 pwl(0 0 187.45n 0 187.55n {vdd})
ren en_drive en 50
vrange range_drive 0 pwl(0 0 2187.45n 0 2187.55n {vdd} 2312.45n {vdd} 2312.55n 0)
rrange range_drive range_lo 50

* RF bursts of 60 cycles at -15 dBm available, the last 40 cycles of each measured
* the first starts once the ramp has reached code 15 and settled without RF, the others end their 20 start-up cycles 62.5 ns after a range change
.param drive=-15 tcycle={1/f0}
.param t1=2150n t2={2265.625n-20*tcycle} t3={2390.625n-20*tcycle} tb={60*tcycle} te=10p
.param arf={sqrt(0.4*pwr(10,drive/10))}
vamp envelope 0 pwl(0 0 {t1} 0 {t1+te} {arf} {t1+tb} {arf} {t1+tb+te} 0
+ {t2} 0 {t2+te} {arf} {t2+tb} {arf} {t2+tb+te} 0 {t3} 0 {t3+te} {arf} {t3+tb} {arf} {t3+tb+te} 0)
bsrc src 0 v=v(envelope)*sin(2*pi*f0*time)
rsrc src rf_in 50
rload rf_out 0 50

* tran's maximum step would hold for the whole run, so the truncation error sets the step instead.
* at the default trtol the bursts read 0.10 dB below a run at trtol=1 (tt), far inside the 14 dB row, and the run
* takes two thirds of the time.

.save v(src) v(rf_out) v(vdd) i(vvdd) v(vdd_pa) i(vvpa)
.control
tran 1n 2410n 2140n
let vsrc = v(src)
let vout = v(rf_out)
let vdd = v(vdd)
let idd = -i(vvdd)
let vpa = v(vdd_pa)
let ipa = -i(vvpa)
set wr_singlescale
set wr_vecnames
wrdata tx.dat vsrc vout vdd idd vpa ipa
.endc
.end

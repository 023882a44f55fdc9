sa_speed: fine StrongARM strobe to DONE and valid Q after an opposite large decision
* ============================================================================
* sa_speed.sp   Fine comparator decision time at three common modes
* ============================================================================

.include build/xschem/biafad_sa.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param vcm1  = 1.05
.param vcm2  = 1.2
.param vcm3  = 1.35
.param vbig  = 100m
.param vod   = 2.5m
.param v20   = 20m
.param thigh = 1.5n
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vdrv  drv  0 {vdd}

* pulse, then the drive 4 and drive 16 inverters of the clock generator
vclk  clksrc 0 pulse(0 {vdd} 9.9n 50p 50p {thigh} 10n)
xp1   clkb clksrc drv drv   sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1   clkb clksrc avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   clk  clkb drv drv     sky130_fd_pr__pfet_01v8 L=0.18 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2   clk  clkb avss avss   sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* share of the strobe line: the other comparators and the wire
cstrb clk avss 150f

* ----------------------------------------------------------------------------
* Differential input, 3.3 kohm and 150 fF per side (folder and interpolator)
* ----------------------------------------------------------------------------
* Strobe k at 10k ns sees the value set 5 ns before it. The 80 ns pattern
* repeats at each common mode: -big, +vod, +big, -vod, -big, +20, +big, -20.
vdiff diff 0 pwl(0 {-vbig} 5.1n {-vbig} 15n {-vbig} 15.1n {vod} 25n {vod} 25.1n {vbig}
+ 35n {vbig} 35.1n {-vod} 45n {-vod} 45.1n {-vbig} 55n {-vbig} 55.1n {v20} 65n {v20}
+ 65.1n {vbig} 75n {vbig} 75.1n {-v20} 85n {-v20} 85.1n {-vbig}) r=5.1n
vcmin cm 0 pwl(0 {vcm1} 85n {vcm1} 85.1n {vcm2} 165n {vcm2} 165.1n {vcm3})
einp  srcp 0 vol='v(cm)+v(diff)/2'
einn  srcn 0 vol='v(cm)-v(diff)/2'
xrp   srcp inp avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn   srcn inn avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp   inp avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn   inn avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut inp inn clk q qb done avdd avss biafad_sa
cq   q    avss 5f
cqb  qb   avss 5f
cdn  done avss 10f

.tran 10p 245n
.save v(clk) v(q) v(qb) v(done) v(inp) v(inn) v(diff) v(cm)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* strobes 2, 4, 6, 8 of each group; Q at 50% within 3 ns of the strobe
.meas tran s2  when v(clk)='vdd/2' rise=2
.meas tran s4  when v(clk)='vdd/2' rise=4
.meas tran s6  when v(clk)='vdd/2' rise=6
.meas tran s8  when v(clk)='vdd/2' rise=8
.meas tran s10 when v(clk)='vdd/2' rise=10
.meas tran s12 when v(clk)='vdd/2' rise=12
.meas tran s14 when v(clk)='vdd/2' rise=14
.meas tran s16 when v(clk)='vdd/2' rise=16
.meas tran s18 when v(clk)='vdd/2' rise=18
.meas tran s20 when v(clk)='vdd/2' rise=20
.meas tran s22 when v(clk)='vdd/2' rise=22
.meas tran s24 when v(clk)='vdd/2' rise=24

.meas tran d2  when v(done)='vdd/2' rise=1 from=20n  to=23n
.meas tran d4  when v(done)='vdd/2' rise=1 from=40n  to=43n
.meas tran d6  when v(done)='vdd/2' rise=1 from=60n  to=63n
.meas tran d8  when v(done)='vdd/2' rise=1 from=80n  to=83n
.meas tran d10 when v(done)='vdd/2' rise=1 from=100n to=103n
.meas tran d12 when v(done)='vdd/2' rise=1 from=120n to=123n
.meas tran d14 when v(done)='vdd/2' rise=1 from=140n to=143n
.meas tran d16 when v(done)='vdd/2' rise=1 from=160n to=163n
.meas tran d18 when v(done)='vdd/2' rise=1 from=180n to=183n
.meas tran d20 when v(done)='vdd/2' rise=1 from=200n to=203n
.meas tran d22 when v(done)='vdd/2' rise=1 from=220n to=223n
.meas tran d24 when v(done)='vdd/2' rise=1 from=240n to=243n

.meas tran q2  when v(q)='vdd/2' rise=1 from=20n  to=23n
.meas tran q4  when v(q)='vdd/2' fall=1 from=40n  to=43n
.meas tran q6  when v(q)='vdd/2' rise=1 from=60n  to=63n
.meas tran q8  when v(q)='vdd/2' fall=1 from=80n  to=83n
.meas tran q10 when v(q)='vdd/2' rise=1 from=100n to=103n
.meas tran q12 when v(q)='vdd/2' fall=1 from=120n to=123n
.meas tran q14 when v(q)='vdd/2' rise=1 from=140n to=143n
.meas tran q16 when v(q)='vdd/2' fall=1 from=160n to=163n
.meas tran q18 when v(q)='vdd/2' rise=1 from=180n to=183n
.meas tran q20 when v(q)='vdd/2' fall=1 from=200n to=203n
.meas tran q22 when v(q)='vdd/2' rise=1 from=220n to=223n
.meas tran q24 when v(q)='vdd/2' fall=1 from=240n to=243n

* slower of DONE and Q, 2.5 mV each after a large decision of the other sign
.meas tran od_1p05_ns param='max(max(d2-s2,q2-s2),max(d4-s4,q4-s4))/1n'
.meas tran od_1p2_ns  param='max(max(d10-s10,q10-s10),max(d12-s12,q12-s12))/1n'
.meas tran od_1p35_ns param='max(max(d18-s18,q18-s18),max(d20-s20,q20-s20))/1n'
.meas tran od_ns      param='max(max(od_1p05_ns,od_1p2_ns),od_1p35_ns)'

* the same for 20 mV
.meas tran v20_1p05_ns param='max(max(d6-s6,q6-s6),max(d8-s8,q8-s8))/1n'
.meas tran v20_1p2_ns  param='max(max(d14-s14,q14-s14),max(d16-s16,q16-s16))/1n'
.meas tran v20_1p35_ns param='max(max(d22-s22,q22-s22),max(d24-s24,q24-s24))/1n'
.meas tran v20_ns      param='max(max(v20_1p05_ns,v20_1p2_ns),v20_1p35_ns)'

* DONE alone, every input
.meas tran done_ns param='max(max(max(max(d2-s2,d4-s4),max(d6-s6,d8-s8)),max(max(d10-s10,d12-s12),max(d14-s14,d16-s16))),max(max(d18-s18,d20-s20),max(d22-s22,d24-s24)))/1n'

* Q and QB hold through the same-sign decisions and every reset
.meas tran qh0 min v(q)  from=22n to=39.9n
.meas tran bl0 max v(qb) from=22n to=39.9n
.meas tran qh1 min v(q)  from=62n to=79.9n
.meas tran bl1 max v(qb) from=62n to=79.9n
.meas tran qh2 min v(q)  from=102n to=119.9n
.meas tran bl2 max v(qb) from=102n to=119.9n
.meas tran qh3 min v(q)  from=142n to=159.9n
.meas tran bl3 max v(qb) from=142n to=159.9n
.meas tran qh4 min v(q)  from=182n to=199.9n
.meas tran bl4 max v(qb) from=182n to=199.9n
.meas tran qh5 min v(q)  from=222n to=239.9n
.meas tran bl5 max v(qb) from=222n to=239.9n
.meas tran ql0 max v(q)  from=42n to=59.9n
.meas tran bh0 min v(qb) from=42n to=59.9n
.meas tran ql1 max v(q)  from=82n to=99.9n
.meas tran bh1 min v(qb) from=82n to=99.9n
.meas tran ql2 max v(q)  from=122n to=139.9n
.meas tran bh2 min v(qb) from=122n to=139.9n
.meas tran ql3 max v(q)  from=162n to=179.9n
.meas tran bh3 min v(qb) from=162n to=179.9n
.meas tran ql4 max v(q)  from=202n to=219.9n
.meas tran bh4 min v(qb) from=202n to=219.9n
.meas tran glitch_mv param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(vdd-qh0,vdd-qh1),vdd-qh2),vdd-qh3),vdd-qh4),vdd-qh5),bl0),bl1),bl2),bl3),bl4),bl5),ql0),ql1),ql2),ql3),ql4),vdd-bh0),vdd-bh1),vdd-bh2),vdd-bh3),vdd-bh4)/1m'

* strobe edge
.meas tran clk_rise trig v(clk) val='0.1*vdd' rise=3 targ v(clk) val='0.9*vdd' rise=3
.meas tran clk_rise_ps param='clk_rise/1p'

* common-mode kickback at the pins, 1.2 V group, strobe 10
.meas tran cm_before find par('(v(inp)+v(inn))/2') at=99.8n
.meas tran cm_lowest min  par('(v(inp)+v(inn))/2') from=100n to=104n
.meas tran cm_highest max par('(v(inp)+v(inn))/2') from=100n to=110n
.meas tran kick_cm_mv   param='(cm_before-cm_lowest)/1m'
.meas tran kick_up_mv   param='(cm_highest-cm_before)/1m'

.control
set num_threads=1
.endc
.end

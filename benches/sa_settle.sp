sa_settle: fine StrongARM error at its inputs while they settle in reset
* ============================================================================
* sa_settle.sp   Fine comparator loading of a settling input in reset
* ============================================================================

.include build/xschem/biafad_sa.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param vcm   = 1.2
.param vbig  = 50m
.param dcm   = 50m
.param dstep = 10m
.param thigh = 1.2n
* linear load of the third network, set to the comparator's reset capacitance
.param cref  = 84f
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vdrv  drv  0 {vdd}

* strobes every 10 ns from 10 ns, CLK high for 1.2 ns as in the converter
vclk  clksrc 0 pulse(0 {vdd} 9.9n 50p 50p {thigh} 10n)
xp1   clkb clksrc drv drv   sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1   clkb clksrc avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   clk  clkb drv drv     sky130_fd_pr__pfet_01v8 L=0.18 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2   clk  clkb avss avss   sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cstrb clk avss 150f

* ----------------------------------------------------------------------------
* Sources, stepped at the start of the hold phase
* ----------------------------------------------------------------------------
* Strobes 2 and 4 decide -vbig and +vbig. The steps at 25.2 and 45.2 ns, 4.8 ns
* before strobes 3 and 5, add dcm to the common mode and then take it back,
* each with +dstep.
vdiff diff 0 pwl(0 {vbig} 12.5n {vbig} 12.55n {-vbig} 25.2n {-vbig} 25.25n {-vbig+dstep}
+ 32.5n {-vbig+dstep} 32.55n {vbig} 45.2n {vbig} 45.25n {vbig+dstep})
vcmin cm 0 pwl(0 {vcm} 25.2n {vcm} 25.25n {vcm+dcm} 45.2n {vcm+dcm} 45.25n {vcm})
einp  srcp 0 vol='v(cm)+v(diff)/2'
einn  srcn 0 vol='v(cm)-v(diff)/2'

* Ideal parts, so that mismatch samples vary the comparator alone and the
* three networks stay identical.

* with the comparator
rsp   srcp inp  3.3k
rsn   srcn inn  3.3k
csp   inp  avss 150f
csn   inn  avss 150f

* without it
rsp0  srcp refp 3.3k
rsn0  srcn refn 3.3k
csp0  refp avss 150f
csn0  refn avss 150f

* with cref in its place
rsp1  srcp linp 3.3k
rsn1  srcn linn 3.3k
csp1  linp avss {150f+cref}
csn1  linn avss {150f+cref}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut inp inn clk q qb done avdd avss biafad_sa
cq   q    avss 5f
cqb  qb   avss 5f
cdn  done avss 10f

.tran 10p 50n
.save v(inp) v(inn) v(refp) v(refn) v(linp) v(linn) v(clk) v(q)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* differential error against the bare network, 1.5 to 4.75 ns after each step
.meas tran e1max max par('(v(inp)-v(inn))-(v(refp)-v(refn))') from=26.7n to=29.95n
.meas tran e1min min par('(v(inp)-v(inn))-(v(refp)-v(refn))') from=26.7n to=29.95n
.meas tran e2max max par('(v(inp)-v(inn))-(v(refp)-v(refn))') from=46.7n to=49.95n
.meas tran e2min min par('(v(inp)-v(inn))-(v(refp)-v(refn))') from=46.7n to=49.95n
.meas tran settle_err_mv param='max(max(abs(e1max),abs(e1min)),max(abs(e2max),abs(e2min)))/1m'

* the same against the network loaded by cref
.meas tran l1max max par('(v(inp)-v(inn))-(v(linp)-v(linn))') from=26.7n to=29.95n
.meas tran l1min min par('(v(inp)-v(inn))-(v(linp)-v(linn))') from=26.7n to=29.95n
.meas tran l2max max par('(v(inp)-v(inn))-(v(linp)-v(linn))') from=46.7n to=49.95n
.meas tran l2min min par('(v(inp)-v(inn))-(v(linp)-v(linn))') from=46.7n to=49.95n
.meas tran excess_err_mv param='max(max(abs(l1max),abs(l1min)),max(abs(l2max),abs(l2min)))/1m'

* error against the bare network at the end of the window
.meas tran e1end find par('(v(inp)-v(inn))-(v(refp)-v(refn))') at=29.95n
.meas tran e2end find par('(v(inp)-v(inn))-(v(refp)-v(refn))') at=49.95n
.meas tran end_err_mv param='max(abs(e1end),abs(e2end))/1m'

* time after each step from which the error against the bare network stays below 0.2 mV
.meas tran t1ok when par('abs((v(inp)-v(inn))-(v(refp)-v(refn)))')=0.2m cross=last from=25.2n to=29.95n
.meas tran t2ok when par('abs((v(inp)-v(inn))-(v(refp)-v(refn)))')=0.2m cross=last from=45.2n to=49.95n
.meas tran settle_0p2_ns param='max(t1ok-25.2n,t2ok-45.2n)/1n'

.control
set num_threads=1
.endc
.end

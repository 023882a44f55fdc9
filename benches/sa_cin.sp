sa_cin: fine StrongARM input capacitance in reset and after a decision
* ============================================================================
* sa_cin.sp   Fine comparator input capacitance, charge method
* ============================================================================

.include build/xschem/biafad_sa.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param vcm   = 1.2
.param vdiff = 10m
.param vstep = 10m
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vdrv  drv  0 {vdd}

* one strobe at 10 ns, high for 3 ns
vclk  clksrc 0 pwl(0 0 9.9n 0 9.95n {vdd} 12.9n {vdd} 12.95n 0)
xp1   clkb clksrc drv drv   sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1   clkb clksrc avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   clk  clkb drv drv     sky130_fd_pr__pfet_01v8 L=0.18 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2   clk  clkb avss avss   sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cstrb clk avss 150f

* ----------------------------------------------------------------------------
* Inputs from ideal sources; INP steps by vstep in reset and after the decision
* ----------------------------------------------------------------------------
vinp  inp 0 pwl(0 {vcm+vdiff/2} 6n {vcm+vdiff/2} 6.05n {vcm+vdiff/2+vstep}
+ 12n {vcm+vdiff/2+vstep} 12.05n {vcm+vdiff/2+2*vstep})
vinn  inn 0 {vcm-vdiff/2}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut inp inn clk q qb done avdd avss biafad_sa
cq   q    avss 5f
cqb  qb   avss 5f
cdn  done avss 10f

.tran 5p 13n
.save v(clk) v(q) v(inp) i(vinp)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* charge drawn from vinp over 1 ns after each step, less the static current
.meas tran q_reset  integ par('-i(vinp)') from=6n  to=7n
.meas tran q_eval   integ par('-i(vinp)') from=12n to=13n
.meas tran q_base1  integ par('-i(vinp)') from=5n  to=6n
.meas tran q_base2  integ par('-i(vinp)') from=11n to=12n
.meas tran cin_reset_ff param='(q_reset-q_base1)/vstep/1f'
.meas tran cin_eval_ff  param='(q_eval-q_base2)/vstep/1f'

.control
set num_threads=1
.endc
.end

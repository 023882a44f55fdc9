sa_power: fine StrongARM supply power at 100 MHz with alternating decisions
* ============================================================================
* sa_power.sp   Fine comparator AVDD power, inputs alternating +-10 mV
* ============================================================================

.include build/xschem/biafad_sa.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param vcm   = 1.2
.param vin   = 10m
.param thigh = 1.2n
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vdrv  drv  0 {vdd}

vclk  clksrc 0 pulse(0 {vdd} 9.9n 50p 50p {thigh} 10n)
xp1   clkb clksrc drv drv   sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1   clkb clksrc avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   clk  clkb drv drv     sky130_fd_pr__pfet_01v8 L=0.18 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2   clk  clkb avss avss   sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cstrb clk avss 150f

* ----------------------------------------------------------------------------
* Input, sign changing 5 ns before each strobe
* ----------------------------------------------------------------------------
vdiff diff 0 pulse({-vin} {vin} 5n 100p 100p 9.9n 20n)
einp  srcp 0 vol='vcm+v(diff)/2'
einn  srcn 0 vol='vcm-v(diff)/2'
xrp   srcp inp avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn   srcn inn avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp   inp avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn   inn avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
vclkp clk clkpin 0
xdut inp inn clkpin q qb done avdd avss biafad_sa
cq   q    avss 5f
cqb  qb   avss 5f
cdn  done avss 10f

.tran 10p 125n
.save i(vavdd) i(vclkp) v(q) v(clk)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* ten periods after the first two, from the middle of a hold phase
.meas tran iavdd avg par('-i(vavdd)') from=25n to=125n
.meas tran power_uw param='iavdd*vdd/1u'

* CLK pin charge, which the strobe driver supplies at each rising edge
.meas tran qclk integ par('max(i(vclkp),0)') from=25n to=125n
.meas tran strobe_uw param='qclk/100n*vdd/1u'

.control
set num_threads=1
.endc
.end

sa_offset: fine StrongARM input-referred offset by binary search at three common modes
* ============================================================================
* sa_offset.sp   Fine comparator offset, successive approximation
* ============================================================================

.include build/xschem/biafad_sa.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param vcm1  = 1.05
.param vcm2  = 1.2
.param vcm3  = 1.35
.param first = 4m
.param steps = 14
.param tper  = 10n
.param thigh = 3n
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vdrv  drv  0 {vdd}

* pulse, then the drive 4 and drive 16 inverters of the clock generator
* CLK stays high for 3 ns, so that the last search steps of a few uV resolve.
vclk  clksrc 0 pulse(0 {vdd} 9.9n 50p 50p {thigh} {tper})
xp1   clkb clksrc drv drv   sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1   clkb clksrc avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   clk  clkb drv drv     sky130_fd_pr__pfet_01v8 L=0.18 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2   clk  clkb avss avss   sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cstrb clk avss 150f

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* The differential input is the charge on cacc. In each reset, 4.5 ns after a
* strobe, it moves by first/2^m against the decision, m counting the strobes
* of the group, so after steps strobes it sits on the trip point.
vwin  win 0 pulse(0 1 14.5n 50p 50p 0.4n {tper})
cacc  acc 0 1p
bstep 0 acc i='v(win) * (v(q) > vdd/2 ? -1 : 1) * first
+ * pow(0.5, floor(time/tper) - 1 - steps*floor((floor(time/tper) - 1)/steps)) * 1p/0.45n'
.ic v(acc)=0

* common mode changes in the reset after each group's last strobe
vcmin cm 0 pwl(0 {vcm1} {steps*tper+6n} {vcm1} {steps*tper+6.1n} {vcm2}
+ {2*steps*tper+6n} {vcm2} {2*steps*tper+6.1n} {vcm3})

* ----------------------------------------------------------------------------
* Differential input, 3.3 kohm and 150 fF per side (folder and interpolator)
* ----------------------------------------------------------------------------
einp  srcp 0 vol='v(cm)+v(acc)/2'
einn  srcn 0 vol='v(cm)-v(acc)/2'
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

.tran 20p {3*steps*tper+8n}
.save v(acc) v(q) v(clk) v(win)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.meas tran trip1 find v(acc) at={steps*tper+6n}
.meas tran trip2 find v(acc) at={2*steps*tper+6n}
.meas tran trip3 find v(acc) at={3*steps*tper+6n}
.meas tran offset_lo_mv param='trip1/1m'
.meas tran offset_mv    param='trip2/1m'
.meas tran offset_hi_mv param='trip3/1m'

.control
set num_threads=1
.endc
.end

sa_memory: fine StrongARM trip point after large decisions of either sign
* ============================================================================
* sa_memory.sp   Fine comparator memory of the previous decision
* ============================================================================

.include build/xschem/biafad_sa.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param vcm   = 1.2
.param vbig  = 100m
.param first = 4m
.param steps = 14
.param tper  = 10n
.param thigh = 1.5n
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vdrv  drv  0 {vdd}

vclk  clksrc 0 pulse(0 {vdd} 9.9n 50p 50p {thigh} {tper})
xp1   clkb clksrc drv drv   sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1   clkb clksrc avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   clk  clkb drv drv     sky130_fd_pr__pfet_01v8 L=0.18 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2   clk  clkb avss avss   sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cstrb clk avss 150f

* ----------------------------------------------------------------------------
* Search with a large decision before every search strobe
* ----------------------------------------------------------------------------
* Odd strobes see the trial value plus vbig, +vbig in the first search and
* -vbig in the second. The trial moves after each even strobe as in sa_offset.
vpre  pre 0 pwl(0 {vbig} 15n {vbig} 15.1n 0 25n 0 25.1n {vbig} 35n {vbig}) r=15.1n
vsign sign 0 pwl(0 1 {2*steps*tper+5n} 1 {2*steps*tper+5.1n} -1)
vwin  win 0 pulse(0 1 24.5n 50p 50p 0.4n {2*tper})
cacc  acc 0 1p
bstep 0 acc i='v(win) * (v(q) > vdd/2 ? -1 : 1) * first
+ * pow(0.5, floor(time/(2*tper)) - 1 - steps*floor((floor(time/(2*tper)) - 1)/steps)) * 1p/0.45n'
.ic v(acc)=0

einp  srcp 0 vol='vcm+(v(acc)+v(pre)*v(sign))/2'
einn  srcn 0 vol='vcm-(v(acc)+v(pre)*v(sign))/2'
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

.tran 20p {4*steps*tper+8n}
.save v(acc) v(q) v(clk) v(win) v(pre)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.meas tran trip_after_pos find v(acc) at={2*steps*tper+6n}
.meas tran trip_after_neg find v(acc) at={4*steps*tper+6n}
.meas tran memory_mv param='(trip_after_pos-trip_after_neg)/1m'

.control
set num_threads=1
.endc
.end

sa_offset: StrongARM input-referred offset from a slow ramp
* ============================================================================
* sa_offset.sp   Comparator offset, ramp up and down at 100 MHz
* ============================================================================

.include build/xschem/biafad_sa.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param vcm   = {vdd-0.55}
.param vspan = 4m
.param tramp = 800n
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vclk  clksrc 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
rclk  clksrc clk 100

* ----------------------------------------------------------------------------
* Differential ramp, 3.3 kohm and 150 fF per side (folder and interpolator)
* ----------------------------------------------------------------------------
* 0.1 mV a strobe, up then down
vdiff diff 0 pwl(0 {-vspan} 12n {-vspan} {12n+tramp} {vspan} {12n+2*tramp} {-vspan})
einp  srcp 0 vol='vcm+v(diff)/2'
einn  srcn 0 vol='vcm-v(diff)/2'
xrp   srcp inp avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn   srcn inn avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp   inp avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn   inn avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut inp inn clk q qb done avdd avss biafad_sa
cq   q  avss 5f
cqb  qb avss 5f
cdn  done avss 10f

.tran 20p {12n+2*tramp}
.save v(diff) v(q)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The strobe-to-Q delay moves the two trip points apart by equal amounts, and the mean cancels it.
.meas tran trip_up   find v(diff) when v(q)='vdd/2' rise=1 from=15n
.meas tran trip_down find v(diff) when v(q)='vdd/2' fall=1 from={12n+tramp}
.meas tran offset_mv     param='(trip_up+trip_down)/2/1m'
.meas tran hysteresis_mv param='(trip_up-trip_down)/1m'

.control
set num_threads=1
.endc
.end

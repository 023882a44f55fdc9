sac_offset: coarse StrongARM input-referred offset from a slow ramp
* ============================================================================
* sac_offset.sp   Coarse comparator offset, ramp up and down
* ============================================================================

.include build/xschem/biafad_sac.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param vcm   = 1.0
.param vspan = 16m
.param tramp = 1600n
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vdrv  drv  0 {vdd}

* pulse, then the drive 4 and drive 16 inverters of the clock generator
vclk  clksrc 0 pulse(0 {vdd} 9.9n 50p 50p 1.5n 10n)
xp1   clkb clksrc drv drv   sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1   clkb clksrc avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   clk  clkb drv drv     sky130_fd_pr__pfet_01v8 L=0.18 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2   clk  clkb avss avss   sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cstrb clk avss 150f

* ----------------------------------------------------------------------------
* Floating coarse plates, 400 fF to a source and 100 fF to ground
* ----------------------------------------------------------------------------
* 0.2 mV a strobe at the source, up then down; the plates keep no DC, so the drive starts from zero
vdiff diff 0 pwl(0 0 5n 0 5.1n {-vspan} 12n {-vspan} {12n+tramp} {vspan} {12n+2*tramp} {-vspan})
einp  srcp 0 vol='vcm+v(diff)/2'
einn  srcn 0 vol='vcm-v(diff)/2'
vbias bias 0 {vcm}
xccp  srcp inp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xccn  srcn inn sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
cgp   inp avss 100f
cgn   inn avss 100f
* Bias the floating plates through 1 Gohm (time constant 0.5 ms); a bench element, not part of the cell.
rbp   inp bias 1g
rbn   inn bias 1g

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut inp inn clk q qb done avdd avss biafad_sac
cq   q  avss 5f
cqb  qb avss 5f
cdn  done avss 10f

.tran 50p {12n+2*tramp}
.save v(diff) v(q) v(inp) v(inn)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The strobe-to-Q delay moves the two trip points apart by equal amounts, and the mean cancels it.
.meas tran trip_up   find v(diff) when v(q)='vdd/2' rise=1 from=15n
.meas tran trip_down find v(diff) when v(q)='vdd/2' fall=1 from={12n+tramp}

* source to pin ratio, both points in reset just before a strobe
.meas tran pin_start  find par('v(inp)-v(inn)') at=9.9n
.meas tran pin_end    find par('v(inp)-v(inn)') at={tramp+9.9n}
.meas tran diff_start find v(diff) at=9.9n
.meas tran diff_end   find v(diff) at={tramp+9.9n}
.meas tran ratio_pin  param='(pin_end-pin_start)/(diff_end-diff_start)'

.meas tran offset_mv     param='(trip_up+trip_down)/2*ratio_pin/1m'
.meas tran hysteresis_mv param='(trip_up-trip_down)*ratio_pin/1m'

.control
set num_threads=1
.endc
.end

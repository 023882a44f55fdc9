sa_speed: StrongARM strobe to valid Q for a quarter-LSB input
* ============================================================================
* sa_speed.sp   Comparator resolve time, +-2.5 mV overdrive
* ============================================================================

.include build/xschem/biafad_sa.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd  = 1.8
.param vcm  = {vdd-0.55}
.param vbig = 10m
.param vod  = 2.5m
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vclk  clksrc 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
rclk  clksrc clk 100

* ----------------------------------------------------------------------------
* Differential input, 3.3 kohm and 150 fF per side (folder and interpolator)
* ----------------------------------------------------------------------------
* strobes at 10, 20, 30, 40 ns see -vbig, +vod, +vbig, -vod
vdiff diff 0 pwl(0 {-vbig} 15.2n {-vbig} 15.3n {vod} 25.2n {vod} 25.3n {vbig} 35.2n {vbig} 35.3n {-vod})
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

.tran 10p 45n
.save v(clk) v(q) v(qb) v(done) v(inp) v(inn)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.meas tran strobe_pos when v(clk)='vdd/2' rise=2
.meas tran q_pos      when v(q)='vdd/2'   rise=1 from=20n to=25n
.meas tran strobe_neg when v(clk)='vdd/2' rise=4
.meas tran q_neg      when v(q)='vdd/2'   fall=1 from=40n to=45n
.meas tran resolve_pos_ns param='(q_pos-strobe_pos)/1n'
.meas tran resolve_neg_ns param='(q_neg-strobe_neg)/1n'

* common-mode kickback at the pins, from the settled input to the lowest point
.meas tran cm_before find par('(v(inp)+v(inn))/2') at=19.9n
.meas tran cm_lowest min  par('(v(inp)+v(inn))/2') from=20n to=24n
.meas tran kick_cm_mv param='(cm_before-cm_lowest)/1m'

.control
set num_threads=1
.endc
.end

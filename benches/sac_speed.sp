sac_speed: coarse StrongARM strobe to valid Q for a 3 mV input
* ============================================================================
* sac_speed.sp   Coarse comparator resolve time, kickback, current
* ============================================================================

.include build/xschem/biafad_sac.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd  = 1.8
.param vcm  = 0.8
.param vbig = 20m
.param vod  = 3.9m
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
* Five strobes, each high for 1.5 ns as in the converter, then CLK stays low for
* the power-down current. The pulse passes the drive 4 and drive 16 inverters of
* the clock generator.
vavdd avdd 0 {vdd}
vavss avss 0 0
vdrv  drv  0 {vdd}
vclk  clksrc 0 pulse(0 {vdd} 9.9n 50p 50p 1.5n 10n 5)
xp1   clkb clksrc drv drv   sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1   clkb clksrc avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   clk  clkb drv drv     sky130_fd_pr__pfet_01v8 L=0.18 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2   clk  clkb avss avss   sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cstrb clk avss 150f

* ----------------------------------------------------------------------------
* Floating coarse plates, 400 fF to a source and 100 fF to ground
* ----------------------------------------------------------------------------
* strobes at 10, 20, 30, 40, 50 ns see -vbig, +vod, +vbig, -vod, +vbig; the plates keep no DC, so the drive starts from zero
vdiff diff 0 pwl(0 0 5n 0 5.1n {-vbig} 15.2n {-vbig} 15.3n {vod} 25.2n {vod} 25.3n {vbig} 35.2n {vbig} 35.3n {-vod} 45.2n {-vod} 45.3n {vbig})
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

* unloaded copy of one plate, for the input capacitance
xccr  srcp ref sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
cgr   ref avss 100f
rbr   ref bias 1g

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut inp inn clk q qb done avdd avss biafad_sac
cq   q  avss 5f
cqb  qb avss 5f
cdn  done avss 10f

.tran 10p 80n
.save v(clk) v(q) v(qb) v(done) v(inp) v(inn) v(ref) v(diff) i(vavdd)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.meas tran strobe_pos when v(clk)='vdd/2' rise=2
.meas tran q_pos      when v(q)='vdd/2'   rise=1 from=20n to=25n
.meas tran strobe_neg when v(clk)='vdd/2' rise=4
.meas tran q_neg      when v(q)='vdd/2'   fall=1 from=40n to=45n
.meas tran resolve_pos_ns param='(q_pos-strobe_pos)/1n'
.meas tran resolve_neg_ns param='(q_neg-strobe_neg)/1n'
.meas tran done_ns   when v(done)='vdd/2' rise=1 from=20n to=25n
.meas tran done_pos_ns param='(done_ns-strobe_pos)/1n'

* differential input at the pins just before each small strobe
.meas tran pin_pos_mv find par('(v(inp)-v(inn))/1m') at=19.9n
.meas tran pin_neg_mv find par('(v(inp)-v(inn))/1m') at=39.9n

* input capacitance in reset, from the plate step at 15.25 ns against the unloaded copy
.meas tran step_pin find par('v(inp)-v(inn)') at=19.9n
.meas tran pin_old  find par('v(inp)-v(inn)') at=15.1n
.meas tran ref_new  find v(ref) at=19.9n
.meas tran ref_old  find v(ref) at=15.1n
.meas tran ratio_pin param='(step_pin-pin_old)/(vod+vbig)'
.meas tran ratio_ref param='2*(ref_new-ref_old)/(vod+vbig)'
.meas tran ccouple_ff param='100*ratio_ref/(1-ratio_ref)'
.meas tran cin_ff     param='ccouple_ff/ratio_pin-ccouple_ff/ratio_ref'

* common-mode kickback at the plates, from the settled input to the extremes
.meas tran cm_before  find par('(v(inp)+v(inn))/2') at=19.9n
.meas tran cm_lowest  min  par('(v(inp)+v(inn))/2') from=20n to=21.4n
.meas tran cm_highest max  par('(v(inp)+v(inn))/2') from=20n to=21.4n
.meas tran cm_after   find par('(v(inp)+v(inn))/2') at=21.4n
.meas tran kick_down_mv param='(cm_before-cm_lowest)/1m'
.meas tran kick_up_mv   param='(cm_highest-cm_before)/1m'
.meas tran kick_held_mv param='(cm_after-cm_before)/1m'
.meas tran dm_after   find par('v(inp)-v(inn)') at=21.4n
.meas tran kick_dm_mv param='(dm_after-step_pin)/1m'

* supply current, strobing and with CLK held low
.meas tran iavg  avg i(vavdd) from=10n to=50n
.meas tran ipd   avg i(vavdd) from=70n to=80n
.meas tran supply_ua param='-iavg/1u'
.meas tran pd_na     param='-ipd/1n'

.control
set num_threads=1
.endc
.end

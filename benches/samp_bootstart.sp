samp_bootstart   bootstrapped switch start from a discharged capacitor on a supply ramp
* ============================================================================
* samp_bootstart.sp   Bootstrap start on a supply ramp
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/biafad_bootsw.spice
.include ../build/xschem/biafad_ginv16.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Top-plate load of one side
* ----------------------------------------------------------------------------
* 40 folder and 9 coarse capacitors with their bottom plates on quiet taps.
.subckt topload top tap
XCf    top    tap    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=40
XCc    top    tap    sky130_fd_pr__cap_mim_m3_1 W=7  L=7  MF=1 m=9
* estimate, plate parasitics and wire of the top-plate node
Cpar   top    0      0.8p
.ends

* ----------------------------------------------------------------------------
* Supply ramp in 50 ns with the clock running
* ----------------------------------------------------------------------------
* Every node starts at 0 V, so the bootstrap capacitors start discharged. The
* track clock comes from the clock generator's driver on the same ramp.
Vavdd  avdd   0      pwl(0 0 10n 0 60n {vdd})
Vavss  avss   0      0
Vtap   tap    0      0.9
Vclk   clksrc 0      pulse({vdd} 0 1.5n 50p 50p 3.65n 10n)
Rclk   clksrc clk    200
Xtrk   clk    trk    avdd avss biafad_ginv16

* ----------------------------------------------------------------------------
* Switches at both ends of the input range, 5 mV across each
* ----------------------------------------------------------------------------
Vin1   in1    0      0.9
Vout1  out1   in1    5m
X1     in1    out1   trk avdd avss biafad_bootsw
Vin2   in2    0      1.5
Vout2  out2   in2    5m
X2     in2    out2   trk avdd avss biafad_bootsw

* ----------------------------------------------------------------------------
* Full-scale input steps into the top-plate load, 25 ohm source
* ----------------------------------------------------------------------------
* The input moves in every hold phase, so each track phase starts a full
* range away from its target.
Vstep  stepsrc 0     pulse(0.9 1.5 8n 20p 20p 9.98n 20n)
Rstep  stepsrc in3   25
X3     in3    top3   trk avdd avss biafad_bootsw
XL3    top3   tap    topload

.tran 5p 100n

* ----------------------------------------------------------------------------
* Bootstrap capacitor voltage, on-resistance and sampled residual
* ----------------------------------------------------------------------------
* The capacitor voltage at the end of the first hold after the ramp is set
* against its settled value, at both ends of the input range.
.meas tran v1a                find par('v(x1.top)-v(x1.bot)') at=61.4n
.meas tran v2a                find par('v(x2.top)-v(x2.bot)') at=61.4n
.meas tran v1b                find par('v(x1.top)-v(x1.bot)') at=91.4n
.meas tran v2b                find par('v(x2.top)-v(x2.bot)') at=91.4n
.meas tran vboot_first_v      param='min(v1a, v2a)'
.meas tran vboot_final_v      param='min(v1b, v2b)'
.meas tran boot_short_pct     param='100*(1-vboot_first_v/vboot_final_v)'
.meas tran i1a                find i(Vout1) at=64.9n
.meas tran i2a                find i(Vout2) at=64.9n
.meas tran i1b                find i(Vout1) at=94.9n
.meas tran i2b                find i(Vout2) at=94.9n
.meas tran ron_first_ohm      param='5m/min(abs(i1a), abs(i2a))'
.meas tran ron_final_ohm      param='5m/min(abs(i1b), abs(i2b))'

* The plates sample 0.2 ns before the track clock falls at about 5.2 ns.
.meas tran e1                 find par('v(top3)-v(stepsrc)') at=65n
.meas tran e2                 find par('v(top3)-v(stepsrc)') at=75n
.meas tran e3                 find par('v(top3)-v(stepsrc)') at=95n
.meas tran residual_first_mv  param='1e3*max(abs(e1), abs(e2))'
.meas tran residual_final_mv  param='1e3*abs(e3)'

.control
set num_threads=1
.endc
.end

samp_bootstart   bootstrapped switch start from a discharged capacitor on a supply ramp
* ============================================================================
* samp_bootstart.sp   Bootstrap start on a supply ramp
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/biafad_bootsw.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply ramp in 50 ns with the clock running, track clock from an inverter
* ----------------------------------------------------------------------------
* Every node starts at 0 V, so the bootstrap capacitors start discharged.
Vavdd  avdd   0      pwl(0 0 10n 0 60n {vdd})
Vavss  avss   0      0
Vclk   clksrc 0      pulse({vdd} 0 1.5n 50p 50p 3.65n 10n)
Rclk   clksrc clk    200
XMdn   trk    clk    avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup   trk    clk    avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Switches at both ends of the input range, 5 mV across each
* ----------------------------------------------------------------------------
Vin1   in1    0      0.9
Vout1  out1   in1    5m
X1     in1    out1   trk avdd avss biafad_bootsw
Vin2   in2    0      1.5
Vout2  out2   in2    5m
X2     in2    out2   trk avdd avss biafad_bootsw

.tran 5p 100n

* ----------------------------------------------------------------------------
* Bootstrap capacitor voltage, and on-resistance after the ramp and settled
* ----------------------------------------------------------------------------
* In hold the capacitor is charged to AVDD, so 98% of vdd marks a full start.
.meas tran t1                 when par('v(x1.top)-v(x1.bot)')='0.98*vdd' rise=1
.meas tran t2                 when par('v(x2.top)-v(x2.bot)')='0.98*vdd' rise=1
.meas tran tsup               when v(avdd)='0.98*vdd' rise=1
.meas tran bootstart_ns       param='(max(t1, t2)-tsup)*1e9'
.meas tran i1a                find i(Vout1) at=64.9n
.meas tran i2a                find i(Vout2) at=64.9n
.meas tran i1b                find i(Vout1) at=94.9n
.meas tran i2b                find i(Vout2) at=94.9n
.meas tran ron_first_ohm      param='5m/min(abs(i1a), abs(i2a))'
.meas tran ron_final_ohm      param='5m/min(abs(i1b), abs(i2b))'

.control
set num_threads=1
.endc
.end

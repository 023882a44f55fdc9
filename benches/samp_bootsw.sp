samp_bootsw   bootstrapped input switch, on-resistance and input settling
* ============================================================================
* samp_bootsw.sp   Bootstrapped switch on-resistance and input settling
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/biafad_bootsw.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies and track clock
* ----------------------------------------------------------------------------
Vavdd  avdd   0      {vdd}
Vavss  avss   0      0
Vtrk   trksrc 0      pulse(0 {vdd} 1.5n 50p 50p 3.65n 10n)
Rtrk   trksrc trk    200

* ----------------------------------------------------------------------------
* On-resistance, 5 mV across the closed switch
* ----------------------------------------------------------------------------
Vin1   in1    0      0.85
Vout1  out1   in1    5m
X1     in1    out1   trk avdd avss biafad_bootsw
Vin2   in2    0      0.9
Vout2  out2   in2    5m
X2     in2    out2   trk avdd avss biafad_bootsw
Vin3   in3    0      1.2
Vout3  out3   in3    5m
X3     in3    out3   trk avdd avss biafad_bootsw
Vin4   in4    0      1.5
Vout4  out4   in4    5m
X4     in4    out4   trk avdd avss biafad_bootsw
Vin5   in5    0      1.55
Vout5  out5   in5    5m
X5     in5    out5   trk avdd avss biafad_bootsw

* ----------------------------------------------------------------------------
* Input steps into the top-plate load, 25 ohm source
* ----------------------------------------------------------------------------
Vup    upsrc  0      pwl(0 0.9 22n 0.9 22.02n 1.5)
Rup    upsrc  inup   25
X6     inup   topup  trk avdd avss biafad_bootsw
XCup   topup  avss   sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* estimate, plate parasitics and wire of the top-plate node
Cup    topup  avss   0.4p

Vdn    dnsrc  0      pwl(0 1.5 22n 1.5 22.02n 0.9)
Rdn    dnsrc  indn   25
X7     indn   topdn  trk avdd avss biafad_bootsw
XCdn   topdn  avss   sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* estimate, plate parasitics and wire of the top-plate node
Cdn    topdn  avss   0.4p

.tran 5p 26n

* ----------------------------------------------------------------------------
* On-resistance and input time constant, third track phase
* ----------------------------------------------------------------------------
.meas tran i1                 find i(Vout1) at=24.9n
.meas tran i2                 find i(Vout2) at=24.9n
.meas tran i3                 find i(Vout3) at=24.9n
.meas tran i4                 find i(Vout4) at=24.9n
.meas tran i5                 find i(Vout5) at=24.9n
.meas tran ron_0p85_ohm       param='5m/abs(i1)'
.meas tran ron_0p9_ohm        param='5m/abs(i2)'
.meas tran ron_1p2_ohm        param='5m/abs(i3)'
.meas tran ron_1p5_ohm        param='5m/abs(i4)'
.meas tran ron_1p55_ohm       param='5m/abs(i5)'
.meas tran ron_max_ohm        param='max(max(max(ron_0p85_ohm, ron_0p9_ohm), max(ron_1p2_ohm, ron_1p5_ohm)), ron_1p55_ohm)'

* The steps start 0.5 ns into tracking, once the gate is up.
.meas tran up10               when v(topup)=0.96 rise=1 from=21.9n
.meas tran up90               when v(topup)=1.44 rise=1 from=21.9n
.meas tran dn10               when v(topdn)=1.44 fall=1 from=21.9n
.meas tran dn90               when v(topdn)=0.96 fall=1 from=21.9n
.meas tran tau_up_ns          param='(up90-up10)/2.1972e-9'
.meas tran tau_dn_ns          param='(dn90-dn10)/2.1972e-9'
.meas tran tau_in_ns          param='max(tau_up_ns, tau_dn_ns)'

* ----------------------------------------------------------------------------
* Turn-off, track input capacitance and supply power of one switch
* ----------------------------------------------------------------------------
* The switch is taken as open once its gate is within 0.4 V of the input.
.meas tran ttrk               when v(trk)='vdd/2' fall=1 from=25n
.meas tran tgate              when par('v(x5.gate)-v(in5)')=0.4 fall=1 from=25n
.meas tran turnoff_ps         param='(tgate-ttrk)*1e12'
.meas tran qtrk               integ i(Vtrk) from=21.3n to=22.3n
.meas tran trk_cap_ff         param='1e15*abs(qtrk)/vdd/7'
.meas tran iavdd              avg i(Vavdd) from=15.5n to=25.5n
.meas tran switch_power_uw    param='1e6*abs(iavdd)*vdd/7'

.control
set num_threads=1
.endc
.end

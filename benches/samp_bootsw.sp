samp_bootsw   bootstrapped input switch, on-resistance, input settling, power and leakage
* ============================================================================
* samp_bootsw.sp   Bootstrapped switch on-resistance, settling and supply
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/biafad_bootsw.spice
.include ../build/xschem/biafad_ginv16.spice
.param vdd=1.8
.param nsw=7
.param cload=17.74p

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
* Supplies and track clock
* ----------------------------------------------------------------------------
Vavdd  avdd   0      {vdd}
Vavss  avss   0      0
Vtap   tap    0      0.9
Vtrk   trkbsrc 0     pulse({vdd} 0 1.5n 50p 50p 3.65n 10n)
* Four drivers for seven switches, close to the clock generator's one per
* pair. They have their own supply, and Vtrki reads the charge into TRK.
Vdrv   avdddrv 0     {vdd}
Xtrk   trkbsrc trkd  avdddrv avss biafad_ginv16 m=4
Vtrki  trkd   trk    0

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
Vup    upsrc  0      pwl(0 0.9 22.5n 0.9 22.52n 1.5)
Rup    upsrc  inup   25
X6     inup   topup  trk avdd avss biafad_bootsw
XLup   topup  tap    topload

Vdn    dnsrc  0      pwl(0 1.5 22.5n 1.5 22.52n 0.9)
Rdn    dnsrc  indn   25
X7     indn   topdn  trk avdd avss biafad_bootsw
XLdn   topdn  tap    topload

* ----------------------------------------------------------------------------
* Power-down, track clock held low, own supply
* ----------------------------------------------------------------------------
Vapd   avddpd 0      {vdd}
Vinpd  inpd   0      1.5
Voutpd outpd  0      1.2
X8     inpd   outpd  avss avddpd avss biafad_bootsw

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
.meas tran ron_max_ohm        param='max(max(ron_0p9_ohm, ron_1p2_ohm), ron_1p5_ohm)'

* The steps start 1 ns into tracking, once the hold offset has settled. The
* time constant at each end of the range follows from its on-resistance.
.meas tran up10               when v(topup)=0.96 rise=1 from=22.4n
.meas tran up90               when v(topup)=1.44 rise=1 from=22.4n
.meas tran dn10               when v(topdn)=1.44 fall=1 from=22.4n
.meas tran dn90               when v(topdn)=0.96 fall=1 from=22.4n
.meas tran tau_up_ns          param='(up90-up10)/2.1972e-9'
.meas tran tau_dn_ns          param='(dn90-dn10)/2.1972e-9'
.meas tran tau_0p9_ns         param='(25+ron_0p9_ohm)*cload*1e9'
.meas tran tau_1p5_ns         param='(25+ron_1p5_ohm)*cload*1e9'
.meas tran tau_in_ns          param='max(max(tau_up_ns, tau_dn_ns), max(tau_0p9_ns, tau_1p5_ns))'

* ----------------------------------------------------------------------------
* Turn-off, track input capacitance, supply power and power-down leakage
* ----------------------------------------------------------------------------
* The switch is taken as open once its gate is within 0.4 V of the input.
.meas tran ttrk               when v(trk)='vdd/2' fall=1 from=25n
.meas tran tgate2             when par('v(x2.gate)-v(in2)')=0.4 fall=1 from=25n
.meas tran tgate4             when par('v(x4.gate)-v(in4)')=0.4 fall=1 from=25n
.meas tran turnoff_ps         param='(max(tgate2, tgate4)-ttrk)*1e12'
.meas tran qtrk               integ i(Vtrki) from=21.3n to=22.3n
.meas tran trk_cap_ff         param='1e15*abs(qtrk)/vdd/nsw'
.meas tran iavdd              avg i(Vavdd) from=15.5n to=25.5n
.meas tran pair_power_uw      param='2e6*abs(iavdd)*vdd/nsw'
.meas tran ipd                avg i(Vapd) from=24n to=26n
.meas tran leak_na            param='-1e9*ipd'

.control
set num_threads=1
.endc
.end

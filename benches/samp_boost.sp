samp_boost   plate-switch gate booster, gate level, tap disturbance and aperture
* ============================================================================
* samp_boost.sp   Booster gate level, tap disturbance and aperture
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/biafad_boost.spice
.param vdd=1.8
.param wps=2.5
.param slope=0.15e9

* ----------------------------------------------------------------------------
* One tap: booster, four plate switches and their plates
* ----------------------------------------------------------------------------
* The P plate's top node rises while the N plate's falls, so that their
* currents cancel at the tap as they do on the ladder.
.subckt tapload ref tap bref topp topn ps avdd avss
Rlad   ref    tap    1k
* estimate, ladder node and wire
Ctap   tap    avss   30f
Vmeas  bref   tapb   0
Xb     tapb   gate   ps avdd avss biafad_boost
* estimate, gate wire
Cwire  gate   avss   5f
Vcm    cm     0      1.2
XS1    tap    gate   p1 avss sky130_fd_pr__nfet_01v8 L=0.15 W={wps} nf=1 ad={0.29*wps} as={0.29*wps} pd={2*(wps+0.29)} ps={2*(wps+0.29)}
XS2    tap    gate   p2 avss sky130_fd_pr__nfet_01v8 L=0.15 W={wps} nf=1 ad={0.29*wps} as={0.29*wps} pd={2*(wps+0.29)} ps={2*(wps+0.29)}
XS3    tap    gate   p3 avss sky130_fd_pr__nfet_01v8 L=0.15 W={wps} nf=1 ad={0.29*wps} as={0.29*wps} pd={2*(wps+0.29)} ps={2*(wps+0.29)}
XS4    tap    gate   p4 avss sky130_fd_pr__nfet_01v8 L=0.15 W={wps} nf=1 ad={0.29*wps} as={0.29*wps} pd={2*(wps+0.29)} ps={2*(wps+0.29)}
XC1    topp   p1     sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1
XC2    topn   p2     sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1
XC3    cm     p3     sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1
XC4    cm     p4     sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1 m=1
* estimate, folder pair gate on each plate
Cg1    p1     avss   100f
Cg2    p2     avss   100f
Cg3    p3     avss   100f
Cg4    p4     avss   100f
.ends

* ----------------------------------------------------------------------------
* Supplies, plate-switch clock, taps and top-plate ramps
* ----------------------------------------------------------------------------
Vavdd  avdd   0      {vdd}
Vavss  avss   0      0
Vps    pssrc  0      pulse(0 {vdd} 1.5n 50p 50p 3.45n 10n)
Rps    pssrc  ps     200
Vlo    reflo  0      0.61
Vhi    refhi  0      1.19
Vup    up     0      pwl(0 0.9 33n 0.9 37n 1.5)
Vdn    dn     0      pwl(0 1.5 33n 1.5 37n 0.9)
Vflat  flat   0      1.2

* ramps, flat top plates, and flat with the booster fed from its own source
Xlr    reflo  tlr    tlr    up     dn     ps avdd avss tapload
Xhr    refhi  thr    thr    up     dn     ps avdd avss tapload
Xlf    reflo  tlf    tlf    flat   flat   ps avdd avss tapload
Xhf    refhi  thf    thf    flat   flat   ps avdd avss tapload
Xlb    reflo  tlb    reflo  flat   flat   ps avdd avss tapload
Xhb    refhi  thb    refhi  flat   flat   ps avdd avss tapload

* plates start at their taps, as they are left after many conversions
.ic v(xlr.p1)=0.61 v(xlr.p2)=0.61 v(xlr.p3)=0.61 v(xlr.p4)=0.61
.ic v(xhr.p1)=1.19 v(xhr.p2)=1.19 v(xhr.p3)=1.19 v(xhr.p4)=1.19
.ic v(xlf.p1)=0.61 v(xlf.p2)=0.61 v(xlf.p3)=0.61 v(xlf.p4)=0.61
.ic v(xhf.p1)=1.19 v(xhf.p2)=1.19 v(xhf.p3)=1.19 v(xhf.p4)=1.19
.ic v(xlb.p1)=0.61 v(xlb.p2)=0.61 v(xlb.p3)=0.61 v(xlb.p4)=0.61
.ic v(xhb.p1)=1.19 v(xhb.p2)=1.19 v(xhb.p3)=1.19 v(xhb.p4)=1.19

.tran 2p 37.1n

* ----------------------------------------------------------------------------
* Gate level and tap disturbance at the end of tracking
* ----------------------------------------------------------------------------
.meas tran tps                when v(ps)='vdd/2' fall=1 from=34n
.meas tran glo                find v(xlf.gate) at=34.9n
.meas tran ghi                find v(xhf.gate) at=34.9n
.meas tran boost_lo_v         param='glo-0.61'
.meas tran boost_hi_v         param='ghi-1.19'
.meas tran boost_min_v        param='min(boost_lo_v, boost_hi_v)'
.meas tran elo                find v(tlf) at=34.95n
.meas tran ehi                find v(thf) at=34.95n
.meas tran blo                find v(tlb) at=34.95n
.meas tran bhi                find v(thb) at=34.95n
.meas tran tap_err_lo_mv      param='1000*(elo-blo)'
.meas tran tap_err_hi_mv      param='1000*(ehi-bhi)'
.meas tran tap_err_mv         param='max(abs(tap_err_lo_mv), abs(tap_err_hi_mv))'
* The taps at 0.61 and 1.19 V are mirrors, the P and N plates of one pair.
.meas tran tap_err_diff_mv    param='abs(tap_err_hi_mv-tap_err_lo_mv)'
.meas tran qlo                integ i(v.xlf.vmeas) from=30n to=37n
.meas tran qhi                integ i(v.xhf.vmeas) from=30n to=37n
.meas tran tap_charge_lo_fc   param='1e15*qlo'
.meas tran tap_charge_hi_fc   param='1e15*qhi'

* ----------------------------------------------------------------------------
* Turn-off instant from the plates left by the two ramps
* ----------------------------------------------------------------------------
* Injected charge is alike on both plates and cancels in their difference.
* The plates' lag in tracking (switch resistance times plate capacitance)
* and their share of the ramp in hold are taken from the same run.
.meas tran plp0               find v(xlr.p1) at=34.95n
.meas tran pln0               find v(xlr.p2) at=34.95n
.meas tran php0               find v(xhr.p1) at=34.95n
.meas tran phn0               find v(xhr.p2) at=34.95n
.meas tran plp1               find v(xlr.p1) at=36.5n
.meas tran pln1               find v(xlr.p2) at=36.5n
.meas tran php1               find v(xhr.p1) at=36.5n
.meas tran phn1               find v(xhr.p2) at=36.5n
.meas tran plp2               find v(xlr.p1) at=37n
.meas tran pln2               find v(xlr.p2) at=37n
.meas tran php2               find v(xhr.p1) at=37n
.meas tran phn2               find v(xhr.p2) at=37n
.meas tran alo                param='(plp2-plp1-pln2+pln1)/(2*slope*0.5n)'
.meas tran ahi                param='(php2-php1-phn2+phn1)/(2*slope*0.5n)'
.meas tran lag_lo_ps          param='1e12*(plp0-pln0)/(2*slope)'
.meas tran lag_hi_ps          param='1e12*(php0-phn0)/(2*slope)'
.meas tran aperture_lo_ps     param='1e12*(37n-(plp2-pln2)/(2*slope*alo)-tps)'
.meas tran aperture_hi_ps     param='1e12*(37n-(php2-phn2)/(2*slope*ahi)-tps)'
.meas tran turnoff_lo_ps      param='aperture_lo_ps+lag_lo_ps/alo'
.meas tran turnoff_hi_ps      param='aperture_hi_ps+lag_hi_ps/ahi'
.meas tran turnoff_skew_ps    param='abs(turnoff_hi_ps-turnoff_lo_ps)'
.meas tran plate_tau_lo_ns    param='1e-3*lag_lo_ps/alo'
.meas tran plate_tau_hi_ns    param='1e-3*lag_hi_ps/ahi'

* ----------------------------------------------------------------------------
* Clock input capacitance and supply power of one booster
* ----------------------------------------------------------------------------
.meas tran qps                integ i(Vps) from=31.3n to=32.3n
.meas tran ps_cap_ff          param='1e15*abs(qps)/vdd/6'
.meas tran iavdd              avg i(Vavdd) from=26n to=36n
.meas tran booster_power_uw   param='1e6*abs(iavdd)*vdd/6'

.control
set num_threads=1
.endc
.end

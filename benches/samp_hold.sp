samp_hold   hold switch, on-resistance and equalisation of the top-plate nodes
* ============================================================================
* samp_hold.sp   Hold switch on-resistance and equalisation
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/biafad_hold.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies and hold clocks
* ----------------------------------------------------------------------------
Vavdd  avdd   0      {vdd}
Vavss  avss   0      0
Vhld   hsrc   0      pulse(0 {vdd} 1n 50p 50p 10n 20n)
Rhld   hsrc   hld    200
Vhldb  hbsrc  0      pulse({vdd} 0 1n 50p 50p 10n 20n)
Rhldb  hbsrc  hldb   200

* ----------------------------------------------------------------------------
* On-resistance at the hold common mode, 5 mV across the switch
* ----------------------------------------------------------------------------
Va1    a1     0      1.2
Vb1    b1     a1     5m
X1     a1     b1     hld hldb avdd avss biafad_hold
Va2    a2     0      1.1
Vb2    b2     a2     5m
X2     a2     b2     hld hldb avdd avss biafad_hold
Va3    a3     0      1.3
Vb3    b3     a3     5m
X3     a3     b3     hld hldb avdd avss biafad_hold

* ----------------------------------------------------------------------------
* Equalisation from 0.6 V apart, both signs
* ----------------------------------------------------------------------------
* In hold the plates float, so each top-plate node carries its 49 sampling
* capacitors in series with the plate nodes. The last pair has 20 pF to
* ground on each node, the load during tracking.
.subckt topload top avss
XCs    top    plate  sky130_fd_pr__cap_mim_m3_1 W=98.99 L=98.99 MF=1 m=1
* estimate, 49 folder pair gates and plate-switch junctions
Cpl    plate  avss   5.4p
* estimate, top-plate wire, MIM plate parasitic and switch junctions
Ctop   top    avss   0.6p
.ends
X4     a4     b4     hld hldb avdd avss biafad_hold
XLa4   a4     avss   topload
XLb4   b4     avss   topload
X5     a5     b5     hld hldb avdd avss biafad_hold
XLa5   a5     avss   topload
XLb5   b5     avss   topload
X6     a6     b6     hld hldb avdd avss biafad_hold
XCa6   a6     avss   sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCb6   b6     avss   sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
.ic v(a4)=1.5 v(b4)=0.9 v(a5)=0.9 v(b5)=1.5 v(a6)=1.5 v(b6)=0.9
.ic v(xla4.plate)=0.9 v(xlb4.plate)=0.9 v(xla5.plate)=0.9 v(xlb5.plate)=0.9

.tran 2p 12n

* ----------------------------------------------------------------------------
* On-resistance and equalisation time
* ----------------------------------------------------------------------------
.meas tran i1                 find i(Vb1) at=3n
.meas tran i2                 find i(Vb2) at=3n
.meas tran i3                 find i(Vb3) at=3n
.meas tran ron_1p2_ohm        param='5m/abs(i1)'
.meas tran ron_1p1_ohm        param='5m/abs(i2)'
.meas tran ron_1p3_ohm        param='5m/abs(i3)'
.meas tran ron_hold_ohm       param='max(max(ron_1p1_ohm, ron_1p2_ohm), ron_1p3_ohm)'

.meas tran ton                when v(hldb)='vdd/2' fall=1
.meas tran t4                 when par('v(a4)-v(b4)')=2m fall=1
.meas tran t5                 when par('v(b5)-v(a5)')=2m fall=1
.meas tran t6                 when par('v(a6)-v(b6)')=2m fall=1
.meas tran settle_pos_ns      param='(t4-ton)*1e9'
.meas tran settle_neg_ns      param='(t5-ton)*1e9'
.meas tran settle_ns          param='max(settle_pos_ns, settle_neg_ns)'
.meas tran settle_20p_ns      param='(t6-ton)*1e9'
.meas tran vcm_v              find v(a4) at=11.9n

.control
set num_threads=1
.endc
.end

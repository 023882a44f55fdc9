samp_stress   sampler cells, largest terminal-to-terminal voltage over conversions and power-down
* ============================================================================
* samp_stress.sp   Device voltages of the sampler cells, conversion and power-down
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/biafad_bootsw.spice
.include ../build/xschem/biafad_boost.spice
.include ../build/xschem/biafad_hold.spice
.param vdd=1.8


* ----------------------------------------------------------------------------
* One group: booster, ten plate switches in their own p-wells, their plates
* ----------------------------------------------------------------------------
.subckt tapload ref bref top ps avdd avss
Rlad   ref    tap    300
* tap decoupling
Ctap   tap    avss   0.5p
Xb     bref   gate   ps avdd avss biafad_boost
* estimate, gate wire
Cwire  gate   avss   15f
XS1    tap    gate   p1  tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XS2    tap    gate   p2  tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XS3    tap    gate   p3  tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XS4    tap    gate   p4  tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XS5    tap    gate   p5  tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XS6    tap    gate   p6  tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XS7    tap    gate   p7  tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XS8    tap    gate   p8  tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XS9    tap    gate   p9  tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XS10   tap    gate   p10 tap sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC1    top    p1    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC2    top    p2    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC3    top    p3    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC4    top    p4    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC5    top    p5    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC6    top    p6    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC7    top    p7    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC8    top    p8    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC9    top    p9    sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC10   top    p10   sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
* estimate, folder pair gate on each plate
Cg1    p1    avss   100f
Cg2    p2    avss   100f
Cg3    p3    avss   100f
Cg4    p4    avss   100f
Cg5    p5    avss   100f
Cg6    p6    avss   100f
Cg7    p7    avss   100f
Cg8    p8    avss   100f
Cg9    p9    avss   100f
Cg10   p10   avss   100f
.ends

* ----------------------------------------------------------------------------
* Supplies, inputs at the ends of their range, taps at the ends of the ladder
* ----------------------------------------------------------------------------
Vavdd  avdd   0      {vdd}
Vavss  avss   0      0
Vinp   srcp   0      1.55
Rinp   srcp   inp    25
Vinn   srcn   0      0.85
Rinn   srcn   inn    25
* highest tap with its booster on VCM, lowest tap with its booster on VREFN
Vhi    refhi  0      1.37
Vbhi   brefhi 0      1.1
Vlo    reflo  0      0.83
Vblo   breflo 0      0.8

* ----------------------------------------------------------------------------
* Clocks: three conversions, 30 ns of power-down parked in hold, two more
* ----------------------------------------------------------------------------
Vtrk   trksrc 0
+ pwl(0 0 1.5n 0 1.55n {vdd} 5.2n {vdd} 5.25n 0 11.5n 0 11.55n {vdd} 15.2n {vdd} 15.25n 0 21.5n 0
+ 21.55n {vdd} 25.2n {vdd} 25.25n 0 61.5n 0 61.55n {vdd} 65.2n {vdd} 65.25n 0 71.5n 0 71.55n {vdd}
+ 75.2n {vdd} 75.25n 0)
Vps    pssrc  0
+ pwl(0 0 1.5n 0 1.55n {vdd} 5n {vdd} 5.05n 0 11.5n 0 11.55n {vdd} 15n {vdd} 15.05n 0 21.5n 0 21.55n
+ {vdd} 25n {vdd} 25.05n 0 61.5n 0 61.55n {vdd} 65n {vdd} 65.05n 0 71.5n 0 71.55n {vdd} 75n {vdd}
+ 75.05n 0)
Vhld   hsrc   0
+ pwl(0 {vdd} 1.4n {vdd} 1.45n 0 5.3n 0 5.35n {vdd} 11.4n {vdd} 11.45n 0 15.3n 0 15.35n {vdd} 21.4n
+ {vdd} 21.45n 0 25.3n 0 25.35n {vdd} 61.4n {vdd} 61.45n 0 65.3n 0 65.35n {vdd} 71.4n {vdd} 71.45n 0
+ 75.3n 0 75.35n {vdd})
Vhldb  hbsrc  0
+ pwl(0 0 1.4n 0 1.45n {vdd} 5.3n {vdd} 5.35n 0 11.4n 0 11.45n {vdd} 15.3n {vdd} 15.35n 0 21.4n 0
+ 21.45n {vdd} 25.3n {vdd} 25.35n 0 61.4n 0 61.45n {vdd} 65.3n {vdd} 65.35n 0 71.4n 0 71.45n {vdd}
+ 75.3n {vdd} 75.35n 0)
Rtrk   trksrc trk    200
Rps    pssrc  ps     200
Rhld   hsrc   hld    200
Rhldb  hbsrc  hldb   200

* ----------------------------------------------------------------------------
* Sampler: input switches, top plates, hold switch, two boosters
* ----------------------------------------------------------------------------
Xswp   inp    topp   trk avdd avss biafad_bootsw
Xswn   inn    topn   trk avdd avss biafad_bootsw
XCtp   topp   avss   sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XCtn   topn   avss   sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
Xhold  topp   topn   hld hldb avdd avss biafad_hold
Xhi    refhi  brefhi topp   ps avdd avss tapload
Xlo    reflo  breflo topn   ps avdd avss tapload

* top plates start at the hold common mode, as after a conversion
.ic v(topp)=1.2 v(topn)=1.2

.tran 5p 80n

* ----------------------------------------------------------------------------
* Largest voltage between any two terminals of each device
* ----------------------------------------------------------------------------
* Each probe source only reads one device's terminals and drives a node of
* its own. ngspice allows no more than 99 par() measures, hence the probes.
Bxswp_msw   s_xswp_msw 0 V=max(max(max(max(max(abs(v(topp)-v(xswp.gate)), abs(v(topp)-v(inp))), abs(v(topp)-v(xswp.bot))), abs(v(xswp.gate)-v(inp))), abs(v(xswp.gate)-v(xswp.bot))), abs(v(inp)-v(xswp.bot)))
Bxswp_mbot  s_xswp_mbot 0 V=max(max(abs(v(xswp.bot)-v(xswp.trkb)), abs(v(xswp.bot)-v(0))), abs(v(xswp.trkb)-v(0)))
Bxswp_mins  s_xswp_mins 0 V=max(max(abs(v(inp)-v(trk)), abs(v(inp)-v(xswp.bot))), abs(v(trk)-v(xswp.bot)))
Bxswp_min   s_xswp_min 0 V=max(max(abs(v(inp)-v(xswp.gate)), abs(v(inp)-v(xswp.bot))), abs(v(xswp.gate)-v(xswp.bot)))
Bxswp_mchg  s_xswp_mchg 0 V=max(max(abs(v(avdd)-v(xswp.gate)), abs(v(avdd)-v(xswp.top))), abs(v(xswp.gate)-v(xswp.top)))
Bxswp_mtop  s_xswp_mtop 0 V=max(max(abs(v(xswp.gate)-v(xswp.x)), abs(v(xswp.gate)-v(xswp.top))), abs(v(xswp.x)-v(xswp.top)))
Bxswp_mxs   s_xswp_mxs 0 V=max(max(abs(v(xswp.x)-v(trk)), abs(v(xswp.x)-v(xswp.bot))), abs(v(trk)-v(xswp.bot)))
Bxswp_mx    s_xswp_mx 0 V=max(max(abs(v(xswp.x)-v(xswp.gate)), abs(v(xswp.x)-v(xswp.bot))), abs(v(xswp.gate)-v(xswp.bot)))
Bxswp_mxp   s_xswp_mxp 0 V=max(max(abs(v(xswp.x)-v(trk)), abs(v(xswp.x)-v(avdd))), abs(v(trk)-v(avdd)))
Bxswp_mcas  s_xswp_mcas 0 V=max(max(abs(v(xswp.gate)-v(avdd)), abs(v(xswp.gate)-v(xswp.mid))), abs(v(avdd)-v(xswp.mid)))
Bxswp_moff  s_xswp_moff 0 V=max(max(abs(v(xswp.mid)-v(xswp.trkb)), abs(v(xswp.mid)-v(0))), abs(v(xswp.trkb)-v(0)))
Bxswp_mkeep s_xswp_mkeep 0 V=max(max(abs(v(xswp.mid)-v(xswp.trkb)), abs(v(xswp.mid)-v(avdd))), abs(v(xswp.trkb)-v(avdd)))
Bxswp_mtkn  s_xswp_mtkn 0 V=max(max(abs(v(xswp.trkb)-v(trk)), abs(v(xswp.trkb)-v(0))), abs(v(trk)-v(0)))
Bxswp_mtkp  s_xswp_mtkp 0 V=max(max(abs(v(xswp.trkb)-v(trk)), abs(v(xswp.trkb)-v(avdd))), abs(v(trk)-v(avdd)))
Bxswn_msw   s_xswn_msw 0 V=max(max(max(max(max(abs(v(topn)-v(xswn.gate)), abs(v(topn)-v(inn))), abs(v(topn)-v(xswn.bot))), abs(v(xswn.gate)-v(inn))), abs(v(xswn.gate)-v(xswn.bot))), abs(v(inn)-v(xswn.bot)))
Bxswn_mbot  s_xswn_mbot 0 V=max(max(abs(v(xswn.bot)-v(xswn.trkb)), abs(v(xswn.bot)-v(0))), abs(v(xswn.trkb)-v(0)))
Bxswn_mins  s_xswn_mins 0 V=max(max(abs(v(inn)-v(trk)), abs(v(inn)-v(xswn.bot))), abs(v(trk)-v(xswn.bot)))
Bxswn_min   s_xswn_min 0 V=max(max(abs(v(inn)-v(xswn.gate)), abs(v(inn)-v(xswn.bot))), abs(v(xswn.gate)-v(xswn.bot)))
Bxswn_mchg  s_xswn_mchg 0 V=max(max(abs(v(avdd)-v(xswn.gate)), abs(v(avdd)-v(xswn.top))), abs(v(xswn.gate)-v(xswn.top)))
Bxswn_mtop  s_xswn_mtop 0 V=max(max(abs(v(xswn.gate)-v(xswn.x)), abs(v(xswn.gate)-v(xswn.top))), abs(v(xswn.x)-v(xswn.top)))
Bxswn_mxs   s_xswn_mxs 0 V=max(max(abs(v(xswn.x)-v(trk)), abs(v(xswn.x)-v(xswn.bot))), abs(v(trk)-v(xswn.bot)))
Bxswn_mx    s_xswn_mx 0 V=max(max(abs(v(xswn.x)-v(xswn.gate)), abs(v(xswn.x)-v(xswn.bot))), abs(v(xswn.gate)-v(xswn.bot)))
Bxswn_mxp   s_xswn_mxp 0 V=max(max(abs(v(xswn.x)-v(trk)), abs(v(xswn.x)-v(avdd))), abs(v(trk)-v(avdd)))
Bxswn_mcas  s_xswn_mcas 0 V=max(max(abs(v(xswn.gate)-v(avdd)), abs(v(xswn.gate)-v(xswn.mid))), abs(v(avdd)-v(xswn.mid)))
Bxswn_moff  s_xswn_moff 0 V=max(max(abs(v(xswn.mid)-v(xswn.trkb)), abs(v(xswn.mid)-v(0))), abs(v(xswn.trkb)-v(0)))
Bxswn_mkeep s_xswn_mkeep 0 V=max(max(abs(v(xswn.mid)-v(xswn.trkb)), abs(v(xswn.mid)-v(avdd))), abs(v(xswn.trkb)-v(avdd)))
Bxswn_mtkn  s_xswn_mtkn 0 V=max(max(abs(v(xswn.trkb)-v(trk)), abs(v(xswn.trkb)-v(0))), abs(v(trk)-v(0)))
Bxswn_mtkp  s_xswn_mtkp 0 V=max(max(abs(v(xswn.trkb)-v(trk)), abs(v(xswn.trkb)-v(avdd))), abs(v(trk)-v(avdd)))
Bxhi_xb_mbtn s_xhi_xb_mbtn 0 V=max(max(abs(v(brefhi)-v(xhi.xb.psn)), abs(v(brefhi)-v(xhi.xb.bot))), abs(v(xhi.xb.psn)-v(xhi.xb.bot)))
Bxhi_xb_mbtp s_xhi_xb_mbtp 0 V=max(max(max(max(max(abs(v(brefhi)-v(xhi.xb.tgp)), abs(v(brefhi)-v(xhi.xb.bot))), abs(v(brefhi)-v(avdd))), abs(v(xhi.xb.tgp)-v(xhi.xb.bot))), abs(v(xhi.xb.tgp)-v(avdd))), abs(v(xhi.xb.bot)-v(avdd)))
Bxhi_xb_mbot s_xhi_xb_mbot 0 V=max(max(abs(v(xhi.xb.bot)-v(xhi.xb.psd)), abs(v(xhi.xb.bot)-v(0))), abs(v(xhi.xb.psd)-v(0)))
Bxhi_xb_mchg s_xhi_xb_mchg 0 V=max(max(abs(v(avdd)-v(xhi.gate)), abs(v(avdd)-v(xhi.xb.top))), abs(v(xhi.gate)-v(xhi.xb.top)))
Bxhi_xb_mtop s_xhi_xb_mtop 0 V=max(max(abs(v(xhi.gate)-v(xhi.xb.x)), abs(v(xhi.gate)-v(xhi.xb.top))), abs(v(xhi.xb.x)-v(xhi.xb.top)))
Bxhi_xb_mxs s_xhi_xb_mxs 0 V=max(max(abs(v(xhi.xb.x)-v(xhi.xb.psn)), abs(v(xhi.xb.x)-v(xhi.xb.bot))), abs(v(xhi.xb.psn)-v(xhi.xb.bot)))
Bxhi_xb_mx  s_xhi_xb_mx 0 V=max(max(abs(v(xhi.xb.x)-v(xhi.gate)), abs(v(xhi.xb.x)-v(xhi.xb.bot))), abs(v(xhi.gate)-v(xhi.xb.bot)))
Bxhi_xb_mxp s_xhi_xb_mxp 0 V=max(max(abs(v(xhi.xb.x)-v(xhi.xb.psn)), abs(v(xhi.xb.x)-v(avdd))), abs(v(xhi.xb.psn)-v(avdd)))
Bxhi_xb_mcas s_xhi_xb_mcas 0 V=max(max(abs(v(xhi.gate)-v(avdd)), abs(v(xhi.gate)-v(xhi.xb.mid))), abs(v(avdd)-v(xhi.xb.mid)))
Bxhi_xb_moff s_xhi_xb_moff 0 V=max(max(abs(v(xhi.xb.mid)-v(xhi.xb.psd)), abs(v(xhi.xb.mid)-v(0))), abs(v(xhi.xb.psd)-v(0)))
Bxhi_xb_mkeep s_xhi_xb_mkeep 0 V=max(max(abs(v(xhi.xb.mid)-v(xhi.xb.psd)), abs(v(xhi.xb.mid)-v(avdd))), abs(v(xhi.xb.psd)-v(avdd)))
Bxhi_xb_mi1n s_xhi_xb_mi1n 0 V=max(max(abs(v(xhi.xb.psb)-v(ps)), abs(v(xhi.xb.psb)-v(0))), abs(v(ps)-v(0)))
Bxhi_xb_mi1p s_xhi_xb_mi1p 0 V=max(max(abs(v(xhi.xb.psb)-v(ps)), abs(v(xhi.xb.psb)-v(avdd))), abs(v(ps)-v(avdd)))
Bxhi_xb_mi2n s_xhi_xb_mi2n 0 V=max(max(abs(v(xhi.xb.psn)-v(xhi.xb.psb)), abs(v(xhi.xb.psn)-v(0))), abs(v(xhi.xb.psb)-v(0)))
Bxhi_xb_mi2p s_xhi_xb_mi2p 0 V=max(max(abs(v(xhi.xb.psn)-v(xhi.xb.psb)), abs(v(xhi.xb.psn)-v(avdd))), abs(v(xhi.xb.psb)-v(avdd)))
Bxhi_xb_mi3n s_xhi_xb_mi3n 0 V=max(max(abs(v(xhi.xb.psd)-v(xhi.xb.psn)), abs(v(xhi.xb.psd)-v(0))), abs(v(xhi.xb.psn)-v(0)))
Bxhi_xb_mi3p s_xhi_xb_mi3p 0 V=max(max(abs(v(xhi.xb.psd)-v(xhi.xb.psn)), abs(v(xhi.xb.psd)-v(avdd))), abs(v(xhi.xb.psn)-v(avdd)))
Bxhi_xb_mna1 s_xhi_xb_mna1 0 V=max(max(max(max(max(abs(v(xhi.xb.tgp)-v(xhi.xb.psn)), abs(v(xhi.xb.tgp)-v(xhi.xb.na))), abs(v(xhi.xb.tgp)-v(0))), abs(v(xhi.xb.psn)-v(xhi.xb.na))), abs(v(xhi.xb.psn)-v(0))), abs(v(xhi.xb.na)-v(0)))
Bxhi_xb_mna2 s_xhi_xb_mna2 0 V=max(max(abs(v(xhi.xb.na)-v(ps)), abs(v(xhi.xb.na)-v(0))), abs(v(ps)-v(0)))
Bxhi_xb_mna3 s_xhi_xb_mna3 0 V=max(max(abs(v(xhi.xb.tgp)-v(ps)), abs(v(xhi.xb.tgp)-v(avdd))), abs(v(ps)-v(avdd)))
Bxhi_xb_mna4 s_xhi_xb_mna4 0 V=max(max(abs(v(xhi.xb.tgp)-v(xhi.xb.psn)), abs(v(xhi.xb.tgp)-v(avdd))), abs(v(xhi.xb.psn)-v(avdd)))
Bxlo_xb_mbtn s_xlo_xb_mbtn 0 V=max(max(abs(v(breflo)-v(xlo.xb.psn)), abs(v(breflo)-v(xlo.xb.bot))), abs(v(xlo.xb.psn)-v(xlo.xb.bot)))
Bxlo_xb_mbtp s_xlo_xb_mbtp 0 V=max(max(max(max(max(abs(v(breflo)-v(xlo.xb.tgp)), abs(v(breflo)-v(xlo.xb.bot))), abs(v(breflo)-v(avdd))), abs(v(xlo.xb.tgp)-v(xlo.xb.bot))), abs(v(xlo.xb.tgp)-v(avdd))), abs(v(xlo.xb.bot)-v(avdd)))
Bxlo_xb_mbot s_xlo_xb_mbot 0 V=max(max(abs(v(xlo.xb.bot)-v(xlo.xb.psd)), abs(v(xlo.xb.bot)-v(0))), abs(v(xlo.xb.psd)-v(0)))
Bxlo_xb_mchg s_xlo_xb_mchg 0 V=max(max(abs(v(avdd)-v(xlo.gate)), abs(v(avdd)-v(xlo.xb.top))), abs(v(xlo.gate)-v(xlo.xb.top)))
Bxlo_xb_mtop s_xlo_xb_mtop 0 V=max(max(abs(v(xlo.gate)-v(xlo.xb.x)), abs(v(xlo.gate)-v(xlo.xb.top))), abs(v(xlo.xb.x)-v(xlo.xb.top)))
Bxlo_xb_mxs s_xlo_xb_mxs 0 V=max(max(abs(v(xlo.xb.x)-v(xlo.xb.psn)), abs(v(xlo.xb.x)-v(xlo.xb.bot))), abs(v(xlo.xb.psn)-v(xlo.xb.bot)))
Bxlo_xb_mx  s_xlo_xb_mx 0 V=max(max(abs(v(xlo.xb.x)-v(xlo.gate)), abs(v(xlo.xb.x)-v(xlo.xb.bot))), abs(v(xlo.gate)-v(xlo.xb.bot)))
Bxlo_xb_mxp s_xlo_xb_mxp 0 V=max(max(abs(v(xlo.xb.x)-v(xlo.xb.psn)), abs(v(xlo.xb.x)-v(avdd))), abs(v(xlo.xb.psn)-v(avdd)))
Bxlo_xb_mcas s_xlo_xb_mcas 0 V=max(max(abs(v(xlo.gate)-v(avdd)), abs(v(xlo.gate)-v(xlo.xb.mid))), abs(v(avdd)-v(xlo.xb.mid)))
Bxlo_xb_moff s_xlo_xb_moff 0 V=max(max(abs(v(xlo.xb.mid)-v(xlo.xb.psd)), abs(v(xlo.xb.mid)-v(0))), abs(v(xlo.xb.psd)-v(0)))
Bxlo_xb_mkeep s_xlo_xb_mkeep 0 V=max(max(abs(v(xlo.xb.mid)-v(xlo.xb.psd)), abs(v(xlo.xb.mid)-v(avdd))), abs(v(xlo.xb.psd)-v(avdd)))
Bxlo_xb_mi1n s_xlo_xb_mi1n 0 V=max(max(abs(v(xlo.xb.psb)-v(ps)), abs(v(xlo.xb.psb)-v(0))), abs(v(ps)-v(0)))
Bxlo_xb_mi1p s_xlo_xb_mi1p 0 V=max(max(abs(v(xlo.xb.psb)-v(ps)), abs(v(xlo.xb.psb)-v(avdd))), abs(v(ps)-v(avdd)))
Bxlo_xb_mi2n s_xlo_xb_mi2n 0 V=max(max(abs(v(xlo.xb.psn)-v(xlo.xb.psb)), abs(v(xlo.xb.psn)-v(0))), abs(v(xlo.xb.psb)-v(0)))
Bxlo_xb_mi2p s_xlo_xb_mi2p 0 V=max(max(abs(v(xlo.xb.psn)-v(xlo.xb.psb)), abs(v(xlo.xb.psn)-v(avdd))), abs(v(xlo.xb.psb)-v(avdd)))
Bxlo_xb_mi3n s_xlo_xb_mi3n 0 V=max(max(abs(v(xlo.xb.psd)-v(xlo.xb.psn)), abs(v(xlo.xb.psd)-v(0))), abs(v(xlo.xb.psn)-v(0)))
Bxlo_xb_mi3p s_xlo_xb_mi3p 0 V=max(max(abs(v(xlo.xb.psd)-v(xlo.xb.psn)), abs(v(xlo.xb.psd)-v(avdd))), abs(v(xlo.xb.psn)-v(avdd)))
Bxlo_xb_mna1 s_xlo_xb_mna1 0 V=max(max(max(max(max(abs(v(xlo.xb.tgp)-v(xlo.xb.psn)), abs(v(xlo.xb.tgp)-v(xlo.xb.na))), abs(v(xlo.xb.tgp)-v(0))), abs(v(xlo.xb.psn)-v(xlo.xb.na))), abs(v(xlo.xb.psn)-v(0))), abs(v(xlo.xb.na)-v(0)))
Bxlo_xb_mna2 s_xlo_xb_mna2 0 V=max(max(abs(v(xlo.xb.na)-v(ps)), abs(v(xlo.xb.na)-v(0))), abs(v(ps)-v(0)))
Bxlo_xb_mna3 s_xlo_xb_mna3 0 V=max(max(abs(v(xlo.xb.tgp)-v(ps)), abs(v(xlo.xb.tgp)-v(avdd))), abs(v(ps)-v(avdd)))
Bxlo_xb_mna4 s_xlo_xb_mna4 0 V=max(max(abs(v(xlo.xb.tgp)-v(xlo.xb.psn)), abs(v(xlo.xb.tgp)-v(avdd))), abs(v(xlo.xb.psn)-v(avdd)))
Bxhold_mp   s_xhold_mp 0 V=max(max(max(max(max(abs(v(topn)-v(hldb)), abs(v(topn)-v(topp))), abs(v(topn)-v(avdd))), abs(v(hldb)-v(topp))), abs(v(hldb)-v(avdd))), abs(v(topp)-v(avdd)))
Bxhold_mn   s_xhold_mn 0 V=max(max(max(max(max(abs(v(topn)-v(hld)), abs(v(topn)-v(topp))), abs(v(topn)-v(0))), abs(v(hld)-v(topp))), abs(v(hld)-v(0))), abs(v(topp)-v(0)))

.meas tran d_xswp_msw_v               max v(s_xswp_msw)
.meas tran d_xswp_mbot_v              max v(s_xswp_mbot)
.meas tran d_xswp_mins_v              max v(s_xswp_mins)
.meas tran d_xswp_min_v               max v(s_xswp_min)
.meas tran d_xswp_mchg_v              max v(s_xswp_mchg)
.meas tran d_xswp_mtop_v              max v(s_xswp_mtop)
.meas tran d_xswp_mxs_v               max v(s_xswp_mxs)
.meas tran d_xswp_mx_v                max v(s_xswp_mx)
.meas tran d_xswp_mxp_v               max v(s_xswp_mxp)
.meas tran d_xswp_mcas_v              max v(s_xswp_mcas)
.meas tran d_xswp_moff_v              max v(s_xswp_moff)
.meas tran d_xswp_mkeep_v             max v(s_xswp_mkeep)
.meas tran d_xswp_mtkn_v              max v(s_xswp_mtkn)
.meas tran d_xswp_mtkp_v              max v(s_xswp_mtkp)
.meas tran d_xswn_msw_v               max v(s_xswn_msw)
.meas tran d_xswn_mbot_v              max v(s_xswn_mbot)
.meas tran d_xswn_mins_v              max v(s_xswn_mins)
.meas tran d_xswn_min_v               max v(s_xswn_min)
.meas tran d_xswn_mchg_v              max v(s_xswn_mchg)
.meas tran d_xswn_mtop_v              max v(s_xswn_mtop)
.meas tran d_xswn_mxs_v               max v(s_xswn_mxs)
.meas tran d_xswn_mx_v                max v(s_xswn_mx)
.meas tran d_xswn_mxp_v               max v(s_xswn_mxp)
.meas tran d_xswn_mcas_v              max v(s_xswn_mcas)
.meas tran d_xswn_moff_v              max v(s_xswn_moff)
.meas tran d_xswn_mkeep_v             max v(s_xswn_mkeep)
.meas tran d_xswn_mtkn_v              max v(s_xswn_mtkn)
.meas tran d_xswn_mtkp_v              max v(s_xswn_mtkp)
.meas tran d_xhi_xb_mbtn_v            max v(s_xhi_xb_mbtn)
.meas tran d_xhi_xb_mbtp_v            max v(s_xhi_xb_mbtp)
.meas tran d_xhi_xb_mbot_v            max v(s_xhi_xb_mbot)
.meas tran d_xhi_xb_mchg_v            max v(s_xhi_xb_mchg)
.meas tran d_xhi_xb_mtop_v            max v(s_xhi_xb_mtop)
.meas tran d_xhi_xb_mxs_v             max v(s_xhi_xb_mxs)
.meas tran d_xhi_xb_mx_v              max v(s_xhi_xb_mx)
.meas tran d_xhi_xb_mxp_v             max v(s_xhi_xb_mxp)
.meas tran d_xhi_xb_mcas_v            max v(s_xhi_xb_mcas)
.meas tran d_xhi_xb_moff_v            max v(s_xhi_xb_moff)
.meas tran d_xhi_xb_mkeep_v           max v(s_xhi_xb_mkeep)
.meas tran d_xhi_xb_mi1n_v            max v(s_xhi_xb_mi1n)
.meas tran d_xhi_xb_mi1p_v            max v(s_xhi_xb_mi1p)
.meas tran d_xhi_xb_mi2n_v            max v(s_xhi_xb_mi2n)
.meas tran d_xhi_xb_mi2p_v            max v(s_xhi_xb_mi2p)
.meas tran d_xhi_xb_mi3n_v            max v(s_xhi_xb_mi3n)
.meas tran d_xhi_xb_mi3p_v            max v(s_xhi_xb_mi3p)
.meas tran d_xhi_xb_mna1_v            max v(s_xhi_xb_mna1)
.meas tran d_xhi_xb_mna2_v            max v(s_xhi_xb_mna2)
.meas tran d_xhi_xb_mna3_v            max v(s_xhi_xb_mna3)
.meas tran d_xhi_xb_mna4_v            max v(s_xhi_xb_mna4)
.meas tran d_xlo_xb_mbtn_v            max v(s_xlo_xb_mbtn)
.meas tran d_xlo_xb_mbtp_v            max v(s_xlo_xb_mbtp)
.meas tran d_xlo_xb_mbot_v            max v(s_xlo_xb_mbot)
.meas tran d_xlo_xb_mchg_v            max v(s_xlo_xb_mchg)
.meas tran d_xlo_xb_mtop_v            max v(s_xlo_xb_mtop)
.meas tran d_xlo_xb_mxs_v             max v(s_xlo_xb_mxs)
.meas tran d_xlo_xb_mx_v              max v(s_xlo_xb_mx)
.meas tran d_xlo_xb_mxp_v             max v(s_xlo_xb_mxp)
.meas tran d_xlo_xb_mcas_v            max v(s_xlo_xb_mcas)
.meas tran d_xlo_xb_moff_v            max v(s_xlo_xb_moff)
.meas tran d_xlo_xb_mkeep_v           max v(s_xlo_xb_mkeep)
.meas tran d_xlo_xb_mi1n_v            max v(s_xlo_xb_mi1n)
.meas tran d_xlo_xb_mi1p_v            max v(s_xlo_xb_mi1p)
.meas tran d_xlo_xb_mi2n_v            max v(s_xlo_xb_mi2n)
.meas tran d_xlo_xb_mi2p_v            max v(s_xlo_xb_mi2p)
.meas tran d_xlo_xb_mi3n_v            max v(s_xlo_xb_mi3n)
.meas tran d_xlo_xb_mi3p_v            max v(s_xlo_xb_mi3p)
.meas tran d_xlo_xb_mna1_v            max v(s_xlo_xb_mna1)
.meas tran d_xlo_xb_mna2_v            max v(s_xlo_xb_mna2)
.meas tran d_xlo_xb_mna3_v            max v(s_xlo_xb_mna3)
.meas tran d_xlo_xb_mna4_v            max v(s_xlo_xb_mna4)
.meas tran d_xhold_mp_v               max v(s_xhold_mp)
.meas tran d_xhold_mn_v               max v(s_xhold_mn)
.meas tran vmax_bootsw_v              param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_xswp_msw_v, d_xswp_mbot_v), d_xswp_mins_v), d_xswp_min_v), d_xswp_mchg_v), d_xswp_mtop_v), d_xswp_mxs_v), d_xswp_mx_v), d_xswp_mxp_v), d_xswp_mcas_v), d_xswp_moff_v), d_xswp_mkeep_v), d_xswp_mtkn_v), d_xswp_mtkp_v), d_xswn_msw_v), d_xswn_mbot_v), d_xswn_mins_v), d_xswn_min_v), d_xswn_mchg_v), d_xswn_mtop_v), d_xswn_mxs_v), d_xswn_mx_v), d_xswn_mxp_v), d_xswn_mcas_v), d_xswn_moff_v), d_xswn_mkeep_v), d_xswn_mtkn_v), d_xswn_mtkp_v)'
.meas tran vmax_boost_v               param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_xhi_xb_mbtn_v, d_xhi_xb_mbtp_v), d_xhi_xb_mbot_v), d_xhi_xb_mchg_v), d_xhi_xb_mtop_v), d_xhi_xb_mxs_v), d_xhi_xb_mx_v), d_xhi_xb_mxp_v), d_xhi_xb_mcas_v), d_xhi_xb_moff_v), d_xhi_xb_mkeep_v), d_xhi_xb_mi1n_v), d_xhi_xb_mi1p_v), d_xhi_xb_mi2n_v), d_xhi_xb_mi2p_v), d_xhi_xb_mi3n_v), d_xhi_xb_mi3p_v), d_xhi_xb_mna1_v), d_xhi_xb_mna2_v), d_xhi_xb_mna3_v), d_xhi_xb_mna4_v), d_xlo_xb_mbtn_v), d_xlo_xb_mbtp_v), d_xlo_xb_mbot_v), d_xlo_xb_mchg_v), d_xlo_xb_mtop_v), d_xlo_xb_mxs_v), d_xlo_xb_mx_v), d_xlo_xb_mxp_v), d_xlo_xb_mcas_v), d_xlo_xb_moff_v), d_xlo_xb_mkeep_v), d_xlo_xb_mi1n_v), d_xlo_xb_mi1p_v), d_xlo_xb_mi2n_v), d_xlo_xb_mi2p_v), d_xlo_xb_mi3n_v), d_xlo_xb_mi3p_v), d_xlo_xb_mna1_v), d_xlo_xb_mna2_v), d_xlo_xb_mna3_v), d_xlo_xb_mna4_v)'
.meas tran vmax_hold_v                param='max(d_xhold_mp_v, d_xhold_mn_v)'
.meas tran vmax_v                     param='max(max(vmax_bootsw_v, vmax_boost_v), vmax_hold_v)'

.control
set num_threads=1
.endc
.end

clkgen_phases: clock generator with 17 comparators
* ============================================================================
* clkgen_phases.sp   Phase timing, non-overlap and supply current
* ============================================================================

.include build/xschem/biafad_ginv4.spice
.include build/xschem/biafad_ginv16.spice
.include build/xschem/biafad_gdly.spice
.include build/xschem/biafad_gnand2.spice
.include build/xschem/biafad_gnand2x4.spice
.include build/xschem/biafad_gnand3.spice
.include build/xschem/biafad_gnor2x2.spice
.include build/xschem/biafad_gnor2x4.spice
.include build/xschem/biafad_gnor3.spice
.include build/xschem/biafad_sa.spice
.include spice/biafad_clkgen.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd     = 1.8
.param dvdd    = 1.8
.param vfine   = {vdd-0.55}
.param vcoarse = 0.9
.param vin     = 2m
.option method=gear

* ----------------------------------------------------------------------------
* Supplies, clock and enable
* ----------------------------------------------------------------------------
* The comparators have their own source so that the clock generator's current is seen alone.
vavdd avdd  0 {vdd}
vsa   avdds 0 {vdd}
vavss avss  0 0
vclk  clksrc 0 pulse(0 {dvdd} 10n 100p 100p 4.9n 10n)
rclk  clksrc clk 50
ven   ensrc 0 pwl(0 {dvdd} 62n {dvdd} 62.1n 0)
ren   ensrc en 50

* ----------------------------------------------------------------------------
* Comparators, 3.3 kohm and 150 fF a side, fine and coarse common mode
* ----------------------------------------------------------------------------
vfh   srcfh 0 {vfine+vin/2}
vfl   srcfl 0 {vfine-vin/2}
vch   srcch 0 {vcoarse+vin/2}
vcl   srccl 0 {vcoarse-vin/2}
xrp0  srcfh inp0 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn0  srcfl inn0 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp0  inp0 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn0  inn0 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa0  inp0 inn0 strb q0 qb0 d0 avdds avss biafad_sa
cwd0  d0 avss 20f
xrp1  srcfl inp1 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn1  srcfh inn1 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp1  inp1 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn1  inn1 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa1  inp1 inn1 strb q1 qb1 d1 avdds avss biafad_sa
cwd1  d1 avss 20f
xrp2  srcfh inp2 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn2  srcfl inn2 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp2  inp2 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn2  inn2 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa2  inp2 inn2 strb q2 qb2 d2 avdds avss biafad_sa
cwd2  d2 avss 20f
xrp3  srcfl inp3 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn3  srcfh inn3 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp3  inp3 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn3  inn3 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa3  inp3 inn3 strb q3 qb3 d3 avdds avss biafad_sa
cwd3  d3 avss 20f
xrp4  srcfh inp4 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn4  srcfl inn4 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp4  inp4 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn4  inn4 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa4  inp4 inn4 strb q4 qb4 d4 avdds avss biafad_sa
cwd4  d4 avss 20f
xrp5  srcfl inp5 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn5  srcfh inn5 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp5  inp5 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn5  inn5 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa5  inp5 inn5 strb q5 qb5 d5 avdds avss biafad_sa
cwd5  d5 avss 20f
xrp6  srcfh inp6 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn6  srcfl inn6 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp6  inp6 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn6  inn6 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa6  inp6 inn6 strb q6 qb6 d6 avdds avss biafad_sa
cwd6  d6 avss 20f
xrp7  srcfl inp7 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn7  srcfh inn7 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp7  inp7 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn7  inn7 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa7  inp7 inn7 strb q7 qb7 d7 avdds avss biafad_sa
cwd7  d7 avss 20f
xrp8  srcch inp8 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn8  srccl inn8 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp8  inp8 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn8  inn8 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa8  inp8 inn8 strb q8 qb8 d8 avdds avss biafad_sa
cwd8  d8 avss 20f
xrp9  srccl inp9 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn9  srcch inn9 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp9  inp9 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn9  inn9 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa9  inp9 inn9 strb q9 qb9 d9 avdds avss biafad_sa
cwd9  d9 avss 20f
xrp10 srcch inp10 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn10 srccl inn10 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp10 inp10 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn10 inn10 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa10 inp10 inn10 strb q10 qb10 d10 avdds avss biafad_sa
cwd10 d10 avss 20f
xrp11 srccl inp11 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn11 srcch inn11 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp11 inp11 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn11 inn11 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa11 inp11 inn11 strb q11 qb11 d11 avdds avss biafad_sa
cwd11 d11 avss 20f
xrp12 srcch inp12 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn12 srccl inn12 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp12 inp12 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn12 inn12 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa12 inp12 inn12 strb q12 qb12 d12 avdds avss biafad_sa
cwd12 d12 avss 20f
xrp13 srccl inp13 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn13 srcch inn13 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp13 inp13 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn13 inn13 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa13 inp13 inn13 strb q13 qb13 d13 avdds avss biafad_sa
cwd13 d13 avss 20f
xrp14 srcch inp14 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn14 srccl inn14 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp14 inp14 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn14 inn14 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa14 inp14 inn14 strb q14 qb14 d14 avdds avss biafad_sa
cwd14 d14 avss 20f
xrp15 srccl inp15 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn15 srcch inn15 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp15 inp15 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn15 inn15 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa15 inp15 inn15 strb q15 qb15 d15 avdds avss biafad_sa
cwd15 d15 avss 20f
xrp16 srcch inp16 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xrn16 srccl inn16 avss sky130_fd_pr__res_high_po_1p41 L=13.2 mult=1
xcp16 inp16 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xcn16 inn16 avss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xsa16 inp16 inn16 strb q16 qb16 d16 avdds avss biafad_sa
cwd16 d16 avss 20f

* ----------------------------------------------------------------------------
* Clock generator and phase loads
* ----------------------------------------------------------------------------
xclk clk en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ strb ps trk trkb hld hldb ena enab avdd avss biafad_clkgen

vtop   top  0 1.2
vfold  fold 0 {vfine}
* strobe wire across the comparator row
cwstrb strb avss 250f
* plate-switch booster inputs, 40 x 5 fF
xcps   ps avss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
cwps   ps avss 150f
* folder output shorts and bootstrap drivers
xntrk1 fold trk fold avss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4
xctrk  trk avss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2
cwtrk  trk avss 100f
xptrkb fold trkb fold avdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4
xctrkb trkb avss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2
cwtrkb trkb avss 100f
* hold switch, PMOS 120 um and a small NMOS
xphld  top hldb top avdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 mult=1 m=1
cwhldb hldb avss 50f
xnhld  top hld top avss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
cwhld  hld avss 50f
* power-down switch gates, about 100 in all
xcena  ena avss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
cwena  ena avss 300f
xcenab enab avss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
cwenab enab avss 300f

.tran 10p 100n
.save v(clk) v(strb) v(ps) v(trk) v(trkb) v(hld) v(hldb) v(xclk.allb) v(xclk.dl) i(vavdd) i(vsa)

* ----------------------------------------------------------------------------
* Measures, third period
* ----------------------------------------------------------------------------
.meas tran clk_rise   when v(clk)='dvdd/2'  rise=3
.meas tran clk_fall   when v(clk)='dvdd/2'  fall=3
.meas tran ps_rise    when v(ps)='vdd/2'    rise=3
.meas tran ps_fall    when v(ps)='vdd/2'    fall=3
.meas tran all_fall   when v(xclk.allb)='vdd/2' fall=3
.meas tran trk_rise   when v(trk)='vdd/2'   rise=3
.meas tran trk_fall   when v(trk)='vdd/2'   fall=3
.meas tran trkb_rise  when v(trkb)='vdd/2'  rise=3
.meas tran trkb_fall  when v(trkb)='vdd/2'  fall=3
.meas tran hld_rise   when v(hld)='vdd/2'   rise=3
.meas tran hld_fall   when v(hld)='vdd/2'   fall=3
.meas tran hldb_rise  when v(hldb)='vdd/2'  rise=3
.meas tran hldb_fall  when v(hldb)='vdd/2'  fall=3
.meas tran strb_10    when v(strb)='0.1*vdd' rise=3
.meas tran strb_90    when v(strb)='0.9*vdd' rise=3
.meas tran strb_fall  when v(strb)='vdd/2' fall=3
.meas tran dl_rise    when v(xclk.dl)='vdd/2' rise=3
.meas tran strobe_ns      param='(strb_fall-clk_rise)/1n'
.meas tran latch_ns       param='(dl_rise-clk_rise)/1n'

.meas tran track_start_ns param='(ps_rise-clk_rise)/1n'
.meas tran decided_ns     param='(all_fall-clk_rise)/1n'
.meas tran ps_fall_ns     param='(ps_fall-clk_fall)/1n'
.meas tran trk_lag_ns     param='(trk_fall-ps_fall)/1n'
.meas tran track_ns       param='(min(trk_fall,trkb_rise)-max(trk_rise,trkb_fall))/1n'
.meas tran hold_close_gap param='min(hld_rise,hldb_fall)-max(trk_fall,trkb_rise)'
.meas tran hold_open_gap  param='min(trk_rise,trkb_fall)-max(hld_fall,hldb_rise)'
.meas tran nonoverlap_ns  param='min(hold_close_gap,hold_open_gap)/1n'
.meas tran strb_rise_ps   param='(strb_90-strb_10)/1p'

* supply current, three whole periods running and two in power-down
.meas tran clkgen_avg     avg i(vavdd) from=20n to=50n
.meas tran sa_avg         avg i(vsa)   from=20n to=50n
.meas tran pd_avg         avg i(vavdd) from=80n to=100n
.meas tran pd_sa_avg      avg i(vsa)   from=80n to=100n
.meas tran clkgen_ua      param='-clkgen_avg/1u'
.meas tran comparators_ua param='-sa_avg/1u'
.meas tran pd_ua          param='-(pd_avg+pd_sa_avg)/1u'

.control
set num_threads=1
.endc
.end

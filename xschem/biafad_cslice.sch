v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biafad_cslice.sch   coarse capacitor pair with replica gate load} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TOPP}
C {iopin.sym} -340 -300 0 0 {name=p2 lab=TOPN}
C {iopin.sym} -280 -300 0 0 {name=p3 lab=TAPP}
C {iopin.sym} -220 -300 0 0 {name=p4 lab=TAPN}
C {ipin.sym} -160 -300 0 0 {name=p5 lab=GP}
C {ipin.sym} -100 -300 0 0 {name=p6 lab=GN}
C {iopin.sym} -40 -300 0 0 {name=p7 lab=VGP}
C {iopin.sym} 20 -300 0 0 {name=p8 lab=VGN}
C {iopin.sym} 80 -300 0 0 {name=p9 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -150 0 0 {name=CP W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -300 -180 0 0 {name=l10 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -300 -120 0 0 {name=l11 sig_type=std_logic lab=TOPP}
T {as the folder slice} -280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -150 0 0 {name=CN W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=l12 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -100 -120 0 0 {name=l13 sig_type=std_logic lab=TOPN}
C {capa.sym} -300 -20 0 0 {name=CBP m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 -50 0 0 {name=l14 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -300 10 0 0 {name=l15 sig_type=std_logic lab=AVSS}
T {bottom-plate parasitic estimate} -280 -30 0 0 0.2 0.2 {}
C {capa.sym} -100 -20 0 0 {name=CBN m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 -50 0 0 {name=l16 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -100 10 0 0 {name=l17 sig_type=std_logic lab=AVSS}
T {bottom-plate parasitic estimate} -80 -30 0 0 0.2 0.2 {}
C {capa.sym} 100 -150 0 0 {name=CWP m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 -180 0 0 {name=l18 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 100 -120 0 0 {name=l19 sig_type=std_logic lab=AVSS}
T {gate wire estimate} 120 -160 0 0 0.2 0.2 {}
C {capa.sym} 250 -150 0 0 {name=CWN m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 -180 0 0 {name=l20 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 250 -120 0 0 {name=l21 sig_type=std_logic lab=AVSS}
T {gate wire estimate} 270 -160 0 0 0.2 0.2 {}
C {capa.sym} -300 260 0 0 {name=CGP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 230 0 0 {name=l22 sig_type=std_logic lab=GP}
C {lab_pin.sym} -300 290 0 0 {name=l23 sig_type=std_logic lab=AVSS}
T {boost line estimate} -280 250 0 0 0.2 0.2 {}
C {capa.sym} -100 260 0 0 {name=CGN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 230 0 0 {name=l24 sig_type=std_logic lab=GN}
C {lab_pin.sym} -100 290 0 0 {name=l25 sig_type=std_logic lab=AVSS}
T {boost line estimate} -80 250 0 0 0.2 0.2 {}
C {capa.sym} -450 120 0 0 {name=CJP m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -450 90 0 0 {name=l26 sig_type=std_logic lab=TAPP}
C {lab_pin.sym} -450 150 0 0 {name=l27 sig_type=std_logic lab=AVSS}
T {p-well junction estimate} -430 110 0 0 0.2 0.2 {}
C {capa.sym} -550 120 0 0 {name=CJN m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -550 90 0 0 {name=l28 sig_type=std_logic lab=TAPN}
C {lab_pin.sym} -550 150 0 0 {name=l29 sig_type=std_logic lab=AVSS}
T {p-well junction estimate} -530 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=MSP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 90 0 0 {name=l30 sig_type=std_logic lab=TAPP}
C {lab_pin.sym} -280 150 0 0 {name=l31 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -320 120 0 0 {name=l32 sig_type=std_logic lab=GP}
C {lab_pin.sym} -280 120 0 0 {name=l33 sig_type=std_logic lab=TAPP}
T {as the folder slice} -260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 120 0 0 {name=MSN L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 90 0 0 {name=l34 sig_type=std_logic lab=TAPN}
C {lab_pin.sym} -80 150 0 0 {name=l35 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -120 120 0 0 {name=l36 sig_type=std_logic lab=GN}
C {lab_pin.sym} -80 120 0 0 {name=l37 sig_type=std_logic lab=TAPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 120 0 0 {name=CRP W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 90 0 0 {name=l38 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 100 150 0 0 {name=l39 sig_type=std_logic lab=AVSS}
T {95 fF, folder gate load less comparator} 120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 120 0 0 {name=CRN W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 90 0 0 {name=l40 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 300 150 0 0 {name=l41 sig_type=std_logic lab=AVSS}
T {MIM, not a MOS replica: a MOS gate near threshold is too nonlinear} 100 250 0 0 0.2 0.2 {}

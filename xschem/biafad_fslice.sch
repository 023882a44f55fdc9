v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biafad_fslice.sch   folder slice, sampling pair and tail} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TOPP}
C {iopin.sym} -340 -300 0 0 {name=p2 lab=TOPN}
C {iopin.sym} -280 -300 0 0 {name=p3 lab=TAPP}
C {iopin.sym} -220 -300 0 0 {name=p4 lab=TAPN}
C {ipin.sym} -160 -300 0 0 {name=p5 lab=GP}
C {ipin.sym} -100 -300 0 0 {name=p6 lab=GN}
C {iopin.sym} -40 -300 0 0 {name=p7 lab=OUTA}
C {iopin.sym} 20 -300 0 0 {name=p8 lab=OUTB}
C {ipin.sym} 80 -300 0 0 {name=p9 lab=VBN}
C {ipin.sym} 140 -300 0 0 {name=p10 lab=ENA}
C {iopin.sym} 200 -300 0 0 {name=p11 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -150 0 0 {name=CP W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -300 -180 0 0 {name=l12 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -300 -120 0 0 {name=l13 sig_type=std_logic lab=TOPP}
T {400 fF, alpha 0.77} -280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -150 0 0 {name=CN W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=l14 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -100 -120 0 0 {name=l15 sig_type=std_logic lab=TOPN}
T {400 fF, alpha 0.77} -80 -160 0 0 0.2 0.2 {}
C {capa.sym} -300 -20 0 0 {name=CBP m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 -50 0 0 {name=l16 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -300 10 0 0 {name=l17 sig_type=std_logic lab=AVSS}
T {bottom-plate parasitic estimate} -280 -30 0 0 0.2 0.2 {}
C {capa.sym} -100 -20 0 0 {name=CBN m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 -50 0 0 {name=l18 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -100 10 0 0 {name=l19 sig_type=std_logic lab=AVSS}
T {bottom-plate parasitic estimate} -80 -30 0 0 0.2 0.2 {}
C {capa.sym} 100 -150 0 0 {name=CWP m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 -180 0 0 {name=l20 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 100 -120 0 0 {name=l21 sig_type=std_logic lab=AVSS}
T {gate wire estimate} 120 -160 0 0 0.2 0.2 {}
C {capa.sym} 250 -150 0 0 {name=CWN m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 -180 0 0 {name=l22 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 250 -120 0 0 {name=l23 sig_type=std_logic lab=AVSS}
T {gate wire estimate} 270 -160 0 0 0.2 0.2 {}
C {capa.sym} -300 260 0 0 {name=CGP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 230 0 0 {name=l24 sig_type=std_logic lab=GP}
C {lab_pin.sym} -300 290 0 0 {name=l25 sig_type=std_logic lab=AVSS}
T {boost line estimate} -280 250 0 0 0.2 0.2 {}
C {capa.sym} -100 260 0 0 {name=CGN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 230 0 0 {name=l26 sig_type=std_logic lab=GN}
C {lab_pin.sym} -100 290 0 0 {name=l27 sig_type=std_logic lab=AVSS}
T {boost line estimate} -80 250 0 0 0.2 0.2 {}
C {capa.sym} -450 120 0 0 {name=CJP m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -450 90 0 0 {name=l28 sig_type=std_logic lab=TAPP}
C {lab_pin.sym} -450 150 0 0 {name=l29 sig_type=std_logic lab=AVSS}
T {p-well junction estimate} -430 110 0 0 0.2 0.2 {}
C {capa.sym} -550 120 0 0 {name=CJN m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -550 90 0 0 {name=l30 sig_type=std_logic lab=TAPN}
C {lab_pin.sym} -550 150 0 0 {name=l31 sig_type=std_logic lab=AVSS}
T {p-well junction estimate} -530 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=MSP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 90 0 0 {name=l32 sig_type=std_logic lab=TAPP}
C {lab_pin.sym} -280 150 0 0 {name=l33 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -320 120 0 0 {name=l34 sig_type=std_logic lab=GP}
C {lab_pin.sym} -280 120 0 0 {name=l35 sig_type=std_logic lab=TAPP}
T {tau 0.47 ns at ss hot, own p-well} -260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 120 0 0 {name=MSN L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 90 0 0 {name=l36 sig_type=std_logic lab=TAPN}
C {lab_pin.sym} -80 150 0 0 {name=l37 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -120 120 0 0 {name=l38 sig_type=std_logic lab=GN}
C {lab_pin.sym} -80 120 0 0 {name=l39 sig_type=std_logic lab=TAPN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 120 0 0 {name=M1 L=0.25 W=120 nf=1 mult=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l40 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 120 150 0 0 {name=l41 sig_type=std_logic lab=VS}
C {lab_pin.sym} 80 120 0 0 {name=l42 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 120 120 0 0 {name=l43 sig_type=std_logic lab=AVSS}
T {WL 30 um2, gm/Id 25} 140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 120 0 0 {name=M2 L=0.25 W=120 nf=1 mult=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l44 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 320 150 0 0 {name=l45 sig_type=std_logic lab=VS}
C {lab_pin.sym} 280 120 0 0 {name=l46 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 320 120 0 0 {name=l47 sig_type=std_logic lab=AVSS}
C {capa.sym} 450 120 0 0 {name=CWS m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 90 0 0 {name=l48 sig_type=std_logic lab=VS}
C {lab_pin.sym} 450 150 0 0 {name=l49 sig_type=std_logic lab=AVSS}
T {source wire estimate} 470 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MT L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l50 sig_type=std_logic lab=VS}
C {lab_pin.sym} 220 330 0 0 {name=l51 sig_type=std_logic lab=VT}
C {lab_pin.sym} 180 300 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 300 0 0 {name=l53 sig_type=std_logic lab=AVSS}
T {30 uA, matched by RD} 240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 450 0 0 {name=RD W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 420 0 0 {name=l54 sig_type=std_logic lab=VT}
C {lab_pin.sym} 220 480 0 0 {name=l55 sig_type=std_logic lab=VD}
C {lab_pin.sym} 200 450 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {6 kohm, 0.18 V drop} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MPD L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l57 sig_type=std_logic lab=VD}
C {lab_pin.sym} 220 630 0 0 {name=l58 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 180 600 0 0 {name=l59 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 220 600 0 0 {name=l60 sig_type=std_logic lab=AVSS}
T {power-down switch} 240 590 0 0 0.2 0.2 {}

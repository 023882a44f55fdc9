v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biafad_anchor.sch   hold-phase common-mode anchor of the top plates} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VINP}
C {iopin.sym} -340 -300 0 0 {name=p2 lab=VINN}
C {iopin.sym} -280 -300 0 0 {name=p3 lab=TOP}
C {ipin.sym} -220 -300 0 0 {name=p4 lab=HLDB}
C {iopin.sym} -160 -300 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -100 -300 0 0 {name=p6 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -300 -150 0 0 {name=RA W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -180 0 0 {name=l7 sig_type=std_logic lab=VINP}
C {lab_pin.sym} -300 -120 0 0 {name=l8 sig_type=std_logic lab=CM}
C {lab_pin.sym} -320 -150 0 0 {name=l9 sig_type=std_logic lab=AVSS}
T {2 kohm, 1% input loss} -280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -150 0 0 {name=RB W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -180 0 0 {name=l10 sig_type=std_logic lab=VINN}
C {lab_pin.sym} -100 -120 0 0 {name=l11 sig_type=std_logic lab=CM}
C {lab_pin.sym} -120 -150 0 0 {name=l12 sig_type=std_logic lab=AVSS}
T {matched to RA} -80 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MA L=0.18 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l13 sig_type=std_logic lab=CM}
C {lab_pin.sym} 120 -120 0 0 {name=l14 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 80 -150 0 0 {name=l15 sig_type=std_logic lab=HLDB}
C {lab_pin.sym} 120 -150 0 0 {name=l16 sig_type=std_logic lab=AVDD}
T {on in hold, 300 ohm} 140 -160 0 0 0.2 0.2 {}
C {capa.sym} 300 -150 0 0 {name=CWC m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -180 0 0 {name=l17 sig_type=std_logic lab=CM}
C {lab_pin.sym} 300 -120 0 0 {name=l18 sig_type=std_logic lab=AVSS}
T {wire estimate} 320 -160 0 0 0.2 0.2 {}

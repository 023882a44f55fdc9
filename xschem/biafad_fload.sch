v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biafad_fload.sch   folder cascodes, loads, offset current, output short} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=XA}
C {iopin.sym} -340 -300 0 0 {name=p2 lab=XB}
C {iopin.sym} -280 -300 0 0 {name=p3 lab=OUTA}
C {iopin.sym} -220 -300 0 0 {name=p4 lab=OUTB}
C {ipin.sym} -160 -300 0 0 {name=p5 lab=VCASC}
C {ipin.sym} -100 -300 0 0 {name=p6 lab=TRKB}
C {ipin.sym} -40 -300 0 0 {name=p7 lab=VBN}
C {ipin.sym} 20 -300 0 0 {name=p8 lab=ENA}
C {iopin.sym} 80 -300 0 0 {name=p9 lab=AVDD}
C {iopin.sym} 140 -300 0 0 {name=p10 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -300 -150 0 0 {name=RLA W=1.41 L=13.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -180 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -300 -120 0 0 {name=l12 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -320 -150 0 0 {name=l13 sig_type=std_logic lab=AVSS}
T {3.3 kohm, 0.55 V at 5.5 tails} -280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -150 0 0 {name=RLB W=1.41 L=13.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -180 0 0 {name=l14 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -100 -120 0 0 {name=l15 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} -120 -150 0 0 {name=l16 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MSH L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l17 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 120 -120 0 0 {name=l18 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 80 -150 0 0 {name=l19 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 120 -150 0 0 {name=l20 sig_type=std_logic lab=AVDD}
T {output short, 150 ohm} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 50 0 0 {name=MCA L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 20 0 0 {name=l21 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -280 80 0 0 {name=l22 sig_type=std_logic lab=XA}
C {lab_pin.sym} -320 50 0 0 {name=l23 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} -280 50 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {165 uA, isolates pair drains} -260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 50 0 0 {name=MCB L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 20 0 0 {name=l25 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} -80 80 0 0 {name=l26 sig_type=std_logic lab=XB}
C {lab_pin.sym} -120 50 0 0 {name=l27 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} -80 50 0 0 {name=l28 sig_type=std_logic lab=AVSS}
C {capa.sym} -300 200 0 0 {name=CXA m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 170 0 0 {name=l29 sig_type=std_logic lab=XA}
C {lab_pin.sym} -300 230 0 0 {name=l30 sig_type=std_logic lab=AVSS}
T {drain line wire estimate} -280 190 0 0 0.2 0.2 {}
C {capa.sym} -100 200 0 0 {name=CXB m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 170 0 0 {name=l31 sig_type=std_logic lab=XB}
C {lab_pin.sym} -100 230 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {drain line wire estimate} -80 190 0 0 0.2 0.2 {}
C {capa.sym} 100 50 0 0 {name=COA m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 20 0 0 {name=l33 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 100 80 0 0 {name=l34 sig_type=std_logic lab=AVSS}
T {output wire estimate} 120 40 0 0 0.2 0.2 {}
C {capa.sym} 250 50 0 0 {name=COB m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 20 0 0 {name=l35 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 250 80 0 0 {name=l36 sig_type=std_logic lab=AVSS}
T {output wire estimate} 270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MT L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l37 sig_type=std_logic lab=XB}
C {lab_pin.sym} 420 180 0 0 {name=l38 sig_type=std_logic lab=VT}
C {lab_pin.sym} 380 150 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 150 0 0 {name=l40 sig_type=std_logic lab=AVSS}
T {one tail, cancels the even-pair offset} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=RD W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 270 0 0 {name=l41 sig_type=std_logic lab=VT}
C {lab_pin.sym} 420 330 0 0 {name=l42 sig_type=std_logic lab=VD}
C {lab_pin.sym} 400 300 0 0 {name=l43 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MPD L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l44 sig_type=std_logic lab=VD}
C {lab_pin.sym} 420 480 0 0 {name=l45 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 380 450 0 0 {name=l46 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 420 450 0 0 {name=l47 sig_type=std_logic lab=AVSS}

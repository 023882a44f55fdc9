v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
biafad_gnand3.sch   Three-input NAND
============================================================================} -40 -260 0 0 0.35 0.35 {font=monospace}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 30 0 0 {name=p2 lab=B}
C {ipin.sym} -200 60 0 0 {name=p3 lab=C}
C {opin.sym} -200 90 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 120 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -200 150 0 0 {name=p6 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=Y}
T {balanced with three in series} 90 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPB L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 0 0 1 {name=l12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 -30 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 30 0 1 {name=l14 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPC L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l15 sig_type=std_logic lab=C}
C {lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 -30 0 1 {name=l17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 30 0 1 {name=l18 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNA L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 90 0 1 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 150 0 1 {name=l22 sig_type=std_logic lab=M1}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNB L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 240 0 1 {name=l24 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=M1}
C {lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=M2}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNC L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l27 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 360 0 1 {name=l28 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 330 0 1 {name=l29 sig_type=std_logic lab=M2}
C {lab_pin.sym} 20 390 0 1 {name=l30 sig_type=std_logic lab=AVSS}

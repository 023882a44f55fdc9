v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
biafad_ginv1.sch   Inverter, drive 1
============================================================================} -40 -260 0 0 0.35 0.35 {font=monospace}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} -200 30 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 60 0 0 {name=p3 lab=AVDD}
C {iopin.sym} -200 90 0 0 {name=p4 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l6 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=Y}
T {L 0.18, off-leakage 300x below 0.15} 90 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 120 0 1 {name=l10 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 90 0 1 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 150 0 1 {name=l12 sig_type=std_logic lab=AVSS}
T {minimum logic drive} 90 110 0 0 0.25 0.25 {}

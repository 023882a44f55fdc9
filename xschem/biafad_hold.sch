v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
biafad_hold.sch   Hold switch joining the top-plate nodes
============================================================} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=A}
C {iopin.sym} -80 -120 0 0 {name=p2 lab=B}
C {ipin.sym} 40 -120 0 0 {name=p3 lab=HLD}
C {ipin.sym} 160 -120 0 0 {name=p4 lab=HLDB}
C {iopin.sym} 280 -120 0 0 {name=p5 lab=AVDD}
C {iopin.sym} 400 -120 0 0 {name=p6 lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MP L=0.35 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=HLDB}
C {lab_pin.sym} 20 70 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=AVDD}
T {Ron 71 ohm at 1.2 V, ss cold} 60 135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=HLD}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=AVSS}
T {helps at fast, high supply} 460 135 0 0 0.25 0.25 {}

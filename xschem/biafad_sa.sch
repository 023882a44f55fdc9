v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
biafad_sa.sch    StrongARM comparator with SR output latch
============================================================================} -40 -260 0 0 0.35 0.35 {font=monospace}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 30 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 60 0 0 {name=p3 lab=CLK}
C {opin.sym} -200 90 0 0 {name=p4 lab=Q}
C {opin.sym} -200 120 0 0 {name=p5 lab=QB}
C {opin.sym} -200 150 0 0 {name=p6 lab=DONE}
C {iopin.sym} -200 180 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -200 210 0 0 {name=p8 lab=AVSS}
T {StrongARM} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MRLP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -40 0 1 {name=l10 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -10 0 1 {name=l12 sig_type=std_logic lab=LP}
T {precharge in 5 ns} 90 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -40 0 0 {name=MRXP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -40 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 260 -40 0 1 {name=l14 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 -70 0 1 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 -10 0 1 {name=l16 sig_type=std_logic lab=XP}
T {precharge in 5 ns} 330 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -40 0 0 {name=MLP L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -40 0 0 {name=l17 sig_type=std_logic lab=LN}
C {lab_pin.sym} 500 -40 0 1 {name=l18 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 -70 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 -10 0 1 {name=l20 sig_type=std_logic lab=LP}
T {latch mismatch below pair} 570 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -40 0 0 {name=MLN L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -40 0 0 {name=l21 sig_type=std_logic lab=LP}
C {lab_pin.sym} 740 -40 0 1 {name=l22 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 -70 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 -10 0 1 {name=l24 sig_type=std_logic lab=LN}
C {sky130_fd_pr/pfet_01v8.sym} 960 -40 0 0 {name=MRXN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -40 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 980 -40 0 1 {name=l26 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 -70 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 -10 0 1 {name=l28 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MRLN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -40 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 -40 0 1 {name=l30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 -70 0 1 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 -10 0 1 {name=l32 sig_type=std_logic lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 480 120 0 0 {name=MNP L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 120 0 0 {name=l33 sig_type=std_logic lab=LN}
C {lab_pin.sym} 500 120 0 1 {name=l34 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 500 90 0 1 {name=l35 sig_type=std_logic lab=LP}
C {lab_pin.sym} 500 150 0 1 {name=l36 sig_type=std_logic lab=XP}
T {latch mismatch below pair} 570 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MNN L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l37 sig_type=std_logic lab=LP}
C {lab_pin.sym} 740 120 0 1 {name=l38 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 90 0 1 {name=l39 sig_type=std_logic lab=LN}
C {lab_pin.sym} 740 150 0 1 {name=l40 sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 480 280 0 0 {name=MINP L=0.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 280 0 0 {name=l41 sig_type=std_logic lab=INP}
C {lab_pin.sym} 500 280 0 1 {name=l42 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 500 250 0 1 {name=l43 sig_type=std_logic lab=XP}
C {lab_pin.sym} 500 310 0 1 {name=l44 sig_type=std_logic lab=TAIL}
T {offset sigma 0.9 mV} 570 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 280 0 0 {name=MINN L=0.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 280 0 0 {name=l45 sig_type=std_logic lab=INN}
C {lab_pin.sym} 740 280 0 1 {name=l46 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 250 0 1 {name=l47 sig_type=std_logic lab=XN}
C {lab_pin.sym} 740 310 0 1 {name=l48 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MTAIL L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 440 0 0 {name=l49 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 440 0 1 {name=l50 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 620 410 0 1 {name=l51 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 470 0 1 {name=l52 sig_type=std_logic lab=AVSS}
T {tail switch, CLK high} 690 430 0 0 0.25 0.25 {}
T {Output inverters, SR latch and DONE} 0 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MISP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l53 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 660 0 1 {name=l54 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 630 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 690 0 1 {name=l56 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MISN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l57 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 760 0 1 {name=l58 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 730 0 1 {name=l59 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 790 0 1 {name=l60 sig_type=std_logic lab=AVSS}
T {low trip, ignores common dip} 90 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 660 0 0 {name=MIRP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 660 0 0 {name=l61 sig_type=std_logic lab=LN}
C {lab_pin.sym} 260 660 0 1 {name=l62 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 630 0 1 {name=l63 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 690 0 1 {name=l64 sig_type=std_logic lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 240 760 0 0 {name=MIRN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 760 0 0 {name=l65 sig_type=std_logic lab=LN}
C {lab_pin.sym} 260 760 0 1 {name=l66 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 260 730 0 1 {name=l67 sig_type=std_logic lab=R}
C {lab_pin.sym} 260 790 0 1 {name=l68 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 620 0 0 {name=MQP1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 620 0 0 {name=l69 sig_type=std_logic lab=R}
C {lab_pin.sym} 500 620 0 1 {name=l70 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 590 0 1 {name=l71 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 650 0 1 {name=l72 sig_type=std_logic lab=QM1}
C {sky130_fd_pr/pfet_01v8.sym} 480 720 0 0 {name=MQP2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 720 0 0 {name=l73 sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 720 0 1 {name=l74 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 690 0 1 {name=l75 sig_type=std_logic lab=QM1}
C {lab_pin.sym} 500 750 0 1 {name=l76 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 480 820 0 0 {name=MQN1 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 820 0 0 {name=l77 sig_type=std_logic lab=R}
C {lab_pin.sym} 500 820 0 1 {name=l78 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 500 790 0 1 {name=l79 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 850 0 1 {name=l80 sig_type=std_logic lab=AVSS}
T {SR latch} 570 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 920 0 0 {name=MQN2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 920 0 0 {name=l81 sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 920 0 1 {name=l82 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 500 890 0 1 {name=l83 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 950 0 1 {name=l84 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 620 0 0 {name=MBP1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 620 0 0 {name=l85 sig_type=std_logic lab=S}
C {lab_pin.sym} 740 620 0 1 {name=l86 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 590 0 1 {name=l87 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 650 0 1 {name=l88 sig_type=std_logic lab=QBM1}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MBP2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 720 0 0 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 720 0 1 {name=l90 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 690 0 1 {name=l91 sig_type=std_logic lab=QBM1}
C {lab_pin.sym} 740 750 0 1 {name=l92 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 720 820 0 0 {name=MBN1 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 820 0 0 {name=l93 sig_type=std_logic lab=S}
C {lab_pin.sym} 740 820 0 1 {name=l94 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 790 0 1 {name=l95 sig_type=std_logic lab=QB}
C {lab_pin.sym} 740 850 0 1 {name=l96 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=MBN2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 920 0 0 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 920 0 1 {name=l98 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 890 0 1 {name=l99 sig_type=std_logic lab=QB}
C {lab_pin.sym} 740 950 0 1 {name=l100 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 620 0 0 {name=MDP1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 620 0 0 {name=l101 sig_type=std_logic lab=S}
C {lab_pin.sym} 980 620 0 1 {name=l102 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 590 0 1 {name=l103 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 650 0 1 {name=l104 sig_type=std_logic lab=DM1}
C {sky130_fd_pr/pfet_01v8.sym} 960 720 0 0 {name=MDP2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 720 0 0 {name=l105 sig_type=std_logic lab=R}
C {lab_pin.sym} 980 720 0 1 {name=l106 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 690 0 1 {name=l107 sig_type=std_logic lab=DM1}
C {lab_pin.sym} 980 750 0 1 {name=l108 sig_type=std_logic lab=DONEB}
C {sky130_fd_pr/nfet_01v8.sym} 960 820 0 0 {name=MDN1 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 820 0 0 {name=l109 sig_type=std_logic lab=S}
C {lab_pin.sym} 980 820 0 1 {name=l110 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 980 790 0 1 {name=l111 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 980 850 0 1 {name=l112 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 920 0 0 {name=MDN2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 920 0 0 {name=l113 sig_type=std_logic lab=R}
C {lab_pin.sym} 980 920 0 1 {name=l114 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 980 890 0 1 {name=l115 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 980 950 0 1 {name=l116 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=MDOP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 660 0 0 {name=l117 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1220 660 0 1 {name=l118 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 630 0 1 {name=l119 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 690 0 1 {name=l120 sig_type=std_logic lab=DONE}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=MDON L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 760 0 0 {name=l121 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1220 760 0 1 {name=l122 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 730 0 1 {name=l123 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1220 790 0 1 {name=l124 sig_type=std_logic lab=AVSS}
T {drives DONE tree wire} 1290 750 0 0 0.25 0.25 {}

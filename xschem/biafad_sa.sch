v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
biafad_sa.sch   StrongARM comparator with SR output latch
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MRLP L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -40 0 1 {name=l10 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -10 0 1 {name=l12 sig_type=std_logic lab=LP}
T {precharge within 1 ns} 90 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -40 0 0 {name=MRXP L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -40 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 340 -40 0 1 {name=l14 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 340 -70 0 1 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 340 -10 0 1 {name=l16 sig_type=std_logic lab=XP}
T {precharge within 1 ns} 410 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -40 0 0 {name=MLP L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -40 0 0 {name=l17 sig_type=std_logic lab=LN}
C {lab_pin.sym} 660 -40 0 1 {name=l18 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 660 -70 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 660 -10 0 1 {name=l20 sig_type=std_logic lab=LP}
T {referred mismatch below 0.05 mV} 730 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -40 0 0 {name=MLN L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -40 0 0 {name=l21 sig_type=std_logic lab=LP}
C {lab_pin.sym} 980 -40 0 1 {name=l22 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 -70 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 -10 0 1 {name=l24 sig_type=std_logic lab=LN}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -40 0 0 {name=MRXN L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -40 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1300 -40 0 1 {name=l26 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1300 -70 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1300 -10 0 1 {name=l28 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -40 0 0 {name=MRLN L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -40 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 -40 0 1 {name=l34 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 -70 0 1 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 -10 0 1 {name=l36 sig_type=std_logic lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 640 120 0 0 {name=MNP L=0.3 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l37 sig_type=std_logic lab=LN}
C {lab_pin.sym} 660 120 0 1 {name=l38 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 660 90 0 1 {name=l39 sig_type=std_logic lab=LP}
C {lab_pin.sym} 660 150 0 1 {name=l40 sig_type=std_logic lab=XP}
T {referred mismatch below 0.4 mV} 730 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=MNN L=0.3 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 120 0 0 {name=l41 sig_type=std_logic lab=LP}
C {lab_pin.sym} 980 120 0 1 {name=l42 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 980 90 0 1 {name=l43 sig_type=std_logic lab=LN}
C {lab_pin.sym} 980 150 0 1 {name=l44 sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=MINP L=1 W=44 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=l45 sig_type=std_logic lab=INP}
C {lab_pin.sym} 660 280 0 1 {name=l46 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 660 250 0 1 {name=l47 sig_type=std_logic lab=XP}
C {lab_pin.sym} 660 310 0 1 {name=l48 sig_type=std_logic lab=TAIL}
T {offset sigma 0.9 mV, Cin 80 fF} 730 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=MINN L=1 W=44 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 280 0 0 {name=l49 sig_type=std_logic lab=INN}
C {lab_pin.sym} 980 280 0 1 {name=l50 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 980 250 0 1 {name=l51 sig_type=std_logic lab=XN}
C {lab_pin.sym} 980 310 0 1 {name=l52 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 440 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 440 0 1 {name=l54 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 410 0 1 {name=l55 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 470 0 1 {name=l56 sig_type=std_logic lab=AVSS}
T {current-limited, pair near weak inversion} 890 430 0 0 0.25 0.25 {}
T {Output inverters, SR latch and DONE} 0 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MISP L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l57 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 660 0 1 {name=l58 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 630 0 1 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 690 0 1 {name=l60 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MISN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l61 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 760 0 1 {name=l62 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 730 0 1 {name=l63 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 790 0 1 {name=l64 sig_type=std_logic lab=AVSS}
T {low trip, ignores common-mode dip} 90 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 660 0 0 {name=MIRP L=0.18 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 660 0 0 {name=l65 sig_type=std_logic lab=LN}
C {lab_pin.sym} 340 660 0 1 {name=l66 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 340 630 0 1 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 340 690 0 1 {name=l68 sig_type=std_logic lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 320 760 0 0 {name=MIRN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 760 0 0 {name=l69 sig_type=std_logic lab=LN}
C {lab_pin.sym} 340 760 0 1 {name=l70 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 340 730 0 1 {name=l71 sig_type=std_logic lab=R}
C {lab_pin.sym} 340 790 0 1 {name=l72 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 620 0 0 {name=MQP1 L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 620 0 0 {name=l73 sig_type=std_logic lab=R}
C {lab_pin.sym} 660 620 0 1 {name=l74 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 660 590 0 1 {name=l75 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 660 650 0 1 {name=l76 sig_type=std_logic lab=QM1}
C {sky130_fd_pr/pfet_01v8.sym} 640 720 0 0 {name=MQP2 L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l77 sig_type=std_logic lab=QB}
C {lab_pin.sym} 660 720 0 1 {name=l78 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 660 690 0 1 {name=l79 sig_type=std_logic lab=QM1}
C {lab_pin.sym} 660 750 0 1 {name=l80 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 640 820 0 0 {name=MQN1 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 820 0 0 {name=l81 sig_type=std_logic lab=R}
C {lab_pin.sym} 660 820 0 1 {name=l82 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 660 790 0 1 {name=l83 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 850 0 1 {name=l84 sig_type=std_logic lab=AVSS}
T {SR latch, light load} 730 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 920 0 0 {name=MQN2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 920 0 0 {name=l85 sig_type=std_logic lab=QB}
C {lab_pin.sym} 660 920 0 1 {name=l86 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 660 890 0 1 {name=l87 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 950 0 1 {name=l88 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 620 0 0 {name=MBP1 L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 620 0 0 {name=l89 sig_type=std_logic lab=S}
C {lab_pin.sym} 980 620 0 1 {name=l90 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 590 0 1 {name=l91 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 650 0 1 {name=l92 sig_type=std_logic lab=QBM1}
C {sky130_fd_pr/pfet_01v8.sym} 960 720 0 0 {name=MBP2 L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 720 0 0 {name=l93 sig_type=std_logic lab=Q}
C {lab_pin.sym} 980 720 0 1 {name=l94 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 690 0 1 {name=l95 sig_type=std_logic lab=QBM1}
C {lab_pin.sym} 980 750 0 1 {name=l96 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 960 820 0 0 {name=MBN1 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 820 0 0 {name=l97 sig_type=std_logic lab=S}
C {lab_pin.sym} 980 820 0 1 {name=l98 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 980 790 0 1 {name=l99 sig_type=std_logic lab=QB}
C {lab_pin.sym} 980 850 0 1 {name=l100 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 920 0 0 {name=MBN2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 920 0 0 {name=l101 sig_type=std_logic lab=Q}
C {lab_pin.sym} 980 920 0 1 {name=l102 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 980 890 0 1 {name=l103 sig_type=std_logic lab=QB}
C {lab_pin.sym} 980 950 0 1 {name=l104 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 620 0 0 {name=MDP1 L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 620 0 0 {name=l105 sig_type=std_logic lab=S}
C {lab_pin.sym} 1300 620 0 1 {name=l106 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1300 590 0 1 {name=l107 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1300 650 0 1 {name=l108 sig_type=std_logic lab=DM1}
C {sky130_fd_pr/pfet_01v8.sym} 1280 720 0 0 {name=MDP2 L=0.18 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l109 sig_type=std_logic lab=R}
C {lab_pin.sym} 1300 720 0 1 {name=l110 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1300 690 0 1 {name=l111 sig_type=std_logic lab=DM1}
C {lab_pin.sym} 1300 750 0 1 {name=l112 sig_type=std_logic lab=DONEB}
C {sky130_fd_pr/nfet_01v8.sym} 1280 820 0 0 {name=MDN1 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 820 0 0 {name=l113 sig_type=std_logic lab=S}
C {lab_pin.sym} 1300 820 0 1 {name=l114 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1300 790 0 1 {name=l115 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1300 850 0 1 {name=l116 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 920 0 0 {name=MDN2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 920 0 0 {name=l117 sig_type=std_logic lab=R}
C {lab_pin.sym} 1300 920 0 1 {name=l118 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1300 890 0 1 {name=l119 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1300 950 0 1 {name=l120 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 660 0 0 {name=MDOP L=0.18 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 660 0 0 {name=l121 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1620 660 0 1 {name=l122 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 630 0 1 {name=l123 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 690 0 1 {name=l124 sig_type=std_logic lab=DONE}
C {sky130_fd_pr/nfet_01v8.sym} 1600 760 0 0 {name=MDON L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 760 0 0 {name=l125 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1620 760 0 1 {name=l126 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1620 730 0 1 {name=l127 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1620 790 0 1 {name=l128 sig_type=std_logic lab=AVSS}
T {drives the decided tree wire} 1690 750 0 0 0.25 0.25 {}
T {Estimated wire load} 2000 -120 0 0 0.4 0.4 {}
C {capa.sym} 2000 -40 0 0 {name=CWLP m=1 value=1.5f}
C {lab_pin.sym} 2000 -70 0 1 {name=l129 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2000 -10 0 1 {name=l130 sig_type=std_logic lab=AVSS}
T {wire estimate} 2060 -50 0 0 0.25 0.25 {}
C {capa.sym} 2120 -40 0 0 {name=CWLN m=1 value=1.5f}
C {lab_pin.sym} 2120 -70 0 1 {name=l131 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2120 -10 0 1 {name=l132 sig_type=std_logic lab=AVSS}
C {capa.sym} 2000 120 0 0 {name=CWXP m=1 value=2f}
C {lab_pin.sym} 2000 90 0 1 {name=l133 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2000 150 0 1 {name=l134 sig_type=std_logic lab=AVSS}
T {wire estimate, wide pair} 2060 110 0 0 0.25 0.25 {}
C {capa.sym} 2120 120 0 0 {name=CWXN m=1 value=2f}
C {lab_pin.sym} 2120 90 0 1 {name=l135 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2120 150 0 1 {name=l136 sig_type=std_logic lab=AVSS}
C {capa.sym} 2000 280 0 0 {name=CWT m=1 value=2f}
C {lab_pin.sym} 2000 250 0 1 {name=l137 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2000 310 0 1 {name=l138 sig_type=std_logic lab=AVSS}
T {wire estimate} 2060 270 0 0 0.25 0.25 {}
C {capa.sym} 2000 440 0 0 {name=CWQ m=1 value=2f}
C {lab_pin.sym} 2000 410 0 1 {name=l139 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2000 470 0 1 {name=l140 sig_type=std_logic lab=AVSS}
T {wire estimate} 2060 430 0 0 0.25 0.25 {}
C {capa.sym} 2120 440 0 0 {name=CWQB m=1 value=2f}
C {lab_pin.sym} 2120 410 0 1 {name=l141 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 470 0 1 {name=l142 sig_type=std_logic lab=AVSS}

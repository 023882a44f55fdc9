v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
biafad_boost.sch   Plate-switch gate booster
============================================================} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=TAP}
C {opin.sym} -80 -120 0 0 {name=p2 lab=GATE}
C {ipin.sym} 40 -120 0 0 {name=p3 lab=PS}
C {iopin.sym} 160 -120 0 0 {name=p4 lab=AVDD}
C {iopin.sym} 280 -120 0 0 {name=p5 lab=AVSS}
T {Booster capacitor} -40 20 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CB model=cap_mim_m3_1 W=13.9 L=13.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 130 0 0 {name=l2 sig_type=std_logic lab=bot}
T {385 fF for ten plate switches} 60 135 0 0 0.25 0.25 {}
C {capa.sym} 400 100 0 0 {name=CBP m=1 value=8f}
C {lab_pin.sym} 400 70 0 0 {name=l3 sig_type=std_logic lab=bot}
C {lab_pin.sym} 400 130 0 0 {name=l4 sig_type=std_logic lab=AVSS}
T {estimate, MIM bottom plate 2%} 460 135 0 0 0.25 0.25 {}
C {capa.sym} 800 100 0 0 {name=CTOP m=1 value=3f}
C {lab_pin.sym} 800 70 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 130 0 0 {name=l6 sig_type=std_logic lab=AVSS}
T {estimate, n-well and wire} 860 135 0 0 0.25 0.25 {}
C {capa.sym} 1200 100 0 0 {name=CWBOT m=1 value=4f}
C {lab_pin.sym} 1200 70 0 0 {name=l7 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1200 130 0 0 {name=l8 sig_type=std_logic lab=AVDD}
T {estimate, isolated p-well junction} 1260 135 0 0 0.25 0.25 {}
T {Bottom plate: tap in track, reset in hold} -40 260 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 340 0 0 {name=MBTN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l9 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -20 340 0 0 {name=l10 sig_type=std_logic lab=psn}
C {lab_pin.sym} 20 370 0 0 {name=l11 sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 340 0 0 {name=l12 sig_type=std_logic lab=bot}
T {low taps, opens before gate falls} 60 375 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=MBTP L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l13 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 380 340 0 0 {name=l14 sig_type=std_logic lab=tgp}
C {lab_pin.sym} 420 310 0 0 {name=l15 sig_type=std_logic lab=bot}
C {lab_pin.sym} 420 340 0 0 {name=l16 sig_type=std_logic lab=AVDD}
T {high taps, opens before gate falls} 460 375 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=MBOT L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l17 sig_type=std_logic lab=bot}
C {lab_pin.sym} 780 340 0 0 {name=l18 sig_type=std_logic lab=psd}
C {lab_pin.sym} 820 370 0 0 {name=l19 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 340 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {holds plate until gate rises} 860 375 0 0 0.25 0.25 {}
T {Top plate: recharge in hold, gate in track} -40 500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=MCHG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 580 0 0 {name=l22 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 550 0 0 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 580 0 0 {name=l24 sig_type=std_logic lab=top}
T {recharge within hold} 60 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 580 0 0 {name=MTOP L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l25 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 380 580 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 550 0 0 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 420 580 0 0 {name=l28 sig_type=std_logic lab=top}
T {gate rise 0.2 ns} 460 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 580 0 0 {name=MXS L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 580 0 0 {name=l30 sig_type=std_logic lab=psn}
C {lab_pin.sym} 820 610 0 0 {name=l31 sig_type=std_logic lab=bot}
C {lab_pin.sym} 820 580 0 0 {name=l32 sig_type=std_logic lab=bot}
T {turns top switch on early} 860 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 580 0 0 {name=MX L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 580 0 0 {name=l34 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 610 0 0 {name=l35 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1220 580 0 0 {name=l36 sig_type=std_logic lab=bot}
T {holds top switch on} 1260 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MXP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 820 0 0 {name=l38 sig_type=std_logic lab=psn}
C {lab_pin.sym} 20 790 0 0 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 820 0 0 {name=l40 sig_type=std_logic lab=AVDD}
T {top switch off in hold} 60 855 0 0 0.25 0.25 {}
T {Gate discharge} -40 980 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=MCAS L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l41 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -20 1060 0 0 {name=l42 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1090 0 0 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 1060 0 0 {name=l44 sig_type=std_logic lab=mid}
T {own well, limits drop} 60 1095 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1060 0 0 {name=MOFF L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l45 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 1060 0 0 {name=l46 sig_type=std_logic lab=psd}
C {lab_pin.sym} 420 1090 0 0 {name=l47 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 1060 0 0 {name=l48 sig_type=std_logic lab=AVSS}
T {turn-off 0.18 ns at ss} 460 1095 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1060 0 0 {name=MKEEP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 0 {name=l49 sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 1060 0 0 {name=l50 sig_type=std_logic lab=psd}
C {lab_pin.sym} 820 1030 0 0 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 1060 0 0 {name=l52 sig_type=std_logic lab=AVDD}
T {releases gate at track start} 860 1095 0 0 0.25 0.25 {}
C {capa.sym} 1200 1060 0 0 {name=CWMID m=1 value=3f}
C {lab_pin.sym} 1200 1030 0 0 {name=l53 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1200 1090 0 0 {name=l54 sig_type=std_logic lab=AVDD}
T {estimate, isolated p-well junction} 1260 1095 0 0 0.25 0.25 {}
T {Clock chain} -40 1220 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MI1N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l55 sig_type=std_logic lab=psb}
C {lab_pin.sym} -20 1300 0 0 {name=l56 sig_type=std_logic lab=PS}
C {lab_pin.sym} 20 1330 0 0 {name=l57 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 1300 0 0 {name=l58 sig_type=std_logic lab=AVSS}
T {PS load under 5 fF} 60 1335 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MI1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l59 sig_type=std_logic lab=psb}
C {lab_pin.sym} 380 1300 0 0 {name=l60 sig_type=std_logic lab=PS}
C {lab_pin.sym} 420 1270 0 0 {name=l61 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 1300 0 0 {name=l62 sig_type=std_logic lab=AVDD}
T {PS load under 5 fF} 460 1335 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l63 sig_type=std_logic lab=psn}
C {lab_pin.sym} 780 1300 0 0 {name=l64 sig_type=std_logic lab=psb}
C {lab_pin.sym} 820 1330 0 0 {name=l65 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 1300 0 0 {name=l66 sig_type=std_logic lab=AVSS}
T {fan-out 3} 860 1335 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l67 sig_type=std_logic lab=psn}
C {lab_pin.sym} 1180 1300 0 0 {name=l68 sig_type=std_logic lab=psb}
C {lab_pin.sym} 1220 1270 0 0 {name=l69 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 1300 0 0 {name=l70 sig_type=std_logic lab=AVDD}
T {fan-out 3} 1260 1335 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MI3N L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l71 sig_type=std_logic lab=psd}
C {lab_pin.sym} -20 1540 0 0 {name=l72 sig_type=std_logic lab=psn}
C {lab_pin.sym} 20 1570 0 0 {name=l73 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 1540 0 0 {name=l74 sig_type=std_logic lab=AVSS}
T {drives gate discharge} 60 1575 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1540 0 0 {name=MI3P L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l75 sig_type=std_logic lab=psd}
C {lab_pin.sym} 380 1540 0 0 {name=l76 sig_type=std_logic lab=psn}
C {lab_pin.sym} 420 1510 0 0 {name=l77 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 1540 0 0 {name=l78 sig_type=std_logic lab=AVDD}
T {drives gate discharge} 460 1575 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1540 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1510 0 0 {name=l79 sig_type=std_logic lab=tgp}
C {lab_pin.sym} 780 1540 0 0 {name=l80 sig_type=std_logic lab=psn}
C {lab_pin.sym} 820 1570 0 0 {name=l81 sig_type=std_logic lab=na}
C {lab_pin.sym} 820 1540 0 0 {name=l82 sig_type=std_logic lab=AVSS}
T {PS input at the bottom} 860 1575 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 0 {name=l83 sig_type=std_logic lab=na}
C {lab_pin.sym} 1180 1540 0 0 {name=l84 sig_type=std_logic lab=PS}
C {lab_pin.sym} 1220 1570 0 0 {name=l85 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 1540 0 0 {name=l86 sig_type=std_logic lab=AVSS}
T {PS input at the bottom} 1260 1575 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1780 0 0 {name=MNA3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1810 0 0 {name=l87 sig_type=std_logic lab=tgp}
C {lab_pin.sym} -20 1780 0 0 {name=l88 sig_type=std_logic lab=PS}
C {lab_pin.sym} 20 1750 0 0 {name=l89 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1780 0 0 {name=l90 sig_type=std_logic lab=AVDD}
T {PS load under 5 fF} 60 1815 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1780 0 0 {name=MNA4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1810 0 0 {name=l91 sig_type=std_logic lab=tgp}
C {lab_pin.sym} 380 1780 0 0 {name=l92 sig_type=std_logic lab=psn}
C {lab_pin.sym} 420 1750 0 0 {name=l93 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 1780 0 0 {name=l94 sig_type=std_logic lab=AVDD}
T {minimum} 460 1815 0 0 0.25 0.25 {}

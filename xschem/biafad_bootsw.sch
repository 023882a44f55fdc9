v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
biafad_bootsw.sch   Bootstrapped NMOS input switch
============================================================} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=VIN}
C {iopin.sym} -80 -120 0 0 {name=p2 lab=VOUT}
C {ipin.sym} 40 -120 0 0 {name=p3 lab=TRK}
C {iopin.sym} 160 -120 0 0 {name=p4 lab=AVDD}
C {iopin.sym} 280 -120 0 0 {name=p5 lab=AVSS}
T {Switch and bootstrap capacitor} -40 20 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MSW L=0.15 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=bot}
T {Ron 12 ohm at ss hot} 60 135 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 130 0 0 {name=l6 sig_type=std_logic lab=bot}
T {gate at 0.86 of AVDD} 460 135 0 0 0.25 0.25 {}
C {capa.sym} 800 100 0 0 {name=CBP m=1 value=36f}
C {lab_pin.sym} 800 70 0 0 {name=l7 sig_type=std_logic lab=bot}
C {lab_pin.sym} 800 130 0 0 {name=l8 sig_type=std_logic lab=AVSS}
T {estimate, MIM bottom plate 2%} 860 135 0 0 0.25 0.25 {}
C {capa.sym} 1200 100 0 0 {name=CTOP m=1 value=20f}
C {lab_pin.sym} 1200 70 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 130 0 0 {name=l10 sig_type=std_logic lab=AVSS}
T {estimate, n-wells and wire} 1260 135 0 0 0.25 0.25 {}
C {capa.sym} 0 340 0 0 {name=CGATE m=1 value=15f}
C {lab_pin.sym} 0 310 0 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 0 370 0 0 {name=l12 sig_type=std_logic lab=AVSS}
T {estimate, gate wire} 60 375 0 0 0.25 0.25 {}
C {capa.sym} 400 340 0 0 {name=CWBOT m=1 value=40f}
C {lab_pin.sym} 400 310 0 0 {name=l13 sig_type=std_logic lab=bot}
C {lab_pin.sym} 400 370 0 0 {name=l14 sig_type=std_logic lab=AVDD}
T {estimate, isolated p-well junction} 460 375 0 0 0.25 0.25 {}
T {Bottom plate: reset in hold, input in track} -40 500 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MBOT L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l15 sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 580 0 0 {name=l16 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 580 0 0 {name=l18 sig_type=std_logic lab=AVSS}
T {reset within hold} 60 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 580 0 0 {name=MINS L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 580 0 0 {name=l20 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 420 610 0 0 {name=l21 sig_type=std_logic lab=bot}
C {lab_pin.sym} 420 580 0 0 {name=l22 sig_type=std_logic lab=bot}
T {takes input before gate rises} 460 615 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 580 0 0 {name=MIN L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l23 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 780 580 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 610 0 0 {name=l25 sig_type=std_logic lab=bot}
C {lab_pin.sym} 820 580 0 0 {name=l26 sig_type=std_logic lab=bot}
T {follows input in track} 860 615 0 0 0.25 0.25 {}
T {Top plate: recharge in hold, gate in track} -40 740 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MCHG L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 820 0 0 {name=l28 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 790 0 0 {name=l29 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 820 0 0 {name=l30 sig_type=std_logic lab=top}
T {recharge within hold} 60 855 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 820 0 0 {name=MTOP L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l31 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 820 0 0 {name=l32 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 790 0 0 {name=l33 sig_type=std_logic lab=top}
C {lab_pin.sym} 420 820 0 0 {name=l34 sig_type=std_logic lab=top}
T {gate rise 0.4 ns} 460 855 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 0 {name=MXS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 790 0 0 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 820 0 0 {name=l36 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 820 850 0 0 {name=l37 sig_type=std_logic lab=bot}
C {lab_pin.sym} 820 820 0 0 {name=l38 sig_type=std_logic lab=bot}
T {turns top switch on} 860 855 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 820 0 0 {name=MX L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 790 0 0 {name=l39 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 820 0 0 {name=l40 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 850 0 0 {name=l41 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1220 820 0 0 {name=l42 sig_type=std_logic lab=bot}
T {holds top switch on} 1260 855 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=MXP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 1060 0 0 {name=l44 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 20 1030 0 0 {name=l45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1060 0 0 {name=l46 sig_type=std_logic lab=AVDD}
T {top switch off in hold} 60 1095 0 0 0.25 0.25 {}
T {Gate discharge} -40 1220 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MCAS L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 1300 0 0 {name=l48 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1330 0 0 {name=l49 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 1300 0 0 {name=l50 sig_type=std_logic lab=mid}
T {own well, low threshold, wide} 60 1335 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MOFF L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l51 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 1300 0 0 {name=l52 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 420 1330 0 0 {name=l53 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 1300 0 0 {name=l54 sig_type=std_logic lab=AVSS}
T {weak, keeps cascode under 2 V} 460 1335 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MKEEP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l55 sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 1300 0 0 {name=l56 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 820 1270 0 0 {name=l57 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 1300 0 0 {name=l58 sig_type=std_logic lab=AVDD}
T {cascode source at AVDD in track} 860 1335 0 0 0.25 0.25 {}
C {capa.sym} 1200 1300 0 0 {name=CWMID m=1 value=10f}
C {lab_pin.sym} 1200 1270 0 0 {name=l59 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1200 1330 0 0 {name=l60 sig_type=std_logic lab=AVDD}
T {estimate, isolated p-well junction} 1260 1335 0 0 0.25 0.25 {}
T {Track clock} -40 1460 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MTKN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l61 sig_type=std_logic lab=trkb}
C {lab_pin.sym} -20 1540 0 0 {name=l62 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 20 1570 0 0 {name=l63 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 1540 0 0 {name=l64 sig_type=std_logic lab=AVSS}
T {TRK load 10 fF} 60 1575 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1540 0 0 {name=MTKP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l65 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 380 1540 0 0 {name=l66 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 420 1510 0 0 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 1540 0 0 {name=l68 sig_type=std_logic lab=AVDD}
T {TRK load 10 fF} 460 1575 0 0 0.25 0.25 {}

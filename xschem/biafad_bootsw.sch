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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MSW L=0.15 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=bot}
T {Ron 12 ohm at ss cold} 60 95 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MIN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 60 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 90 0 0 {name=l7 sig_type=std_logic lab=bot}
C {lab_pin.sym} 420 60 0 0 {name=l8 sig_type=std_logic lab=bot}
T {bottom plate to input} 460 95 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MBOT L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=bot}
C {lab_pin.sym} 780 60 0 0 {name=l10 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 820 90 0 0 {name=l11 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 60 0 0 {name=l12 sig_type=std_logic lab=AVSS}
T {bottom plate reset} 860 95 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=MCHG L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1180 60 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 1220 60 0 0 {name=l16 sig_type=std_logic lab=top}
T {recharge within hold} 1260 95 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MTOP L=0.15 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 280 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 280 0 0 {name=l20 sig_type=std_logic lab=top}
T {gate rise} 60 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MX L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 280 0 0 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 310 0 0 {name=l23 sig_type=std_logic lab=bot}
C {lab_pin.sym} 420 280 0 0 {name=l24 sig_type=std_logic lab=bot}
T {holds top switch on} 460 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 280 0 0 {name=MXS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 250 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 280 0 0 {name=l26 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 820 310 0 0 {name=l27 sig_type=std_logic lab=bot}
C {lab_pin.sym} 820 280 0 0 {name=l28 sig_type=std_logic lab=bot}
T {starts top switch} 860 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=MXP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 310 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 280 0 0 {name=l30 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1220 250 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 280 0 0 {name=l32 sig_type=std_logic lab=AVDD}
T {top switch off in hold} 1260 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MCAS L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 530 0 0 {name=l35 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=mid}
T {limits drop, own well} 60 535 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MOFF L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 500 0 0 {name=l38 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 420 530 0 0 {name=l39 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 500 0 0 {name=l40 sig_type=std_logic lab=AVSS}
T {gate fall} 460 535 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MKEEP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l41 sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 500 0 0 {name=l42 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 820 470 0 0 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 500 0 0 {name=l44 sig_type=std_logic lab=AVDD}
T {holds cascode source high} 860 535 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MIN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l45 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1180 500 0 0 {name=l46 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1220 530 0 0 {name=l47 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 500 0 0 {name=l48 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MIP1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l49 sig_type=std_logic lab=trkb}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 720 0 0 {name=l52 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 720 0 0 {name=CB model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l53 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 750 0 0 {name=l54 sig_type=std_logic lab=bot}
T {boost 0.9 of AVDD} 460 755 0 0 0.25 0.25 {}
C {capa.sym} 800 720 0 0 {name=CBP m=1 value=30f}
C {lab_pin.sym} 800 690 0 0 {name=l55 sig_type=std_logic lab=bot}
C {lab_pin.sym} 800 750 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {estimate, MIM bottom plate} 860 755 0 0 0.25 0.25 {}
C {capa.sym} 1200 720 0 0 {name=CTOP m=1 value=20f}
C {lab_pin.sym} 1200 690 0 0 {name=l57 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 750 0 0 {name=l58 sig_type=std_logic lab=AVSS}
T {estimate, n-wells and wire} 1260 755 0 0 0.25 0.25 {}
C {capa.sym} 0 940 0 0 {name=CGATE m=1 value=15f}
C {lab_pin.sym} 0 910 0 0 {name=l59 sig_type=std_logic lab=gate}
C {lab_pin.sym} 0 970 0 0 {name=l60 sig_type=std_logic lab=AVSS}
T {estimate, wire} 60 975 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 400 940 0 0 {name=DBOT model=model__parasitic__diode_pw2dn area=150 perim=60 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l61 sig_type=std_logic lab=bot}
C {lab_pin.sym} 400 910 0 0 {name=l62 sig_type=std_logic lab=AVDD}
T {isolated p-well} 460 975 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 800 940 0 0 {name=DMID model=model__parasitic__diode_pw2dn area=25 perim=20 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l63 sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 910 0 0 {name=l64 sig_type=std_logic lab=AVDD}
T {isolated p-well} 860 975 0 0 0.25 0.25 {}

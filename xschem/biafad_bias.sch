v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biafad_bias.sch   x10 bias stage, tail, cascode and replica lines} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -440 -400 0 0 {name=p2 lab=VBN}
C {opin.sym} -380 -400 0 0 {name=p3 lab=VCASC}
C {ipin.sym} -320 -400 0 0 {name=p4 lab=ENA}
C {ipin.sym} -260 -400 0 0 {name=p5 lab=ENAB}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -140 -400 0 0 {name=p7 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 -250 0 0 {name=MIN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -280 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -480 -220 0 0 {name=l9 sig_type=std_logic lab=ND1}
C {lab_pin.sym} -520 -250 0 0 {name=l10 sig_type=std_logic lab=ENA}
C {lab_pin.sym} -480 -250 0 0 {name=l11 sig_type=std_logic lab=AVSS}
T {cuts IBIAS in power-down} -460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -50 0 0 {name=MD1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -80 0 0 {name=l12 sig_type=std_logic lab=ND1}
C {lab_pin.sym} -480 -20 0 0 {name=l13 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -520 -50 0 0 {name=l14 sig_type=std_logic lab=ND1}
C {lab_pin.sym} -480 -50 0 0 {name=l15 sig_type=std_logic lab=AVSS}
T {10 uA diode} -460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -50 0 0 {name=MOFF1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 -80 0 0 {name=l16 sig_type=std_logic lab=ND1}
C {lab_pin.sym} -330 -20 0 0 {name=l17 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -370 -50 0 0 {name=l18 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} -330 -50 0 0 {name=l19 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -50 0 0 {name=MX10 L=2 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -80 0 0 {name=l20 sig_type=std_logic lab=NP1}
C {lab_pin.sym} -180 -20 0 0 {name=l21 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -220 -50 0 0 {name=l22 sig_type=std_logic lab=ND1}
C {lab_pin.sym} -180 -50 0 0 {name=l23 sig_type=std_logic lab=AVSS}
T {x10, 100 uA} -160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -250 0 0 {name=MP1 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l24 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -180 -220 0 0 {name=l25 sig_type=std_logic lab=NP1}
C {lab_pin.sym} -220 -250 0 0 {name=l26 sig_type=std_logic lab=NP1}
C {lab_pin.sym} -180 -250 0 0 {name=l27 sig_type=std_logic lab=AVDD}
T {local diode, 100 uA} -160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -50 -250 0 0 {name=MOFF2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 -280 0 0 {name=l28 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -30 -220 0 0 {name=l29 sig_type=std_logic lab=NP1}
C {lab_pin.sym} -70 -250 0 0 {name=l30 sig_type=std_logic lab=ENA}
C {lab_pin.sym} -30 -250 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=MP2 L=1 W=18 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l32 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 -220 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 -250 0 0 {name=l34 sig_type=std_logic lab=NP1}
C {lab_pin.sym} 120 -250 0 0 {name=l35 sig_type=std_logic lab=AVDD}
T {90 uA, fast tail line} 140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -50 0 0 {name=MTR L=2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 -20 0 0 {name=l37 sig_type=std_logic lab=VTR}
C {lab_pin.sym} 80 -50 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 -50 0 0 {name=l39 sig_type=std_logic lab=AVSS}
T {three tails in parallel} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 100 0 0 {name=RDR W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 70 0 0 {name=l40 sig_type=std_logic lab=VTR}
C {lab_pin.sym} 120 130 0 0 {name=l41 sig_type=std_logic lab=VDR}
C {lab_pin.sym} 100 100 0 0 {name=l42 sig_type=std_logic lab=AVSS}
T {2 kohm, a third of RD} 140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MPDR L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l43 sig_type=std_logic lab=VDR}
C {lab_pin.sym} 120 280 0 0 {name=l44 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 250 0 0 {name=l45 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 120 250 0 0 {name=l46 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -50 0 0 {name=MOFF3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -80 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 -20 0 0 {name=l48 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 230 -50 0 0 {name=l49 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 270 -50 0 0 {name=l50 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MP3 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 -220 0 0 {name=l52 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 380 -250 0 0 {name=l53 sig_type=std_logic lab=NP1}
C {lab_pin.sym} 420 -250 0 0 {name=l54 sig_type=std_logic lab=AVDD}
T {60 uA, stiff cascode line} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=MCR L=0.15 W=7.2 nf=1 mult=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l55 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 420 -20 0 0 {name=l56 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 380 -50 0 0 {name=l57 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 420 -50 0 0 {name=l58 sig_type=std_logic lab=AVSS}
T {cascode density, 165 uA per 20 um} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 100 0 0 {name=RCR W=0.35 L=11.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 70 0 0 {name=l59 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 420 130 0 0 {name=l60 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 400 100 0 0 {name=l61 sig_type=std_logic lab=AVSS}
T {12.5 kohm, cascode sources near 0.75 V} 440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -50 0 0 {name=MOFF4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -80 0 0 {name=l62 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 570 -20 0 0 {name=l63 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 530 -50 0 0 {name=l64 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 570 -50 0 0 {name=l65 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 150 0 0 {name=CDC W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 550 120 0 0 {name=l66 sig_type=std_logic lab=VCASC}
C {lab_pin.sym} 550 180 0 0 {name=l67 sig_type=std_logic lab=AVSS}
T {1 pF, holds the line against cascode kick} 570 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 150 0 0 {name=CDB W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 250 120 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 250 180 0 0 {name=l69 sig_type=std_logic lab=AVSS}
T {1 pF, holds the tail line} 270 140 0 0 0.2 0.2 {}

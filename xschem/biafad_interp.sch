v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biafad_interp.sch   x2 resistive interpolator} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=A0}
C {iopin.sym} -350 -300 0 0 {name=p2 lab=B0}
C {iopin.sym} -300 -300 0 0 {name=p3 lab=A1}
C {iopin.sym} -250 -300 0 0 {name=p4 lab=B1}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=A2}
C {iopin.sym} -150 -300 0 0 {name=p6 lab=B2}
C {iopin.sym} -100 -300 0 0 {name=p7 lab=A3}
C {iopin.sym} -50 -300 0 0 {name=p8 lab=B3}
C {iopin.sym} 0 -300 0 0 {name=p9 lab=MA1}
C {iopin.sym} 50 -300 0 0 {name=p10 lab=MB1}
C {iopin.sym} 100 -300 0 0 {name=p11 lab=MA3}
C {iopin.sym} 150 -300 0 0 {name=p12 lab=MB3}
C {iopin.sym} 200 -300 0 0 {name=p13 lab=MA5}
C {iopin.sym} 250 -300 0 0 {name=p14 lab=MB5}
C {iopin.sym} 300 -300 0 0 {name=p15 lab=MA7}
C {iopin.sym} 350 -300 0 0 {name=p16 lab=MB7}
C {iopin.sym} 400 -300 0 0 {name=p17 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -400 -100 0 0 {name=R0a W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -130 0 0 {name=l18 sig_type=std_logic lab=A0}
C {lab_pin.sym} -400 -70 0 0 {name=l19 sig_type=std_logic lab=MA1}
C {lab_pin.sym} -420 -100 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {1.5 kohm, half the load} -380 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 50 0 0 {name=R0b W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 20 0 0 {name=l21 sig_type=std_logic lab=MA1}
C {lab_pin.sym} -400 80 0 0 {name=l22 sig_type=std_logic lab=A1}
C {lab_pin.sym} -420 50 0 0 {name=l23 sig_type=std_logic lab=AVSS}
C {capa.sym} -400 200 0 0 {name=CM0 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 170 0 0 {name=l24 sig_type=std_logic lab=MA1}
C {lab_pin.sym} -400 230 0 0 {name=l25 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -350 -100 0 0 {name=R1a W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -350 -130 0 0 {name=l26 sig_type=std_logic lab=B0}
C {lab_pin.sym} -350 -70 0 0 {name=l27 sig_type=std_logic lab=MB1}
C {lab_pin.sym} -370 -100 0 0 {name=l28 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -350 50 0 0 {name=R1b W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -350 20 0 0 {name=l29 sig_type=std_logic lab=MB1}
C {lab_pin.sym} -350 80 0 0 {name=l30 sig_type=std_logic lab=B1}
C {lab_pin.sym} -370 50 0 0 {name=l31 sig_type=std_logic lab=AVSS}
C {capa.sym} -350 200 0 0 {name=CM1 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -350 170 0 0 {name=l32 sig_type=std_logic lab=MB1}
C {lab_pin.sym} -350 230 0 0 {name=l33 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -300 -100 0 0 {name=R2a W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -130 0 0 {name=l34 sig_type=std_logic lab=A1}
C {lab_pin.sym} -300 -70 0 0 {name=l35 sig_type=std_logic lab=MA3}
C {lab_pin.sym} -320 -100 0 0 {name=l36 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -300 50 0 0 {name=R2b W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 20 0 0 {name=l37 sig_type=std_logic lab=MA3}
C {lab_pin.sym} -300 80 0 0 {name=l38 sig_type=std_logic lab=A2}
C {lab_pin.sym} -320 50 0 0 {name=l39 sig_type=std_logic lab=AVSS}
C {capa.sym} -300 200 0 0 {name=CM2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 170 0 0 {name=l40 sig_type=std_logic lab=MA3}
C {lab_pin.sym} -300 230 0 0 {name=l41 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -250 -100 0 0 {name=R3a W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 -130 0 0 {name=l42 sig_type=std_logic lab=B1}
C {lab_pin.sym} -250 -70 0 0 {name=l43 sig_type=std_logic lab=MB3}
C {lab_pin.sym} -270 -100 0 0 {name=l44 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -250 50 0 0 {name=R3b W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 20 0 0 {name=l45 sig_type=std_logic lab=MB3}
C {lab_pin.sym} -250 80 0 0 {name=l46 sig_type=std_logic lab=B2}
C {lab_pin.sym} -270 50 0 0 {name=l47 sig_type=std_logic lab=AVSS}
C {capa.sym} -250 200 0 0 {name=CM3 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -250 170 0 0 {name=l48 sig_type=std_logic lab=MB3}
C {lab_pin.sym} -250 230 0 0 {name=l49 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -200 -100 0 0 {name=R4a W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -130 0 0 {name=l50 sig_type=std_logic lab=A2}
C {lab_pin.sym} -200 -70 0 0 {name=l51 sig_type=std_logic lab=MA5}
C {lab_pin.sym} -220 -100 0 0 {name=l52 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -200 50 0 0 {name=R4b W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 20 0 0 {name=l53 sig_type=std_logic lab=MA5}
C {lab_pin.sym} -200 80 0 0 {name=l54 sig_type=std_logic lab=A3}
C {lab_pin.sym} -220 50 0 0 {name=l55 sig_type=std_logic lab=AVSS}
C {capa.sym} -200 200 0 0 {name=CM4 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 170 0 0 {name=l56 sig_type=std_logic lab=MA5}
C {lab_pin.sym} -200 230 0 0 {name=l57 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -150 -100 0 0 {name=R5a W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -150 -130 0 0 {name=l58 sig_type=std_logic lab=B2}
C {lab_pin.sym} -150 -70 0 0 {name=l59 sig_type=std_logic lab=MB5}
C {lab_pin.sym} -170 -100 0 0 {name=l60 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -150 50 0 0 {name=R5b W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -150 20 0 0 {name=l61 sig_type=std_logic lab=MB5}
C {lab_pin.sym} -150 80 0 0 {name=l62 sig_type=std_logic lab=B3}
C {lab_pin.sym} -170 50 0 0 {name=l63 sig_type=std_logic lab=AVSS}
C {capa.sym} -150 200 0 0 {name=CM5 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -150 170 0 0 {name=l64 sig_type=std_logic lab=MB5}
C {lab_pin.sym} -150 230 0 0 {name=l65 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -100 -100 0 0 {name=R6a W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -130 0 0 {name=l66 sig_type=std_logic lab=A3}
C {lab_pin.sym} -100 -70 0 0 {name=l67 sig_type=std_logic lab=MA7}
C {lab_pin.sym} -120 -100 0 0 {name=l68 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -100 50 0 0 {name=R6b W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 20 0 0 {name=l69 sig_type=std_logic lab=MA7}
C {lab_pin.sym} -100 80 0 0 {name=l70 sig_type=std_logic lab=B0}
C {lab_pin.sym} -120 50 0 0 {name=l71 sig_type=std_logic lab=AVSS}
C {capa.sym} -100 200 0 0 {name=CM6 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 170 0 0 {name=l72 sig_type=std_logic lab=MA7}
C {lab_pin.sym} -100 230 0 0 {name=l73 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -50 -100 0 0 {name=R7a W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -50 -130 0 0 {name=l74 sig_type=std_logic lab=B3}
C {lab_pin.sym} -50 -70 0 0 {name=l75 sig_type=std_logic lab=MB7}
C {lab_pin.sym} -70 -100 0 0 {name=l76 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -50 50 0 0 {name=R7b W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -50 20 0 0 {name=l77 sig_type=std_logic lab=MB7}
C {lab_pin.sym} -50 80 0 0 {name=l78 sig_type=std_logic lab=A0}
C {lab_pin.sym} -70 50 0 0 {name=l79 sig_type=std_logic lab=AVSS}
C {capa.sym} -50 200 0 0 {name=CM7 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -50 170 0 0 {name=l80 sig_type=std_logic lab=MB7}
C {lab_pin.sym} -50 230 0 0 {name=l81 sig_type=std_logic lab=AVSS}
T {folder 3 joins folder 0 with its output swapped} -400 300 0 0 0.2 0.2 {}

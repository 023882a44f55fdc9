v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biafad_ladder.sch   differential tap string with power-down switches} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -560 -400 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -520 -400 0 0 {name=p3 lab=VCM}
C {iopin.sym} -480 -400 0 0 {name=p4 lab=T00}
C {iopin.sym} -440 -400 0 0 {name=p5 lab=T01}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=T02}
C {iopin.sym} -360 -400 0 0 {name=p7 lab=T03}
C {iopin.sym} -320 -400 0 0 {name=p8 lab=T04}
C {iopin.sym} -280 -400 0 0 {name=p9 lab=T05}
C {iopin.sym} -240 -400 0 0 {name=p10 lab=T06}
C {iopin.sym} -200 -400 0 0 {name=p11 lab=T07}
C {iopin.sym} -160 -400 0 0 {name=p12 lab=T08}
C {iopin.sym} -120 -400 0 0 {name=p13 lab=T09}
C {iopin.sym} -80 -400 0 0 {name=p14 lab=T10}
C {iopin.sym} -40 -400 0 0 {name=p15 lab=T11}
C {iopin.sym} 0 -400 0 0 {name=p16 lab=T12}
C {iopin.sym} 40 -400 0 0 {name=p17 lab=T13}
C {iopin.sym} 80 -400 0 0 {name=p18 lab=T14}
C {iopin.sym} 120 -400 0 0 {name=p19 lab=T15}
C {iopin.sym} 160 -400 0 0 {name=p20 lab=T16}
C {iopin.sym} 200 -400 0 0 {name=p21 lab=T17}
C {iopin.sym} 240 -400 0 0 {name=p22 lab=T18}
C {iopin.sym} 280 -400 0 0 {name=p23 lab=T19}
C {iopin.sym} 320 -400 0 0 {name=p24 lab=T20}
C {iopin.sym} 360 -400 0 0 {name=p25 lab=T21}
C {iopin.sym} 400 -400 0 0 {name=p26 lab=T22}
C {iopin.sym} 440 -400 0 0 {name=p27 lab=T23}
C {iopin.sym} 480 -400 0 0 {name=p28 lab=T24}
C {iopin.sym} 520 -400 0 0 {name=p29 lab=T25}
C {iopin.sym} 560 -400 0 0 {name=p30 lab=T26}
C {iopin.sym} 600 -400 0 0 {name=p31 lab=T27}
C {iopin.sym} 640 -400 0 0 {name=p32 lab=T28}
C {iopin.sym} 680 -400 0 0 {name=p33 lab=T29}
C {iopin.sym} 720 -400 0 0 {name=p34 lab=T30}
C {iopin.sym} 760 -400 0 0 {name=p35 lab=T31}
C {iopin.sym} 800 -400 0 0 {name=p36 lab=T32}
C {iopin.sym} 840 -400 0 0 {name=p37 lab=T33}
C {iopin.sym} 880 -400 0 0 {name=p38 lab=T34}
C {iopin.sym} 920 -400 0 0 {name=p39 lab=T35}
C {iopin.sym} 960 -400 0 0 {name=p40 lab=T36}
C {iopin.sym} 1000 -400 0 0 {name=p41 lab=T37}
C {iopin.sym} 1040 -400 0 0 {name=p42 lab=T38}
C {iopin.sym} 1080 -400 0 0 {name=p43 lab=T39}
C {ipin.sym} 1120 -400 0 0 {name=p44 lab=ENA}
C {ipin.sym} 1160 -400 0 0 {name=p45 lab=ENAB}
C {iopin.sym} 1200 -400 0 0 {name=p46 lab=AVDD}
C {iopin.sym} 1240 -400 0 0 {name=p47 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=MPN L=0.15 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 0 {name=l48 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} -580 -170 0 0 {name=l49 sig_type=std_logic lab=RN}
C {lab_pin.sym} -620 -200 0 0 {name=l50 sig_type=std_logic lab=ENA}
C {lab_pin.sym} -580 -200 0 0 {name=l51 sig_type=std_logic lab=AVSS}
T {power-down switch, 25 ohm} -560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 -200 0 0 {name=REN1 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -230 0 0 {name=l52 sig_type=std_logic lab=RN}
C {lab_pin.sym} -400 -170 0 0 {name=l53 sig_type=std_logic lab=RN1}
C {lab_pin.sym} -420 -200 0 0 {name=l54 sig_type=std_logic lab=AVSS}
T {end, 2.5 units} -380 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 -100 0 0 {name=REN2 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -130 0 0 {name=l55 sig_type=std_logic lab=RN1}
C {lab_pin.sym} -400 -70 0 0 {name=l56 sig_type=std_logic lab=RN2}
C {lab_pin.sym} -420 -100 0 0 {name=l57 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -450 0 0 0 {name=REN3 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -450 -30 0 0 {name=l58 sig_type=std_logic lab=RN2}
C {lab_pin.sym} -450 30 0 0 {name=l59 sig_type=std_logic lab=T00}
C {lab_pin.sym} -470 0 0 0 {name=l60 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -350 0 0 0 {name=REN4 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -350 -30 0 0 {name=l61 sig_type=std_logic lab=RN2}
C {lab_pin.sym} -350 30 0 0 {name=l62 sig_type=std_logic lab=T00}
C {lab_pin.sym} -370 0 0 0 {name=l63 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -200 -200 0 0 {name=RU0 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -230 0 0 {name=l64 sig_type=std_logic lab=T00}
C {lab_pin.sym} -200 -170 0 0 {name=l65 sig_type=std_logic lab=T01}
C {lab_pin.sym} -220 -200 0 0 {name=l66 sig_type=std_logic lab=AVSS}
T {500 ohm unit, LSB_F 13.6 mV} -180 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -160 -200 0 0 {name=RU1 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -160 -230 0 0 {name=l67 sig_type=std_logic lab=T01}
C {lab_pin.sym} -160 -170 0 0 {name=l68 sig_type=std_logic lab=T02}
C {lab_pin.sym} -180 -200 0 0 {name=l69 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -120 -200 0 0 {name=RU2 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -120 -230 0 0 {name=l70 sig_type=std_logic lab=T02}
C {lab_pin.sym} -120 -170 0 0 {name=l71 sig_type=std_logic lab=T03}
C {lab_pin.sym} -140 -200 0 0 {name=l72 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -80 -200 0 0 {name=RU3 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 -230 0 0 {name=l73 sig_type=std_logic lab=T03}
C {lab_pin.sym} -80 -170 0 0 {name=l74 sig_type=std_logic lab=T04}
C {lab_pin.sym} -100 -200 0 0 {name=l75 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -40 -200 0 0 {name=RU4 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 -230 0 0 {name=l76 sig_type=std_logic lab=T04}
C {lab_pin.sym} -40 -170 0 0 {name=l77 sig_type=std_logic lab=T05}
C {lab_pin.sym} -60 -200 0 0 {name=l78 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RU5 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l79 sig_type=std_logic lab=T05}
C {lab_pin.sym} 0 -170 0 0 {name=l80 sig_type=std_logic lab=T06}
C {lab_pin.sym} -20 -200 0 0 {name=l81 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 40 -200 0 0 {name=RU6 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 -230 0 0 {name=l82 sig_type=std_logic lab=T06}
C {lab_pin.sym} 40 -170 0 0 {name=l83 sig_type=std_logic lab=T07}
C {lab_pin.sym} 20 -200 0 0 {name=l84 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 80 -200 0 0 {name=RU7 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -230 0 0 {name=l85 sig_type=std_logic lab=T07}
C {lab_pin.sym} 80 -170 0 0 {name=l86 sig_type=std_logic lab=T08}
C {lab_pin.sym} 60 -200 0 0 {name=l87 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 120 -200 0 0 {name=RU8 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -230 0 0 {name=l88 sig_type=std_logic lab=T08}
C {lab_pin.sym} 120 -170 0 0 {name=l89 sig_type=std_logic lab=T09}
C {lab_pin.sym} 100 -200 0 0 {name=l90 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 160 -200 0 0 {name=RU9 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -230 0 0 {name=l91 sig_type=std_logic lab=T09}
C {lab_pin.sym} 160 -170 0 0 {name=l92 sig_type=std_logic lab=T10}
C {lab_pin.sym} 140 -200 0 0 {name=l93 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RU10 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l94 sig_type=std_logic lab=T10}
C {lab_pin.sym} 200 -170 0 0 {name=l95 sig_type=std_logic lab=T11}
C {lab_pin.sym} 180 -200 0 0 {name=l96 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 240 -200 0 0 {name=RU11 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -230 0 0 {name=l97 sig_type=std_logic lab=T11}
C {lab_pin.sym} 240 -170 0 0 {name=l98 sig_type=std_logic lab=T12}
C {lab_pin.sym} 220 -200 0 0 {name=l99 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 280 -200 0 0 {name=RU12 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -230 0 0 {name=l100 sig_type=std_logic lab=T12}
C {lab_pin.sym} 280 -170 0 0 {name=l101 sig_type=std_logic lab=T13}
C {lab_pin.sym} 260 -200 0 0 {name=l102 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 320 -200 0 0 {name=RU13 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -230 0 0 {name=l103 sig_type=std_logic lab=T13}
C {lab_pin.sym} 320 -170 0 0 {name=l104 sig_type=std_logic lab=T14}
C {lab_pin.sym} 300 -200 0 0 {name=l105 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 360 -200 0 0 {name=RU14 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -230 0 0 {name=l106 sig_type=std_logic lab=T14}
C {lab_pin.sym} 360 -170 0 0 {name=l107 sig_type=std_logic lab=T15}
C {lab_pin.sym} 340 -200 0 0 {name=l108 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RU15 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l109 sig_type=std_logic lab=T15}
C {lab_pin.sym} 400 -170 0 0 {name=l110 sig_type=std_logic lab=T16}
C {lab_pin.sym} 380 -200 0 0 {name=l111 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 440 -200 0 0 {name=RU16 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -230 0 0 {name=l112 sig_type=std_logic lab=T16}
C {lab_pin.sym} 440 -170 0 0 {name=l113 sig_type=std_logic lab=T17}
C {lab_pin.sym} 420 -200 0 0 {name=l114 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 480 -200 0 0 {name=RU17 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -230 0 0 {name=l115 sig_type=std_logic lab=T17}
C {lab_pin.sym} 480 -170 0 0 {name=l116 sig_type=std_logic lab=T18}
C {lab_pin.sym} 460 -200 0 0 {name=l117 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 520 -200 0 0 {name=RU18 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -230 0 0 {name=l118 sig_type=std_logic lab=T18}
C {lab_pin.sym} 520 -170 0 0 {name=l119 sig_type=std_logic lab=T19}
C {lab_pin.sym} 500 -200 0 0 {name=l120 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 560 -200 0 0 {name=RU19a W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -230 0 0 {name=l121 sig_type=std_logic lab=T19}
C {lab_pin.sym} 560 -170 0 0 {name=l122 sig_type=std_logic lab=VC}
C {lab_pin.sym} 540 -200 0 0 {name=l123 sig_type=std_logic lab=AVSS}
T {centre unit as two halves} 580 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RU19b W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 0 {name=l124 sig_type=std_logic lab=T19}
C {lab_pin.sym} 600 -170 0 0 {name=l125 sig_type=std_logic lab=VC}
C {lab_pin.sym} 580 -200 0 0 {name=l126 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 560 -100 0 0 {name=RU19c W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -130 0 0 {name=l127 sig_type=std_logic lab=VC}
C {lab_pin.sym} 560 -70 0 0 {name=l128 sig_type=std_logic lab=T20}
C {lab_pin.sym} 540 -100 0 0 {name=l129 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=RU19d W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -130 0 0 {name=l130 sig_type=std_logic lab=VC}
C {lab_pin.sym} 600 -70 0 0 {name=l131 sig_type=std_logic lab=T20}
C {lab_pin.sym} 580 -100 0 0 {name=l132 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 640 -200 0 0 {name=RU20 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -230 0 0 {name=l133 sig_type=std_logic lab=T20}
C {lab_pin.sym} 640 -170 0 0 {name=l134 sig_type=std_logic lab=T21}
C {lab_pin.sym} 620 -200 0 0 {name=l135 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 680 -200 0 0 {name=RU21 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -230 0 0 {name=l136 sig_type=std_logic lab=T21}
C {lab_pin.sym} 680 -170 0 0 {name=l137 sig_type=std_logic lab=T22}
C {lab_pin.sym} 660 -200 0 0 {name=l138 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 720 -200 0 0 {name=RU22 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -230 0 0 {name=l139 sig_type=std_logic lab=T22}
C {lab_pin.sym} 720 -170 0 0 {name=l140 sig_type=std_logic lab=T23}
C {lab_pin.sym} 700 -200 0 0 {name=l141 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 760 -200 0 0 {name=RU23 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -230 0 0 {name=l142 sig_type=std_logic lab=T23}
C {lab_pin.sym} 760 -170 0 0 {name=l143 sig_type=std_logic lab=T24}
C {lab_pin.sym} 740 -200 0 0 {name=l144 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RU24 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 0 {name=l145 sig_type=std_logic lab=T24}
C {lab_pin.sym} 800 -170 0 0 {name=l146 sig_type=std_logic lab=T25}
C {lab_pin.sym} 780 -200 0 0 {name=l147 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 840 -200 0 0 {name=RU25 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -230 0 0 {name=l148 sig_type=std_logic lab=T25}
C {lab_pin.sym} 840 -170 0 0 {name=l149 sig_type=std_logic lab=T26}
C {lab_pin.sym} 820 -200 0 0 {name=l150 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 880 -200 0 0 {name=RU26 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -230 0 0 {name=l151 sig_type=std_logic lab=T26}
C {lab_pin.sym} 880 -170 0 0 {name=l152 sig_type=std_logic lab=T27}
C {lab_pin.sym} 860 -200 0 0 {name=l153 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 920 -200 0 0 {name=RU27 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -230 0 0 {name=l154 sig_type=std_logic lab=T27}
C {lab_pin.sym} 920 -170 0 0 {name=l155 sig_type=std_logic lab=T28}
C {lab_pin.sym} 900 -200 0 0 {name=l156 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 960 -200 0 0 {name=RU28 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -230 0 0 {name=l157 sig_type=std_logic lab=T28}
C {lab_pin.sym} 960 -170 0 0 {name=l158 sig_type=std_logic lab=T29}
C {lab_pin.sym} 940 -200 0 0 {name=l159 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=RU29 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l160 sig_type=std_logic lab=T29}
C {lab_pin.sym} 1000 -170 0 0 {name=l161 sig_type=std_logic lab=T30}
C {lab_pin.sym} 980 -200 0 0 {name=l162 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1040 -200 0 0 {name=RU30 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -230 0 0 {name=l163 sig_type=std_logic lab=T30}
C {lab_pin.sym} 1040 -170 0 0 {name=l164 sig_type=std_logic lab=T31}
C {lab_pin.sym} 1020 -200 0 0 {name=l165 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -200 0 0 {name=RU31 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -230 0 0 {name=l166 sig_type=std_logic lab=T31}
C {lab_pin.sym} 1080 -170 0 0 {name=l167 sig_type=std_logic lab=T32}
C {lab_pin.sym} 1060 -200 0 0 {name=l168 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -200 0 0 {name=RU32 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -230 0 0 {name=l169 sig_type=std_logic lab=T32}
C {lab_pin.sym} 1120 -170 0 0 {name=l170 sig_type=std_logic lab=T33}
C {lab_pin.sym} 1100 -200 0 0 {name=l171 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1160 -200 0 0 {name=RU33 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -230 0 0 {name=l172 sig_type=std_logic lab=T33}
C {lab_pin.sym} 1160 -170 0 0 {name=l173 sig_type=std_logic lab=T34}
C {lab_pin.sym} 1140 -200 0 0 {name=l174 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=RU34 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l175 sig_type=std_logic lab=T34}
C {lab_pin.sym} 1200 -170 0 0 {name=l176 sig_type=std_logic lab=T35}
C {lab_pin.sym} 1180 -200 0 0 {name=l177 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1240 -200 0 0 {name=RU35 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -230 0 0 {name=l178 sig_type=std_logic lab=T35}
C {lab_pin.sym} 1240 -170 0 0 {name=l179 sig_type=std_logic lab=T36}
C {lab_pin.sym} 1220 -200 0 0 {name=l180 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1280 -200 0 0 {name=RU36 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -230 0 0 {name=l181 sig_type=std_logic lab=T36}
C {lab_pin.sym} 1280 -170 0 0 {name=l182 sig_type=std_logic lab=T37}
C {lab_pin.sym} 1260 -200 0 0 {name=l183 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1320 -200 0 0 {name=RU37 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -230 0 0 {name=l184 sig_type=std_logic lab=T37}
C {lab_pin.sym} 1320 -170 0 0 {name=l185 sig_type=std_logic lab=T38}
C {lab_pin.sym} 1300 -200 0 0 {name=l186 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1360 -200 0 0 {name=RU38 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -230 0 0 {name=l187 sig_type=std_logic lab=T38}
C {lab_pin.sym} 1360 -170 0 0 {name=l188 sig_type=std_logic lab=T39}
C {lab_pin.sym} 1340 -200 0 0 {name=l189 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=REP1 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l190 sig_type=std_logic lab=T39}
C {lab_pin.sym} 1600 -170 0 0 {name=l191 sig_type=std_logic lab=RP2}
C {lab_pin.sym} 1580 -200 0 0 {name=l192 sig_type=std_logic lab=AVSS}
T {end, 2.5 units} 1620 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -200 0 0 {name=REP2 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l193 sig_type=std_logic lab=T39}
C {lab_pin.sym} 1700 -170 0 0 {name=l194 sig_type=std_logic lab=RP2}
C {lab_pin.sym} 1680 -200 0 0 {name=l195 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1650 -100 0 0 {name=REP3 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -130 0 0 {name=l196 sig_type=std_logic lab=RP2}
C {lab_pin.sym} 1650 -70 0 0 {name=l197 sig_type=std_logic lab=RP1}
C {lab_pin.sym} 1630 -100 0 0 {name=l198 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1650 0 0 0 {name=REP4 W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -30 0 0 {name=l199 sig_type=std_logic lab=RP1}
C {lab_pin.sym} 1650 30 0 0 {name=l200 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1630 0 0 0 {name=l201 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPP L=0.15 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l202 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1820 -170 0 0 {name=l203 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1780 -200 0 0 {name=l204 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 1820 -200 0 0 {name=l205 sig_type=std_logic lab=AVDD}
T {power-down switch, 25 ohm} 1840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MCM L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l206 sig_type=std_logic lab=VC}
C {lab_pin.sym} 720 130 0 0 {name=l207 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 680 100 0 0 {name=l208 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 720 100 0 0 {name=l209 sig_type=std_logic lab=AVDD}
T {centre held at VCM} 740 90 0 0 0.2 0.2 {}

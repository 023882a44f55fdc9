* ============================================================================
* biafad_coarse.spice   nine coarse capacitor pairs and comparators
* ============================================================================

.subckt biafad_coarse TOPP TOPN T00 T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 G00
+ G01 G02 G03 G04 G05 G06 G07 G08 G09 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20 G21 G22 G23 G24
+ G25 G26 G27 G28 G29 G30 G31 G32 G33 G34 G35 G36 G37 G38 G39 VSR STRB C0 C1 C2 C3 C4 C5 C6 C7 C8
+ DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 AVDD AVSS

* pairs at x = 8c: even c on fold boundaries, odd c mid-fold
xs0 TOPP TOPN T04 T36 G04 G36 GP0 GN0 VSR AVSS biafad_cslice
xs1 TOPP TOPN T08 T32 G08 G32 GP1 GN1 VSR AVSS biafad_cslice
xs2 TOPP TOPN T12 T28 G12 G28 GP2 GN2 VSR AVSS biafad_cslice
xs3 TOPP TOPN T16 T24 G16 G24 GP3 GN3 VSR AVSS biafad_cslice
xs4 TOPP TOPN T20 T20 G20 G20 GP4 GN4 VSR AVSS biafad_cslice
xs5 TOPP TOPN T24 T16 G24 G16 GP5 GN5 VSR AVSS biafad_cslice
xs6 TOPP TOPN T28 T12 G28 G12 GP6 GN6 VSR AVSS biafad_cslice
xs7 TOPP TOPN T32 T08 G32 G08 GP7 GN7 VSR AVSS biafad_cslice
xs8 TOPP TOPN T36 T04 G36 G04 GP8 GN8 VSR AVSS biafad_cslice

* comparators, C c high above x = 8c
xcc0 GN0 GP0 STRB C0 QC0 DC0 AVDD AVSS biafad_sa
xcc1 GN1 GP1 STRB C1 QC1 DC1 AVDD AVSS biafad_sa
xcc2 GN2 GP2 STRB C2 QC2 DC2 AVDD AVSS biafad_sa
xcc3 GN3 GP3 STRB C3 QC3 DC3 AVDD AVSS biafad_sa
xcc4 GN4 GP4 STRB C4 QC4 DC4 AVDD AVSS biafad_sa
xcc5 GN5 GP5 STRB C5 QC5 DC5 AVDD AVSS biafad_sa
xcc6 GN6 GP6 STRB C6 QC6 DC6 AVDD AVSS biafad_sa
xcc7 GN7 GP7 STRB C7 QC7 DC7 AVDD AVSS biafad_sa
xcc8 GN8 GP8 STRB C8 QC8 DC8 AVDD AVSS biafad_sa

.ends biafad_coarse

* ============================================================================
* biafad_coarse.spice   nine coarse capacitor pairs and comparators
* ============================================================================

.subckt biafad_coarse TOPP TOPN T00 T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 G0 G1
+ G2 G3 G4 G5 G6 G7 G8 G9 STRB C0 C1 C2 C3 C4 C5 C6 C7 C8 DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 AVDD
+ AVSS

* pairs at x = 8c: even c on fold boundaries, odd c mid-fold
xs0 TOPP TOPN T04 T36 G1 G9 GP0 GN0 AVSS biafad_cslice
xs1 TOPP TOPN T08 T32 G2 G8 GP1 GN1 AVSS biafad_cslice
xs2 TOPP TOPN T12 T28 G3 G7 GP2 GN2 AVSS biafad_cslice
xs3 TOPP TOPN T16 T24 G4 G6 GP3 GN3 AVSS biafad_cslice
xs4 TOPP TOPN T20 T20 G5 G5 GP4 GN4 AVSS biafad_cslice
xs5 TOPP TOPN T24 T16 G6 G4 GP5 GN5 AVSS biafad_cslice
xs6 TOPP TOPN T28 T12 G7 G3 GP6 GN6 AVSS biafad_cslice
xs7 TOPP TOPN T32 T08 G8 G2 GP7 GN7 AVSS biafad_cslice
xs8 TOPP TOPN T36 T04 G9 G1 GP8 GN8 AVSS biafad_cslice

* comparators, C c high above x = 8c
xcc0 GN0 GP0 STRB C0 QC0 DC0 AVDD AVSS biafad_sac
xcc1 GN1 GP1 STRB C1 QC1 DC1 AVDD AVSS biafad_sac
xcc2 GN2 GP2 STRB C2 QC2 DC2 AVDD AVSS biafad_sac
xcc3 GN3 GP3 STRB C3 QC3 DC3 AVDD AVSS biafad_sac
xcc4 GN4 GP4 STRB C4 QC4 DC4 AVDD AVSS biafad_sac
xcc5 GN5 GP5 STRB C5 QC5 DC5 AVDD AVSS biafad_sac
xcc6 GN6 GP6 STRB C6 QC6 DC6 AVDD AVSS biafad_sac
xcc7 GN7 GP7 STRB C7 QC7 DC7 AVDD AVSS biafad_sac
xcc8 GN8 GP8 STRB C8 QC8 DC8 AVDD AVSS biafad_sac

.ends biafad_coarse

* ============================================================================
* biafad_core.spice   four folders, interpolator and fine comparators
* ============================================================================

.subckt biafad_core TOPP TOPN T00 T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 G0 G1
+ G2 G3 G4 G5 G6 G7 G8 G9 VBN VCASC TRKB ENA STRB F0 F1 F2 F3 F4 F5 F6 F7 DF0 DF1 DF2 DF3 DF4 DF5
+ DF6 DF7 AVDD AVSS

* folder 0, crossings at x = 1 + 8i
xf0 TOPP TOPN T00 T04 T08 T12 T16 T20 T24 T28 T32 T36 T39 T35 T31 T27 T23 T19 T15 T11 T07 T03 G0 G1
+ G2 G3 G4 G5 G6 G7 G8 G9 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0 A0 B0 VBN VCASC TRKB ENA AVDD AVSS
+ biafad_folder

* folder 1, crossings at x = 3 + 8i
xf1 TOPP TOPN T01 T05 T09 T13 T17 T21 T25 T29 T33 T37 T38 T34 T30 T26 T22 T18 T14 T10 T06 T02 G0 G1
+ G2 G3 G4 G5 G6 G7 G8 G9 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0 A1 B1 VBN VCASC TRKB ENA AVDD AVSS
+ biafad_folder

* folder 2, crossings at x = 5 + 8i
xf2 TOPP TOPN T02 T06 T10 T14 T18 T22 T26 T30 T34 T38 T37 T33 T29 T25 T21 T17 T13 T09 T05 T01 G0 G1
+ G2 G3 G4 G5 G6 G7 G8 G9 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0 A2 B2 VBN VCASC TRKB ENA AVDD AVSS
+ biafad_folder

* folder 3, crossings at x = 7 + 8i
xf3 TOPP TOPN T03 T07 T11 T15 T19 T23 T27 T31 T35 T39 T36 T32 T28 T24 T20 T16 T12 T08 T04 T00 G0 G1
+ G2 G3 G4 G5 G6 G7 G8 G9 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0 A3 B3 VBN VCASC TRKB ENA AVDD AVSS
+ biafad_folder

* fine signals: folder outputs and their midpoints
xint A0 B0 A1 B1 A2 B2 A3 B3 MA1 MB1 MA3 MB3 MA5 MB5 MA7 MB7 AVSS biafad_interp

* fine comparators, F j high above x = j + 1
xcf0 A0  B0  STRB F0 QF0 DF0 AVDD AVSS biafad_sa
xcf1 MA1 MB1 STRB F1 QF1 DF1 AVDD AVSS biafad_sa
xcf2 A1  B1  STRB F2 QF2 DF2 AVDD AVSS biafad_sa
xcf3 MA3 MB3 STRB F3 QF3 DF3 AVDD AVSS biafad_sa
xcf4 A2  B2  STRB F4 QF4 DF4 AVDD AVSS biafad_sa
xcf5 MA5 MB5 STRB F5 QF5 DF5 AVDD AVSS biafad_sa
xcf6 A3  B3  STRB F6 QF6 DF6 AVDD AVSS biafad_sa
xcf7 MA7 MB7 STRB F7 QF7 DF7 AVDD AVSS biafad_sa

.ends biafad_core

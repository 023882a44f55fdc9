* ============================================================================
* biafad.spice   BIAFAD converter macro
* ============================================================================
.include biafad_folder.spice
.include biafad_core.spice
.include biafad_coarse.spice
.include biafad_sampler.spice
.include biafad_clkgen.spice
.include biafad_digital.spice

.subckt biafad AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCM IBIAS CLK EN RST_N D0 D1 D2 D3 D4 D5

* references and bias
xladder VREFP VREFN VCM T00 T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 ENA ENAB AVDD
+ AVSS biafad_ladder
xbias IBIAS VBN VCASC ENA ENAB AVDD AVSS biafad_bias

* clocks
xclk CLK EN DF0 DF1 DF2 DF3 DF4 DF5 DF6 DF7 DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 STRB PS TRK TRKB HLD
+ HLDB ENA ENAB AVDD AVSS biafad_clkgen

* sampler
xsamp VINP VINN TOPP TOPN VREFN VCM G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 PS TRK HLD HLDB AVDD AVSS
+ biafad_sampler

* folders, interpolator, comparators
xcore TOPP TOPN T00 T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 G0 G1 G2 G3 G4 G5 G6
+ G7 G8 G9 VBN VCASC TRKB ENA STRB F0 F1 F2 F3 F4 F5 F6 F7 DF0 DF1 DF2 DF3 DF4 DF5 DF6 DF7 AVDD AVSS
+ biafad_core
xcoarse TOPP TOPN T00 T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 G0 G1 G2 G3 G4 G5
+ G6 G7 G8 G9 STRB C0 C1 C2 C3 C4 C5 C6 C7 C8 DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 AVDD AVSS
+ biafad_coarse

* encoder on DVDD
xenc F0 F1 F2 F3 F4 F5 F6 F7 C0 C1 C2 C3 C4 C5 C6 C7 C8 CLK EN RST_N D0 D1 D2 D3 D4 D5 DVDD DVSS biafad_digital

.ends biafad

* ============================================================================
* fold_dc_circuit.spice   folders and interpolator with held gates from taps
* ============================================================================
* Each slice's plate switch is held on and its tap line carries the held gate
* voltage, its ladder tap -+ vd/2 with vd gate-referred, so a DC sweep of VX
* sees the folders and the ladder exactly as in hold. x (the value of VX)
* counts lsbf from the bottom of the range. Needs .param vdd, vcm and lsbf.

* supplies and bias
vavdd AVDD 0 {vdd}
vena ENA 0 {vdd}
venab ENAB 0 0
vtrkb TRKB 0 {vdd}
vgate GON 0 {vdd + 1.4}
vbdd BVDD 0 {vdd}
xib IBIAS BVDD 0 bench_ibias
xref VREFP VREFN VCM 0 bench_refs vcm_ref={vcm}
xladder VREFP VREFN VCM T00 T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 ENA ENAB AVDD 0 biafad_ladder
xbias IBIAS VBN VCASC ENA ENAB AVDD 0 biafad_bias

* held gate voltages of folder f, slice s: crossing at x = 2f + 1 + 8(s - 1)
vsweep VX 0 32
bp00 tp00 T00 V='-(v(VX) - 32) * lsbf / 2'
bn00 tn00 T39 V='+(v(VX) - 32) * lsbf / 2'
bp01 tp01 T04 V='-(v(VX) - 32) * lsbf / 2'
bn01 tn01 T35 V='+(v(VX) - 32) * lsbf / 2'
bp02 tp02 T08 V='-(v(VX) - 32) * lsbf / 2'
bn02 tn02 T31 V='+(v(VX) - 32) * lsbf / 2'
bp03 tp03 T12 V='-(v(VX) - 32) * lsbf / 2'
bn03 tn03 T27 V='+(v(VX) - 32) * lsbf / 2'
bp04 tp04 T16 V='-(v(VX) - 32) * lsbf / 2'
bn04 tn04 T23 V='+(v(VX) - 32) * lsbf / 2'
bp05 tp05 T20 V='-(v(VX) - 32) * lsbf / 2'
bn05 tn05 T19 V='+(v(VX) - 32) * lsbf / 2'
bp06 tp06 T24 V='-(v(VX) - 32) * lsbf / 2'
bn06 tn06 T15 V='+(v(VX) - 32) * lsbf / 2'
bp07 tp07 T28 V='-(v(VX) - 32) * lsbf / 2'
bn07 tn07 T11 V='+(v(VX) - 32) * lsbf / 2'
bp08 tp08 T32 V='-(v(VX) - 32) * lsbf / 2'
bn08 tn08 T07 V='+(v(VX) - 32) * lsbf / 2'
bp09 tp09 T36 V='-(v(VX) - 32) * lsbf / 2'
bn09 tn09 T03 V='+(v(VX) - 32) * lsbf / 2'
xf0 0 0 tp00 tp01 tp02 tp03 tp04 tp05 tp06 tp07 tp08 tp09 tn00 tn01 tn02 tn03 tn04 tn05 tn06 tn07 tn08 tn09 GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON P00 P01 P02 P03 P04 P05 P06 P07 P08 P09 N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 0 biafad_plates
bp10 tp10 T01 V='-(v(VX) - 32) * lsbf / 2'
bn10 tn10 T38 V='+(v(VX) - 32) * lsbf / 2'
bp11 tp11 T05 V='-(v(VX) - 32) * lsbf / 2'
bn11 tn11 T34 V='+(v(VX) - 32) * lsbf / 2'
bp12 tp12 T09 V='-(v(VX) - 32) * lsbf / 2'
bn12 tn12 T30 V='+(v(VX) - 32) * lsbf / 2'
bp13 tp13 T13 V='-(v(VX) - 32) * lsbf / 2'
bn13 tn13 T26 V='+(v(VX) - 32) * lsbf / 2'
bp14 tp14 T17 V='-(v(VX) - 32) * lsbf / 2'
bn14 tn14 T22 V='+(v(VX) - 32) * lsbf / 2'
bp15 tp15 T21 V='-(v(VX) - 32) * lsbf / 2'
bn15 tn15 T18 V='+(v(VX) - 32) * lsbf / 2'
bp16 tp16 T25 V='-(v(VX) - 32) * lsbf / 2'
bn16 tn16 T14 V='+(v(VX) - 32) * lsbf / 2'
bp17 tp17 T29 V='-(v(VX) - 32) * lsbf / 2'
bn17 tn17 T10 V='+(v(VX) - 32) * lsbf / 2'
bp18 tp18 T33 V='-(v(VX) - 32) * lsbf / 2'
bn18 tn18 T06 V='+(v(VX) - 32) * lsbf / 2'
bp19 tp19 T37 V='-(v(VX) - 32) * lsbf / 2'
bn19 tn19 T02 V='+(v(VX) - 32) * lsbf / 2'
xf1 0 0 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 0 biafad_plates
bp20 tp20 T02 V='-(v(VX) - 32) * lsbf / 2'
bn20 tn20 T37 V='+(v(VX) - 32) * lsbf / 2'
bp21 tp21 T06 V='-(v(VX) - 32) * lsbf / 2'
bn21 tn21 T33 V='+(v(VX) - 32) * lsbf / 2'
bp22 tp22 T10 V='-(v(VX) - 32) * lsbf / 2'
bn22 tn22 T29 V='+(v(VX) - 32) * lsbf / 2'
bp23 tp23 T14 V='-(v(VX) - 32) * lsbf / 2'
bn23 tn23 T25 V='+(v(VX) - 32) * lsbf / 2'
bp24 tp24 T18 V='-(v(VX) - 32) * lsbf / 2'
bn24 tn24 T21 V='+(v(VX) - 32) * lsbf / 2'
bp25 tp25 T22 V='-(v(VX) - 32) * lsbf / 2'
bn25 tn25 T17 V='+(v(VX) - 32) * lsbf / 2'
bp26 tp26 T26 V='-(v(VX) - 32) * lsbf / 2'
bn26 tn26 T13 V='+(v(VX) - 32) * lsbf / 2'
bp27 tp27 T30 V='-(v(VX) - 32) * lsbf / 2'
bn27 tn27 T09 V='+(v(VX) - 32) * lsbf / 2'
bp28 tp28 T34 V='-(v(VX) - 32) * lsbf / 2'
bn28 tn28 T05 V='+(v(VX) - 32) * lsbf / 2'
bp29 tp29 T38 V='-(v(VX) - 32) * lsbf / 2'
bn29 tn29 T01 V='+(v(VX) - 32) * lsbf / 2'
xf2 0 0 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 0 biafad_plates
bp30 tp30 T03 V='-(v(VX) - 32) * lsbf / 2'
bn30 tn30 T36 V='+(v(VX) - 32) * lsbf / 2'
bp31 tp31 T07 V='-(v(VX) - 32) * lsbf / 2'
bn31 tn31 T32 V='+(v(VX) - 32) * lsbf / 2'
bp32 tp32 T11 V='-(v(VX) - 32) * lsbf / 2'
bn32 tn32 T28 V='+(v(VX) - 32) * lsbf / 2'
bp33 tp33 T15 V='-(v(VX) - 32) * lsbf / 2'
bn33 tn33 T24 V='+(v(VX) - 32) * lsbf / 2'
bp34 tp34 T19 V='-(v(VX) - 32) * lsbf / 2'
bn34 tn34 T20 V='+(v(VX) - 32) * lsbf / 2'
bp35 tp35 T23 V='-(v(VX) - 32) * lsbf / 2'
bn35 tn35 T16 V='+(v(VX) - 32) * lsbf / 2'
bp36 tp36 T27 V='-(v(VX) - 32) * lsbf / 2'
bn36 tn36 T12 V='+(v(VX) - 32) * lsbf / 2'
bp37 tp37 T31 V='-(v(VX) - 32) * lsbf / 2'
bn37 tn37 T08 V='+(v(VX) - 32) * lsbf / 2'
bp38 tp38 T35 V='-(v(VX) - 32) * lsbf / 2'
bn38 tn38 T04 V='+(v(VX) - 32) * lsbf / 2'
bp39 tp39 T39 V='-(v(VX) - 32) * lsbf / 2'
bn39 tn39 T00 V='+(v(VX) - 32) * lsbf / 2'
xf3 0 0 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37 tn38 tn39 GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N30 N31 N32 N33 N34 N35 N36 N37 N38 N39 0 biafad_plates
xfcore P00 P01 P02 P03 P04 P05 P06 P07 P08 P09 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 P32 P33 P34 P35 P36 P37 P38 P39 N00 N01 N02 N03 N04 N05 N06 N07 N08 N09 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31 N32 N33 N34 N35 N36 N37 N38 N39 VBN VCASC TRKB ENA A0 B0 A1 B1 A2 B2 A3 B3 MA1 MB1 MA3 MB3 MA5 MB5 MA7 MB7 AVDD 0 biafad_fcore


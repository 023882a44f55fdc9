* ============================================================================
* biafad_sampler.spice   input switches, hold switch and plate boosters
* ============================================================================

.subckt biafad_sampler VINP VINN TOPP TOPN T00 T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13
+ T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37
+ T38 T39 G00 G01 G02 G03 G04 G05 G06 G07 G08 G09 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20 G21
+ G22 G23 G24 G25 G26 G27 G28 G29 G30 G31 G32 G33 G34 G35 G36 G37 G38 G39 PS TRK HLD HLDB AVDD AVSS

* bootstrapped input switches
xinp VINP TOPP TRK AVDD AVSS biafad_bootsw
xinn VINN TOPN TRK AVDD AVSS biafad_bootsw

* hold switch
xhold TOPP TOPN HLD HLDB AVDD AVSS biafad_hold

* one booster per tap
xb00 T00 G00 PS AVDD AVSS biafad_boost
xb01 T01 G01 PS AVDD AVSS biafad_boost
xb02 T02 G02 PS AVDD AVSS biafad_boost
xb03 T03 G03 PS AVDD AVSS biafad_boost
xb04 T04 G04 PS AVDD AVSS biafad_boost
xb05 T05 G05 PS AVDD AVSS biafad_boost
xb06 T06 G06 PS AVDD AVSS biafad_boost
xb07 T07 G07 PS AVDD AVSS biafad_boost
xb08 T08 G08 PS AVDD AVSS biafad_boost
xb09 T09 G09 PS AVDD AVSS biafad_boost
xb10 T10 G10 PS AVDD AVSS biafad_boost
xb11 T11 G11 PS AVDD AVSS biafad_boost
xb12 T12 G12 PS AVDD AVSS biafad_boost
xb13 T13 G13 PS AVDD AVSS biafad_boost
xb14 T14 G14 PS AVDD AVSS biafad_boost
xb15 T15 G15 PS AVDD AVSS biafad_boost
xb16 T16 G16 PS AVDD AVSS biafad_boost
xb17 T17 G17 PS AVDD AVSS biafad_boost
xb18 T18 G18 PS AVDD AVSS biafad_boost
xb19 T19 G19 PS AVDD AVSS biafad_boost
xb20 T20 G20 PS AVDD AVSS biafad_boost
xb21 T21 G21 PS AVDD AVSS biafad_boost
xb22 T22 G22 PS AVDD AVSS biafad_boost
xb23 T23 G23 PS AVDD AVSS biafad_boost
xb24 T24 G24 PS AVDD AVSS biafad_boost
xb25 T25 G25 PS AVDD AVSS biafad_boost
xb26 T26 G26 PS AVDD AVSS biafad_boost
xb27 T27 G27 PS AVDD AVSS biafad_boost
xb28 T28 G28 PS AVDD AVSS biafad_boost
xb29 T29 G29 PS AVDD AVSS biafad_boost
xb30 T30 G30 PS AVDD AVSS biafad_boost
xb31 T31 G31 PS AVDD AVSS biafad_boost
xb32 T32 G32 PS AVDD AVSS biafad_boost
xb33 T33 G33 PS AVDD AVSS biafad_boost
xb34 T34 G34 PS AVDD AVSS biafad_boost
xb35 T35 G35 PS AVDD AVSS biafad_boost
xb36 T36 G36 PS AVDD AVSS biafad_boost
xb37 T37 G37 PS AVDD AVSS biafad_boost
xb38 T38 G38 PS AVDD AVSS biafad_boost
xb39 T39 G39 PS AVDD AVSS biafad_boost

.ends biafad_sampler

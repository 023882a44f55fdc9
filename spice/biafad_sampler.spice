* ============================================================================
* biafad_sampler.spice   input switches, hold switch and plate boosters
* ============================================================================

.subckt biafad_sampler VINP VINN TOPP TOPN VREFN VCM G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 PS TRK HLD HLDB
+ AVDD AVSS

* bootstrapped input switches
xinp VINP TOPP TRK AVDD AVSS biafad_bootsw
xinn VINN TOPN TRK AVDD AVSS biafad_bootsw

* hold switch
xhold TOPP TOPN HLD HLDB AVDD AVSS biafad_hold

* The joined top plates float in hold, and comparator kickback through the
* folders moves their common mode from cycle to cycle. The anchor ties them
* to the input common mode in hold, which leaves the held difference alone.
xanchor VINP VINN TOPP HLDB AVDD AVSS biafad_anchor

* One booster per group of four taps. Each charges its capacitor from a
* reference pin, not from the ladder, whose taps cannot supply that charge
* within tracking. Groups 0 to 2 (taps up to 0.89 V) take VREFN, the rest VCM,
* so no plate switch sees more than AVDD + 0.1 V from gate to channel.
xb0 VREFN G0 PS AVDD AVSS biafad_boost
xb1 VREFN G1 PS AVDD AVSS biafad_boost
xb2 VREFN G2 PS AVDD AVSS biafad_boost
xb3 VCM   G3 PS AVDD AVSS biafad_boost
xb4 VCM   G4 PS AVDD AVSS biafad_boost
xb5 VCM   G5 PS AVDD AVSS biafad_boost
xb6 VCM   G6 PS AVDD AVSS biafad_boost
xb7 VCM   G7 PS AVDD AVSS biafad_boost
xb8 VCM   G8 PS AVDD AVSS biafad_boost
xb9 VCM   G9 PS AVDD AVSS biafad_boost

.ends biafad_sampler

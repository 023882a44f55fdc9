* fold_dc: DC sweep of the four folders and the interpolator
* ============================================================================
* fold_dc.sp   folder and interpolator crossings by DC sweep
* ============================================================================
* Each slice's plate switch is held on and its tap line carries the held gate
* voltage, tap -+ vd/2 with vd gate-referred, so the sweep sees the folders
* exactly as in hold. x counts LSB_F from the bottom of the range.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/biafad_fslice.spice
.include ../build/xschem/biafad_fload.spice
.include ../build/xschem/biafad_interp.spice
.include ../build/xschem/biafad_bias.spice
.include ../spice/biafad_folder.spice
.include lib/sources.spice

.param vdd=1.8 vcm=1.0 lsbf=13.64m

* supplies and bias
vavdd AVDD 0 {vdd}
vena ENA 0 {vdd}
venab ENAB 0 0
vtrkb TRKB 0 {vdd}
vgate GON 0 {vdd + 1.4}
xib IBIAS AVDD 0 bench_ibias
rcm ncm VCM 10
vcm ncm 0 {vcm}
xbias IBIAS VCM VBN VCASC VSR ENA ENAB AVDD 0 biafad_bias

* held gate voltages of folder f, slice s: crossing at x = 2f + 1 + 8(s - 1)
vsweep VX 0 32
bp00 tp00 0 V='vcm + (-20 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn00 tn00 0 V='vcm + (19 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp01 tp01 0 V='vcm + (-16 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn01 tn01 0 V='vcm + (15 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp02 tp02 0 V='vcm + (-12 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn02 tn02 0 V='vcm + (11 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp03 tp03 0 V='vcm + (-8 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn03 tn03 0 V='vcm + (7 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp04 tp04 0 V='vcm + (-4 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn04 tn04 0 V='vcm + (3 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp05 tp05 0 V='vcm + (0 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn05 tn05 0 V='vcm + (-1 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp06 tp06 0 V='vcm + (4 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn06 tn06 0 V='vcm + (-5 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp07 tp07 0 V='vcm + (8 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn07 tn07 0 V='vcm + (-9 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp08 tp08 0 V='vcm + (12 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn08 tn08 0 V='vcm + (-13 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp09 tp09 0 V='vcm + (16 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn09 tn09 0 V='vcm + (-17 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
xf0 0 0 tp00 tp01 tp02 tp03 tp04 tp05 tp06 tp07 tp08 tp09 tn00 tn01 tn02 tn03 tn04 tn05 tn06 tn07 tn08 tn09 GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON A0 B0 VBN VCASC TRKB ENA AVDD 0 biafad_folder
bp10 tp10 0 V='vcm + (-19 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn10 tn10 0 V='vcm + (18 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp11 tp11 0 V='vcm + (-15 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn11 tn11 0 V='vcm + (14 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp12 tp12 0 V='vcm + (-11 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn12 tn12 0 V='vcm + (10 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp13 tp13 0 V='vcm + (-7 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn13 tn13 0 V='vcm + (6 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp14 tp14 0 V='vcm + (-3 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn14 tn14 0 V='vcm + (2 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp15 tp15 0 V='vcm + (1 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn15 tn15 0 V='vcm + (-2 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp16 tp16 0 V='vcm + (5 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn16 tn16 0 V='vcm + (-6 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp17 tp17 0 V='vcm + (9 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn17 tn17 0 V='vcm + (-10 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp18 tp18 0 V='vcm + (13 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn18 tn18 0 V='vcm + (-14 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp19 tp19 0 V='vcm + (17 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn19 tn19 0 V='vcm + (-18 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
xf1 0 0 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON A1 B1 VBN VCASC TRKB ENA AVDD 0 biafad_folder
bp20 tp20 0 V='vcm + (-18 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn20 tn20 0 V='vcm + (17 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp21 tp21 0 V='vcm + (-14 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn21 tn21 0 V='vcm + (13 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp22 tp22 0 V='vcm + (-10 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn22 tn22 0 V='vcm + (9 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp23 tp23 0 V='vcm + (-6 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn23 tn23 0 V='vcm + (5 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp24 tp24 0 V='vcm + (-2 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn24 tn24 0 V='vcm + (1 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp25 tp25 0 V='vcm + (2 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn25 tn25 0 V='vcm + (-3 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp26 tp26 0 V='vcm + (6 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn26 tn26 0 V='vcm + (-7 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp27 tp27 0 V='vcm + (10 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn27 tn27 0 V='vcm + (-11 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp28 tp28 0 V='vcm + (14 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn28 tn28 0 V='vcm + (-15 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp29 tp29 0 V='vcm + (18 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn29 tn29 0 V='vcm + (-19 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
xf2 0 0 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON A2 B2 VBN VCASC TRKB ENA AVDD 0 biafad_folder
bp30 tp30 0 V='vcm + (-17 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn30 tn30 0 V='vcm + (16 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp31 tp31 0 V='vcm + (-13 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn31 tn31 0 V='vcm + (12 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp32 tp32 0 V='vcm + (-9 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn32 tn32 0 V='vcm + (8 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp33 tp33 0 V='vcm + (-5 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn33 tn33 0 V='vcm + (4 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp34 tp34 0 V='vcm + (-1 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn34 tn34 0 V='vcm + (0 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp35 tp35 0 V='vcm + (3 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn35 tn35 0 V='vcm + (-4 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp36 tp36 0 V='vcm + (7 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn36 tn36 0 V='vcm + (-8 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp37 tp37 0 V='vcm + (11 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn37 tn37 0 V='vcm + (-12 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp38 tp38 0 V='vcm + (15 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn38 tn38 0 V='vcm + (-16 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
bp39 tp39 0 V='vcm + (19 + 0.5) * lsbf - (v(VX) - 32) * lsbf / 2'
bn39 tn39 0 V='vcm + (-20 + 0.5) * lsbf + (v(VX) - 32) * lsbf / 2'
xf3 0 0 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38 tp39 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37 tn38 tn39 GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON GON A3 B3 VBN VCASC TRKB ENA AVDD 0 biafad_folder
xint A0 B0 A1 B1 A2 B2 A3 B3 MA1 MB1 MA3 MB3 MA5 MB5 MA7 MB7 0 biafad_interp

.control
set num_threads=1
dc vsweep -12 76 0.25
wrdata fold_dc.txt v(A0,B0) v(MA1,MB1) v(A1,B1) v(MA3,MB3) v(A2,B2) v(MA5,MB5) v(A3,B3) v(MA7,MB7)
let supply = -i(vavdd)
meas dc avdd_ma find supply at=32
meas dc fine_cm_v find v(A0) at=32
.endc
.end

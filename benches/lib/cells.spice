* ============================================================================
* cells.spice   leaf cell netlists for hand runs
* ============================================================================
* signoff puts its own copies of the listed cells in place of these.

.include ../../build/xschem/biafad_anchor.spice
.include ../../build/xschem/biafad_bias.spice
.include ../../build/xschem/biafad_boost.spice
.include ../../build/xschem/biafad_bootsw.spice
.include ../../build/xschem/biafad_cslice.spice
.include ../../build/xschem/biafad_fload.spice
.include ../../build/xschem/biafad_fpair.spice
.include ../../build/xschem/biafad_fsamp.spice
.include ../../build/xschem/biafad_gdly.spice
.include ../../build/xschem/biafad_ginv1.spice
.include ../../build/xschem/biafad_ginv16.spice
.include ../../build/xschem/biafad_ginv4.spice
.include ../../build/xschem/biafad_gnand2.spice
.include ../../build/xschem/biafad_gnand2x4.spice
.include ../../build/xschem/biafad_gnand3.spice
.include ../../build/xschem/biafad_gnor2.spice
.include ../../build/xschem/biafad_gnor2x2.spice
.include ../../build/xschem/biafad_gnor2x4.spice
.include ../../build/xschem/biafad_gnor3.spice
.include ../../build/xschem/biafad_hold.spice
.include ../../build/xschem/biafad_interp.spice
.include ../../build/xschem/biafad_ladder.spice
.include ../../build/xschem/biafad_sa.spice
.include ../../build/xschem/biafad_sac.spice
.include ../../spice/biafad_fcore.spice

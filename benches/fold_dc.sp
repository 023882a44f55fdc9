* fold_dc: DC sweep of the four folders and the interpolator
* ============================================================================
* fold_dc.sp   folder and interpolator crossings by DC sweep
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.spice
.include lib/sources.spice
.include ../spice/biafad_plates.spice
.include lib/fold_dc_circuit.spice

.param vdd=1.8 vcm=1.1 lsbf=13.3m

* Newton from the previous point fails at most points (the steered pairs sit
* in deep triode), so ngspice steps gmin at each; Sparse ran three times
* faster than KLU in an earlier run.
.options sparse

.control
set num_threads=1
dc vsweep -12 76 0.25
wrdata fold_dc.txt v(A0,B0) v(MA1,MB1) v(A1,B1) v(MA3,MB3) v(A2,B2) v(MA5,MB5) v(A3,B3) v(MA7,MB7)
let supply = -i(vavdd) * 1e3
meas dc avdd_ma find supply at=32
meas dc fine_cm_v find v(A0) at=32
.endc
.end

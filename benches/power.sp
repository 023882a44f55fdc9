* power: average power at 100 MS/s on a full-scale sine (schematic)
* ============================================================================
* power.sp   supply, reference and IBIAS power over 20 conversions
* ============================================================================
* The converter is the split-supply copy of the macro, so that each block's
* AVDD current is read on its own source. The encoder runs in d_cosim, which
* draws no supply current, so DVDD shows only its bridge loads here.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 tclk=10n tedge=100p
.param fin={3 / (20 * tclk)}
.include lib/meter_bench_top.spice

vsp  sp 0 SIN(1.2 0.3 {fin})
vsn  sn 0 SIN(1.2 -0.3 {fin})
ven  ens 0 {dvdd}

.control
set num_threads=1
tran 100p 250n

* ----------------------------------------------------------------------------
* Power by block
* ----------------------------------------------------------------------------
let pfolder = -i(vfolder) * v(AVDD_FOLDER)
let pbias = -i(vbias) * v(AVDD_BIAS) + i(vibias) * v(BVDD)
let pladder = -i(vladder) * v(AVDD_LADDER) - i(v.xref.vp) * v(VREFP) - i(v.xref.vn) * v(VREFN) - i(v.xref.vc) * v(VCM)
let pcomparator = -i(vcomparator) * v(AVDD_COMPARATOR)
let pclock = -i(vclock) * v(AVDD_CLOCK)
let pswitch = -i(vswitch) * v(AVDD_SWITCH)
let pdvdd = -i(vdvdd) * v(DVDD)
meas tran folder_w     avg pfolder     from=50n to=250n
meas tran bias_w       avg pbias       from=50n to=250n
meas tran ladder_w     avg pladder     from=50n to=250n
meas tran comparator_w avg pcomparator from=50n to=250n
meas tran clock_w      avg pclock      from=50n to=250n
meas tran switch_w     avg pswitch     from=50n to=250n
meas tran dvdd_w       avg pdvdd       from=50n to=250n
let total = (folder_w + bias_w + ladder_w + comparator_w + clock_w + switch_w + dvdd_w) * 1e3
let folder = folder_w * 1e3
let bias = bias_w * 1e3
let ladder = ladder_w * 1e3
let comparator = comparator_w * 1e3
let clock = clock_w * 1e3
let switch = switch_w * 1e3
echo "total_mw = $&total"
echo "folder_mw = $&folder"
echo "bias_mw = $&bias"
echo "ladder_mw = $&ladder"
echo "comparator_mw = $&comparator"
echo "clock_mw = $&clock"
echo "switch_mw = $&switch"

* ----------------------------------------------------------------------------
* Input-pin current in hold
* ----------------------------------------------------------------------------
* The part in phase with the input's sign: a conductance from the pin to the
* input's centre or to the other pin shows in full, while the displacement
* current of the open switch (in quadrature) cancels over the three periods.
let hold = v(xadc.HLD) gt v(AVDD_SWITCH) / 2
let side = (v(sp) gt 1.2) - (v(sp) lt 1.2)
let ihold = i(vsp) * side * hold
meas tran ihold_a  avg ihold from=50n to=250n
meas tran hold_part avg hold from=50n to=250n
let input_hold = abs(ihold_a / hold_part) * 1e6
echo "input_hold_ua = $&input_hold"
.endc
.end

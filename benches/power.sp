* power: average power at 100 MS/s on a full-scale sine (schematic)
* ============================================================================
* power.sp   supply, reference and IBIAS power over 20 conversions
* ============================================================================
* Averaged over 20 conversions after five to settle. The encoder runs in d_cosim, which draws no supply current, so DVDD shows
* only its bridge loads here.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 tclk=10n
.param fin={3 / (20 * tclk)}
.include lib/converter_bench.spice

vsp sp 0 SIN(1.2 0.3 {fin})
vsn sn 0 SIN(1.2 -0.3 {fin})
ven ens 0 {dvdd}

.control
set num_threads=1
tran 100p 250n
let pavdd = -i(vavdd) * v(AVDD)
let pdvdd = -i(vdvdd) * v(DVDD)
let prefs = -i(v.xref.vp) * v(VREFP) - i(v.xref.vn) * v(VREFN) - i(v.xref.vc) * v(VCM)
let pbias = i(vibias) * v(BVDD)
meas tran avdd_w  avg pavdd from=50n to=250n
meas tran dvdd_w  avg pdvdd from=50n to=250n
meas tran refs_w  avg prefs from=50n to=250n
meas tran ibias_w avg pbias from=50n to=250n
let total = (avdd_w + dvdd_w + refs_w + ibias_w) * 1e3
let avdd_part = avdd_w * 1e3
echo "total_mw = $&total"
echo "avdd_mw = $&avdd_part"
.endc
.end

* pd: supply current in power-down with CLK running (schematic)
* ============================================================================
* pd.sp   AVDD, reference and IBIAS current in power-down
* ============================================================================
* EN is low throughout while CLK runs at 100 MHz. The current is averaged over
* the last 200 ns of a transient, since a failed operating point would leave
* latches in a false state.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.98 dvdd=1.98 tclk=10n
.include lib/converter_bench.spice

vsp sp 0 1.35
vsn sn 0 1.05
ven ens 0 0

.control
set num_threads=1
tran 50p 400n
let avdd = -i(vavdd)
let refs = abs(i(v.xref.vp)) + abs(i(v.xref.vn)) + abs(i(v.xref.vc))
let ibias = i(vibias)
meas tran avdd_a avg avdd from=200n to=400n
meas tran refs_a avg refs from=200n to=400n
meas tran ibias_a avg ibias from=200n to=400n
let supply = (avdd_a + refs_a + abs(ibias_a)) * 1e6
echo "supply_ua = $&supply"
.endc
.end

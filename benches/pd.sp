* pd: supply current in power-down with CLK running (schematic)
* ============================================================================
* pd.sp   AVDD, reference and IBIAS current in power-down
* ============================================================================
* EN is low throughout while CLK runs at 100 MHz. The current is averaged
* over the last 200 ns of a transient, since a failed operating point would
* leave latches in a false state. The converter is the split-supply copy of
* the macro, so that each block's share of the leakage is printed.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.98 dvdd=1.98 tclk=10n tedge=100p
.include lib/meter_bench_top.spice

vsp  sp 0 1.35
vsn  sn 0 1.05
ven  ens 0 0

.control
set num_threads=1
tran 50p 400n

* ----------------------------------------------------------------------------
* Current by block, uA
* ----------------------------------------------------------------------------
let ifolder = -i(vfolder)
let ibias = -i(vbias) + abs(i(vibias))
let iladder = -i(vladder) + abs(i(v.xref.vp)) + abs(i(v.xref.vn)) + abs(i(v.xref.vc))
let icomparator = -i(vcomparator)
let iclock = -i(vclock)
let iswitch = -i(vswitch)
meas tran folder_a     avg ifolder     from=200n to=400n
meas tran bias_a       avg ibias       from=200n to=400n
meas tran ladder_a     avg iladder     from=200n to=400n
meas tran comparator_a avg icomparator from=200n to=400n
meas tran clock_a      avg iclock      from=200n to=400n
meas tran switch_a     avg iswitch     from=200n to=400n
let supply = (folder_a + bias_a + ladder_a + comparator_a + clock_a + switch_a) * 1e6
let folder = folder_a * 1e6
let bias = bias_a * 1e6
let ladder = ladder_a * 1e6
let comparator = comparator_a * 1e6
let clock = clock_a * 1e6
let switch = switch_a * 1e6
echo "supply_ua = $&supply"
echo "folder_ua = $&folder"
echo "bias_ua = $&bias"
echo "ladder_ua = $&ladder"
echo "comparator_ua = $&comparator"
echo "clock_ua = $&clock"
echo "switch_ua = $&switch"
.endc
.end

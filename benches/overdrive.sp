* overdrive: inputs up to 10% beyond each end of the range (schematic)
* ============================================================================
* overdrive.sp   codes for inputs outside the range
* ============================================================================
* Three conversions at zero, then ten alternating inputs from 0.59 V to
* 0.66 V differential beyond each end, read from 50 ns on, one a period.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 tclk=10n
.include lib/converter_bench.spice

vsp sp 0 PWL(0 1.2 25.5n 1.2 25.7n 0.87 35.5n 0.87 35.7n 1.53 45.5n 1.53 45.7n 0.88
+ 55.5n 0.88 55.7n 1.52 65.5n 1.52 65.7n 0.89 75.5n 0.89 75.7n 1.51 85.5n 1.51 85.7n 0.9
+ 95.5n 0.9 95.7n 1.5 105.5n 1.5 105.7n 0.905 115.5n 0.905 115.7n 1.495)
vsn sn 0 PWL(0 1.2 25.5n 1.2 25.7n 1.53 35.5n 1.53 35.7n 0.87 45.5n 0.87 45.7n 1.52
+ 55.5n 1.52 55.7n 0.88 65.5n 0.88 65.7n 1.51 75.5n 1.51 75.7n 0.89 85.5n 0.89 85.7n 1.5
+ 95.5n 1.5 95.7n 0.9 105.5n 0.9 105.7n 1.495 115.5n 1.495 115.7n 0.905)
ven ens 0 {dvdd}

.save v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)

.control
set num_threads=1
tran 100p 150n
wrdata overdrive.txt v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
echo "sim_done = 1"
.endc
.end

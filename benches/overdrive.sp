* overdrive: inputs up to 10% beyond each end of the range (schematic)
* ============================================================================
* overdrive.sp   codes for inputs outside the range
* ============================================================================
* Twenty conversions at zero for the start-up to settle, then ten
* alternating inputs from 0.59 V to 0.66 V differential beyond each end, read
* from 220 ns on, one a period.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 tclk=10n toff=170n
.include lib/converter_bench.spice

vsp sp 0 PWL(0 1.2 {toff + 25.5n} 1.2 {toff + 25.7n} 0.87 {toff + 35.5n} 0.87 {toff + 35.7n} 1.53 {toff + 45.5n} 1.53 {toff + 45.7n} 0.88
+ {toff + 55.5n} 0.88 {toff + 55.7n} 1.52 {toff + 65.5n} 1.52 {toff + 65.7n} 0.89 {toff + 75.5n} 0.89 {toff + 75.7n} 1.51 {toff + 85.5n} 1.51 {toff + 85.7n} 0.9
+ {toff + 95.5n} 0.9 {toff + 95.7n} 1.5 {toff + 105.5n} 1.5 {toff + 105.7n} 0.905 {toff + 115.5n} 0.905 {toff + 115.7n} 1.495)
vsn sn 0 PWL(0 1.2 {toff + 25.5n} 1.2 {toff + 25.7n} 1.53 {toff + 35.5n} 1.53 {toff + 35.7n} 0.87 {toff + 45.5n} 0.87 {toff + 45.7n} 1.52
+ {toff + 55.5n} 1.52 {toff + 55.7n} 0.88 {toff + 65.5n} 0.88 {toff + 65.7n} 1.51 {toff + 75.5n} 1.51 {toff + 75.7n} 0.89 {toff + 85.5n} 0.89 {toff + 85.7n} 1.5
+ {toff + 95.5n} 1.5 {toff + 95.7n} 0.9 {toff + 105.5n} 0.9 {toff + 105.7n} 1.495 {toff + 115.5n} 1.495 {toff + 115.7n} 0.905)
ven ens 0 {dvdd}

.save v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)

.control
set num_threads=1
tran 100p 320n
wrdata overdrive.txt v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
echo "sim_done = 1"
.endc
.end

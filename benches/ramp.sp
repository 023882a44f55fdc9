* ramp: 100 MS/s ramp, two conversions per code (schematic)
* ============================================================================
* ramp.sp   missing codes and steps on a ramp at 100 MS/s
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 tclk=10n
.include lib/ramp_body.spice

.control
set num_threads=1
tran 100p 1490.2n
wrdata ramp.txt v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
wrdata ramp_delay.txt v(xadc.xclk.DL) v(xadc.xclk.DLYB)
echo "sim_done = 1"
.endc
.end

* ramp125: 125 MS/s ramp, two conversions per code (schematic)
* ============================================================================
* ramp125.sp   missing codes on a ramp at 125 MS/s
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 tclk=8n
.include lib/ramp_body.spice

.control
set num_threads=1
tran 100p 1192.2n
wrdata ramp125.txt v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
wrdata ramp125_delay.txt v(xadc.xclk.DL) v(xadc.xclk.DLYB)
echo "sim_done = 1"
.endc
.end

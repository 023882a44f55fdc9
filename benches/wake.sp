* wake: enable to settled conversion after power-down (schematic)
* ============================================================================
* wake.sp   wake-up from power-down at three phases of CLK
* ============================================================================
* The input moves between codes near 12 and 52 during each power-down, so the
* code held before it and the reset code (32) both lie 8 LSB or more away.
* Each power-down lasts about 100 ns; EN rises at 0.1, 0.4 and 0.7 of a
* period after a CLK edge.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.62 dvdd=1.62 tclk=10n
.param vlow={(12.5 - 32) * 18.75m} vhigh={(52.5 - 32) * 18.75m}
.param ten1=251n ten2=604n ten3=957n
.include lib/converter_bench.spice

* input: low code, high code after the first power-down, then low, then high
vsp sp 0 PWL(0 {1.2 + vlow/2} 160n {1.2 + vlow/2} 170n {1.2 + vhigh/2}
+ 510n {1.2 + vhigh/2} 520n {1.2 + vlow/2} 860n {1.2 + vlow/2} 870n {1.2 + vhigh/2})
vsn sn 0 PWL(0 {1.2 - vlow/2} 160n {1.2 - vlow/2} 170n {1.2 - vhigh/2}
+ 510n {1.2 - vhigh/2} 520n {1.2 - vlow/2} 860n {1.2 - vlow/2} 870n {1.2 - vhigh/2})

ven ens 0 PWL(0 {dvdd} 150n {dvdd} {150n + tedge} 0 {ten1} 0 {ten1 + tedge} {dvdd}
+ 500n {dvdd} {500n + tedge} 0 {ten2} 0 {ten2 + tedge} {dvdd}
+ 850n {dvdd} {850n + tedge} 0 {ten3} 0 {ten3 + tedge} {dvdd})

.save v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)

.control
set num_threads=1
tran 100p 1200n
wrdata wake.txt v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
echo "sim_done = 1"
.endc
.end

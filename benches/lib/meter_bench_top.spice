* ============================================================================
* meter_bench_top.spice   split-supply converter with its bench sources
* ============================================================================
* The including deck drives sp and sn (input sources) and ens (EN) and sets
* .param vdd, dvdd, tclk and tedge. Each block's AVDD has its own source.

.include cells.spice
.include sources.spice
.include ../../spice/biafad.spice
.include ../../spice/biafad_meter.spice

* ----------------------------------------------------------------------------
* Supplies, references, bias
* ----------------------------------------------------------------------------
vfolder     AVDD_FOLDER     0 {vdd}
vbias       AVDD_BIAS       0 {vdd}
vladder     AVDD_LADDER     0 {vdd}
vcomparator AVDD_COMPARATOR 0 {vdd}
vclock      AVDD_CLOCK      0 {vdd}
vswitch     AVDD_SWITCH     0 {vdd}
vdvdd       DVDD            0 {dvdd}
xref        VREFP VREFN VCM 0 bench_refs
vbdd        BVDD 0 {vdd}
xib         IBIAS BVDD 0 bench_ibias
vibias      IBIAS IBIASM 0

* ----------------------------------------------------------------------------
* Input, clock, enable and reset through real impedances
* ----------------------------------------------------------------------------
rsp  sp VINP 25
rsn  sn VINN 25
vclk clks 0 PULSE(0 {dvdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clks CLK 50
ren  ens EN 50
vrst rsts 0 PWL(0 0 5n 0 {5n + tedge} {dvdd})
rrst rsts RST_N 50

xadc AVDD_BIAS AVDD_CLOCK AVDD_COMPARATOR AVDD_FOLDER AVDD_LADDER AVDD_SWITCH 0 DVDD 0 VINP VINN
+ VREFP VREFN VCM IBIASM CLK EN RST_N D0 D1 D2 D3 D4 D5 biafad_meter

* ============================================================================
* converter_bench_top.spice   bench supplies and sources around the converter
* ============================================================================
* The including deck drives sp and sn (input sources), ens (EN) and sets
* .param tclk. CLK rises tclkdelay after each period start.

.param tedge=100p tclkdelay=0

vavdd  AVDD 0 {vdd}
vdvdd  DVDD 0 {dvdd}
xref   VREFP VREFN VCM 0 bench_refs
vbdd   BVDD 0 {vdd}
xib    IBIAS BVDD 0 bench_ibias
vibias IBIAS IBIASM 0

* input, 25 ohm a side
rsp sp VINP 25
rsn sn VINN 25

* CLK, EN and RST_N with real edges through 50 ohm
vclk clks 0 PULSE(0 {dvdd} {tclkdelay} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clks CLK 50
ren  ens EN 50
vrst rsts 0 PWL(0 0 5n 0 {5n + tedge} {dvdd})
rrst rsts RST_N 50

xadc AVDD 0 DVDD 0 VINP VINN VREFP VREFN VCM IBIASM CLK EN RST_N D0 D1 D2 D3 D4 D5 biafad

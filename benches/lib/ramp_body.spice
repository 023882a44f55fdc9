* ============================================================================
* ramp_body.spice   converter on a slow ramp, shared by the ramp benches
* ============================================================================
* Needs .param tclk. Sample n is taken at the CLK fall tstart + n tclk + tclk/2
* and is read 1.5 periods later. The ramp starts after 20 conversions, which
* the hold common-mode capacitor and the taps need to settle from power-up.

.include converter_bench.spice

.param nconv=128 tstart={20 * tclk}
.param tfirst={tstart + tclk/2}
.param tlast={tfirst + (nconv - 1) * tclk}
.param tstop={tlast + 1.5 * tclk + 0.2n}

* 1.2 Vpp differential at 1.2 V
vsp sp 0 PWL(0 0.9 {tfirst} 0.9 {tlast} 1.5 {tstop} 1.5)
vsn sn 0 PWL(0 1.5 {tfirst} 1.5 {tlast} 0.9 {tstop} 0.9)
ven ens 0 {dvdd}

.save v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(xadc.xclk.DL) v(xadc.xclk.DLYB)

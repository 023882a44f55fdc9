* ============================================================================
* converter_bench.spice   converter, its cells and its bench sources
* ============================================================================

.include cells.spice
.include sources.spice
.include ../../spice/biafad.spice
.include converter_bench_top.spice

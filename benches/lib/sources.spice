* ============================================================================
* sources.spice   bench sources with real impedances
* ============================================================================

* IBIAS: 10 uA from a PMOS mirror on its own copy of AVDD, so that the
* mirror reference is not counted as macro current
.subckt bench_ibias IBIAS AVDD AVSS
iref nref AVSS 10u
xmr nref nref AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo IBIAS nref AVDD AVDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_ibias

* references: ladder ends and VCM, 10 ohm with 100 pF off-chip decoupling
.subckt bench_refs VREFP VREFN VCM AVSS
.param vcm_ref=1.1 span_ref=0.6
vp np AVSS {vcm_ref + span_ref/2}
vn nn AVSS {vcm_ref - span_ref/2}
vc nc AVSS {vcm_ref}
rp np VREFP 10
rn nn VREFN 10
rc nc VCM 10
cp VREFP AVSS 100p
cn VREFN AVSS 100p
cc VCM AVSS 100p
.ends bench_refs

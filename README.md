# BIAFAD

BIAFAD is a 6-bit, 100 MS/s folding and interpolating ADC hard macro in SKY130
for the analog subsystem of a microcontroller. It converts a 1.2 Vpp
differential input at a 1.2 V common mode from 1.62 to 1.98 V and -40 to 85 C,
and has a power-down with a defined wake-up. Every analog block is at
transistor level and the encoder is SystemVerilog run in ngspice. On its
ramp at the typical corner the converter reaches every code with two bad
steps at the bottom end; the slow, cold corner converts its ramp cleanly.
No block is drawn yet, and the real-number model and the encoder's flow are
not built.

## 1. Block diagram

The signal path is shown below.

```
                 ┌─ 40 cap pairs, plates reset to ladder taps ─► 4 folders of 10 pairs ─► x2 interpolator ─► 8 fine StrongARM + SR ─┐
 VINP/VINN ─► bootstrapped                                                                                                           ├─► encoder ─► DOUT[5:0]
              switches ──┴─ 9 cap pairs, plates reset to coarse taps ─────────────────────────────────────► 9 coarse StrongARM + SR ─┘   (SystemVerilog, d_cosim, DVDD)
 VREFP/VREFN/VCM ─► res_high_po ladder (40 decoupled taps)  10 plate boosters (from VREFN and VCM)   hold switch, hold common-mode capacitor
 IBIAS ─► x10 bias stage ─► 44 degenerated tails, cascode line      CLK, EN ─► clock generator ─► strobe, plates, track, hold, decided latch
```

## 2. Results

The table below holds every row of the specification and of the design
review with its limit, its worst value and the corner of that value. Every
transistor figure is from the schematic with junction areas and estimated
wire loads; nothing is extracted yet and the model is not built. The ramp
rows come from the rehearsal of `.ci/run` on commit 0bfa2be, the encoder rows
from `signoff sim` of its bench, and the others from `signoff sim
signoff/biafad.toml` on commit 6c230b4 (the same circuit). Rows that are not
met stand in `signoff/pending` with their reasons.

| Row | Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|---|
| function_typical | ramp bad steps, 100 MS/s | 0 | 2 | tt | schematic |
| function_corners | ramp bad steps, 100 MS/s | 0 | 3 | ss_hot, ff_hot | schematic |
| every_code | ramp missing codes, 100 MS/s | 0 | 13 | ff_hot | schematic |
| every_code_125 (stretch) | ramp missing codes, 125 MS/s | 0 | 15 | ff_hot | schematic |
| zc_sigma | zero-crossing error sigma | 0.2 LSB | not measured: the DC sweeps with mismatch outrun the bench time | ss_cold, ss_hot | schematic |
| comp_resolve | quarter-LSB resolve time | 3 ns | not measured: the bench stops on a measure error | ss_cold, ss_hot | schematic |
| power | supply, references, IBIAS | 5 mW | 5.74 mW | tt | schematic |
| pd_current | power-down supply current | 2 uA | 5.5 uA | ff_hot | schematic |
| wake | enable to settled conversion | 200 ns | 118 ns | ss_cold | schematic |
| sndr_9mhz, sndr_45mhz | model SNDR | 34 dB | no model yet | - | model |
| model_agreement | model against transistors | 0.25 LSB | no model yet | - | model |
| logic_bench | encoder bench failures | 0 | 0 | - | RTL |
| logic_reset | unknown outputs after reset | 0 | 0 | - | RTL |
| flow_setup, flow_hold, flow_route | encoder flow | 0 | no flow yet | - | flow |
| r1_crossings | fine-signal crossings in range | 63 | 63 | every corner | schematic |
| r1_error | crossing error about the best line | 0.5 LSB | 0.53 LSB | ss_hot | schematic |
| r3_overdrive | wrong codes beyond the range | 0 | 10 | ss_hot | schematic |
| r4_coarse | worst coarse trip point | 3 LSB | 2.31 LSB | ff_hot | schematic |
| r5_alpha | least pair alpha | 0.8 | 0.68 | ff_hot | schematic |
| r5_slope | least fine-signal slope | 9.5 mV/LSB | 2.5 mV/LSB | ff_hot | schematic |
| r6_plate | plate residual at sampling | 0.1 LSB | 9.5 LSB | ss_cold | schematic |
| r7_shift | clocked against DC fine signals | 0.1 LSB | 2.85 LSB | ff_hot | schematic |
| r11_stress | largest device voltage | 2.1 V | 2.11 V | ff_hot | schematic |
| s1_residual | input residual after full-scale steps | 0.1 LSB | 5.79 LSB | ss_hot | schematic |


## 3. Use

The project needs the machine's ngspice 45 (with d_cosim and `ngspice
vlnggen`), Verilator, Icarus Verilog, xschem, tclsh and the sign-off command
`signoff`, which judges every figure. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands
in `signoff/pending`.

| Command | What it does |
|---|---|
| `make ramp` | builds the netlists and the encoder library from source and converts a ramp at typical |
| `make ci` | builds, runs the tests of the measurement scripts, then `signoff run` on each configuration in `signoff/` |
| `make test` | the tests of the measurement scripts alone |

`.ci/run` installs what it uses and calls `make ci`.

## 4. Files

The sources are arranged as the table shows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, netlisted by the build |
| `spice/` | levels above the leaves, one block a file; the clock generator and the encoder's bridges are written by hand, the others by `scripts/gen/spice.tcl` |
| `rtl/` | encoder |
| `benches/` | ngspice decks and command benches |
| `scripts/` | netlisting, measurement and report scripts (Tcl); `scripts/gen/` writes every leaf schematic and the netlists above the leaves; `results.tcl` and `runtimes.tcl` write the tables of sections 2 and 5 from a signoff run |
| `tests/` | tests of the measurement scripts, and `tests/cases/` |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review record and design notes |

## 5. Bench CPU time

The CPU times below were read from the run folders of the same runs, each
run on one thread while seven others ran beside it; they gate nothing. A
whole `signoff run` takes about 70 minutes of wall time on 8 cores, set by
the ramp benches, zc and the slow-corner DC sweeps.

| Bench | Runs | Minutes a run |
|---|---|---|
| ramp | 4 corners | 18.8 to 20.7 |
| ramp125 | 4 corners | 17.5 to 19.8 |
| wake | ss_cold | 15.3 |
| clocked | 4 corners | 9.0 to 10.9 |
| compspeed | ss_cold, ss_hot | 12.8 to 14.2 |
| fold_dc | 4 corners | 7.4 to 17.2 |
| overdrive | 4 corners | 2.0 to 2.6 |
| power | tt | 4.3 |
| pd | ff_hot | 4.2 |
| stress | ff_hot | 0.4 |
| zc | 20 samples at each slow corner | up to 4, its time-out |

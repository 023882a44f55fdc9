# BIAFAD

BIAFAD is a 6-bit, 100 MS/s folding and interpolating ADC hard macro in SKY130
for the analog subsystem of a microcontroller. It converts a 1.2 Vpp
differential input at a 1.2 V common mode from 1.62 to 1.98 V and -40 to 85 C,
and has a power-down with a defined wake-up. This first cut is every analog
block at transistor level with the encoder in SystemVerilog; no block is drawn
yet.

## 1. Block diagram

The signal path is shown below.

```
                 ┌─ 40 cap pairs, plates reset to ladder taps ─► 4 folders of 10 pairs ─► x2 interpolator ─► 8 fine StrongARM + SR ─┐
 VINP/VINN ─► bootstrapped                                                                                                           ├─► encoder ─► DOUT[5:0]
              switches ──┴─ 9 cap pairs, plates reset to coarse taps ─────────────────────────────────────► 9 coarse StrongARM + SR ─┘   (SystemVerilog, d_cosim, DVDD)
 VREFP/VREFN/VCM ─► res_high_po ladder (40 taps)         10 plate boosters (from VREFN and VCM)      hold switch, common-mode anchor
 IBIAS ─► x10 bias stage ─► 44 degenerated tails, cascode line      CLK, EN ─► clock generator ─► strobe, plates, track, hold, decided detector
```

## 2. Results

The table below holds every figure of the specification and of the design
review, with its limit, the corner where it is worst, and whether it comes
from the schematic, the extracted core or the model. RESULTS_TABLE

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
| `spice/` | hand-written levels above the leaves, one block a file |
| `rtl/` | encoder |
| `benches/` | ngspice decks and command benches |
| `scripts/` | netlisting and measurement scripts (Tcl) |
| `tests/` | tests of the measurement scripts, and `tests/cases/` |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review record and design notes |

## 5. Bench CPU time

Each bench's CPU time in the run named in section 2 is given below, one core
each. No limit applies to these times. CPU_TABLE

# kusbandpassmodulator

kusbandpassmodulator is a fourth-order, 1-bit, fully differential switched-current (SI)
bandpass sigma-delta modulator for the AM-band IF of a digital radio receiver. It samples the
mixer's differential IF current at 10 MHz, places its noise notch at fs/4 = 2.5 MHz and is
specified in a 30 kHz band (oversampling ratio 167). Full scale is the DAC's 50 uA
differential peak, and the signal stays in the current domain from input to comparator. The
circuits are hand-written SPICE on IHP SG13G2 `sg13_hv` devices for a 3.0 to 3.6 V supply
and -40 to 85 C.

## 1. Block diagram

The loop is two lossless-discrete SI resonators, each R(z) = z^-1/(1 + z^-2), a regenerative
current comparator and two 1-bit current DACs. DAC2 feeds back the bit one clock after the
decision, DAC1 two clocks after it, which gives NTF = (1 + z^-2)^2 and STF = z^-2.

```
 iinp/iinn                                           DAC2 (y, 1 clock) x(+1)
 --[si_input x1/2]--+                                 |
                    v                                 v
 DAC1 (y, 2 clocks)->(+)--[resonator 1]--x1-------->(+)--[resonator 2]--x1--[comparator]--y--> bs
 x(-1/2)                  I1(ph1)  I2(ph2)                I1(ph1)  I2(ph2)   strobe at ph1 fall
                          ^---x2-----'                    ^---x2-----'       RS hold
 clk, rst --[clkgen]--> ph1 ph1e ph2 ph2e rst_hv          iref --[bias]--> every bias current
```

| Block | File | Function |
|---|---|---|
| `si_memcell` | `cells/si_memcell.spice` | Fully differential second-generation memory cell, regulated cascodes, CMFB |
| `si_int1`, `si_int2` | `cells/si_int1.spice`, `cells/si_int2.spice` | Backward-Euler integrators I1 and I2 from two memory cells with output taps |
| `si_int2` layout | `layout/si_int2.py` | I2 drawn from the kit's PCells (`make layout`, `build/gds/si_int2.gds`), signed off by `signoff/si_int2.toml`; every deck simulates its extracted netlist (`doc/notes/layout.rst`) |
| `resonator` | `cells/resonator.spice` | I1 and I2 in a loop with gain 1 x 2, tap steering |
| `si_input` | `cells/si_input.spice` | Regulated input mirror, ratio 1/2 |
| `comparator` | `cells/comparator.spice` | Regenerative latch current comparator, RS latch, `bs` at `vddd` |
| `dac1b` | `cells/dac1b.spice` | DAC2 and DAC1 on the 50 uA reference, DAC1 behind a master-slave flip-flop |
| `bias` | `cells/bias.spice` | Every bias current, mirrored from the reference |
| `clkgen` | `cells/clkgen.spice` | Two non-overlapping 3.3 V phases, early phases, reset level shift |
| `bpsd_core` | `cells/bpsd_core.spice` | Top level |

## 2. Results

The table lists each row of the specification with its limit, the figure at the typical
corner (tt, 3.3 V, 27 C) and the worst figure over the four corners (tt, ss_cold, ss_hot,
ff_cold) and eight fixed-seed mismatch samples where the row asks for them. Every transistor
figure comes from the schematic with estimated wire loads, in the `signoff run` of `make test`
on this commit (CI). Model figures come from `make model-ideal`. Every row not met is listed
in `signoff/pending`.

| Row | Limit | tt | Worst, where | Source |
|---|---|---|---|---|
| Memory-cell error eps_mem (worse of J = 100 and 125 uA) | +-0.4 % | -0.050 % | -0.144 %, ss_hot mismatch | schematic, integrator testbench |
| Resonator loop-gain error eps_res | +-1 % | -0.058 % | -2.995 %, ff_cold mismatch sample 2 (missed) | schematic, resonator testbench |
| Booster loop phase margin (worst loop and phase) | >= 55 deg | 84.4 deg | 83.6 deg, ss_cold | schematic, stability testbench |
| CMFB loop phase margin | >= 55 deg | 96.3 deg | 60.0 deg, ss_hot | schematic, stability testbench |
| Comparator resolution, +-0.5 uA | <= 50 ns | 4.1 ns | 5.9 ns, ss_hot | schematic, comparator testbench |
| Whole modulator, fitted tone less input (-6 dBFS, 2.51 MHz) | +-2 dB | -0.11 dB | -0.12 dB, ss_hot; ff_cold not measured | schematic, modulator testbench |
| Largest held resonator state over the cell bias | <= 80 % | 57.5 % | 63.5 %, ss_hot; ff_cold not measured | schematic, modulator testbench |
| Supply current | <= 9 mA | 5.15 mA | tt only | schematic, modulator testbench |
| Peak SNDR in 30 kHz, worst corner | >= 58 dB | not built | | model with block errors |
| Model and transistors, tone power | +-1 dB | not built | | model and schematic |
| Peak SQNR with every error at zero | none | 89.9 dB | | model, zero-error record |

Since `si_int2` is drawn, every transistor deck simulates its extracted netlist. At tt on
the drawn cell: eps_mem -0.385 % (-0.050 % on the schematic), eps_res +0.363 %, booster and
CMFB margins 83.3 and 95.1 deg; the resonator's common-mode rows miss there (decay 0.13,
recovery 2.2 uA off), see `signoff/pending`. How the layout got there is in
`doc/notes/layout.rst`. The other figures of the table are from the schematic run and are
not yet repeated on the drawn cell.

At ff_cold the whole-modulator transient stops with "timestep too small" at 1.1 us, so that
corner has no tone figure yet. The stops and the solver settings tried are described in the
Whole-modulator testbench notes (Stops at clock edges). The whole-modulator run at tt needs
313,808 Newton iterations, which took 1330 CPU seconds in an earlier CI run, 1768 s in the
latest and 2114 s in a run of `make benchmark` (Whole-modulator CPU time), against a budget of
900 s. Three recorded attempts show that solver settings cannot reach the budget, so it stays
pending. A CI run took 63 minutes on 8 cores, and 90 minutes with the main job running beside
it, most of it in the resonator mismatch runs and the four whole-modulator runs.

The zero-error model gives NTF = (1 + z^-2)^2 and STF = z^-2 exactly, with both NTF zero pairs
on +-j (Zero-error model figures, section 1). The whole-modulator spectrum at tt is in
`doc/plots/modulator_tt.png`.

## 3. Use

The project needs ngspice, Verilator, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`, as
found on the project's machines, and the sign-off command `signoff`. Only the last line of a
`signoff run`, `SIGNOFF PASS`, is a sign-off. Python packages install on first use.

| Command | What it does |
|---|---|
| `make modulator` | Main job: the whole modulator on transistors at tt with a -6 dBFS tone at 2.51 MHz, its fitted tone, supply current and state peak, and the spectrum plot `doc/plots/modulator_tt.png` with the band, notch and tone marked. It takes about 35 minutes of one core, and it draws the plot although `signoff sim` reports the unbuilt `model_agreement` row |
| `make test` | Unit tests of the measurement package and the model, the drawn layouts (`make layout`), then `signoff run` on every configuration in `signoff/` |
| `make layout` | Draws `build/gds/si_int2.gds` with KLayout from `layout/si_int2.py`; `make layout-plot` redraws `doc/plots/si_int2_layout.png` from it |
| `make model-ideal` | Zero-error figures of the loop model |
| `make benchmark` | The main job, then its CPU time and Newton iterations recorded in `doc/benchmark.rst` |

Items that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## 4. Repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file |
| `benches/` | ngspice decks and command testbenches with their post scripts |
| `bpsd/` | Python measurement package (raw files, spectrum, sine fit, SI errors, model runner) |
| `model/` | Real-number SystemVerilog model of the loop, run in Verilator |
| `layout/` | KLayout scripts of the drawn blocks and of their pictures |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, own test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design review, design notes, model figures and plots |

# chronosettle

chronosettle is the first stage of a 10-bit, 5 MS/s pipelined ADC for a wearable
bioimpedance-spectroscopy patch. It is a 2.5-bit multiplying DAC (MDAC) with a residue gain of 4 and
a 1.6 Vpp differential full scale, built on SKY130 for 1.7 to 1.9 V and -20 to 85 C. The stage
samples its input on a bottom-plate sampled capacitor array, resolves it to seven levels with six
comparators, subtracts the matching DAC level and amplifies the remainder by four for the 8-bit back
end.

```
            phi1 phi1e phi2 (bench clocks)     vrefp vrefn vcmi vcm
                 |                                  |
 vinp/vinn --+--[switches]--[cap_array]--sum--[opamp]--amp_out==vres--> vresp/vresn (next stage)
             |       ^                          ^   ^           |
             |   sel[6:1]                    [bias] [cmfb]<-----+
             |       |
             +--[ladder + 6 comparators]--t[6:1]--[encoder]--code[2:0] (registered on phi2)
```

The blocks are hand-written SPICE in `spice/`, one block a file, from `nfet_01v8`, `pfet_01v8`,
`cap_mim_m3_1` and `res_high_po` only. The levels above them (`core.sp`, `mdac.sp`, `subadc.sp`,
`stage.sp`) are included by the benches. The encoder is SystemVerilog (`rtl/encoder.sv`)
synthesised onto `sky130_fd_sc_hd`, and its cell netlist runs at transistor level in every
whole-stage simulation.

The four blocks of the MDAC core are drawn by Magic scripts in `layout/` with the kit's device
generators (`make layout`). Each has its own configuration in `signoff/` that requires zero DRC
errors (KLayout and Magic), an LVS match and one row on the block alone, and every whole-stage
bench simulates their extracted netlists (capacitance only). The wiring between the blocks in
`core.sp`, `mdac.sp` and `stage.sp` is still an estimate, and bias, ladder and comparators are
simulated from their schematics.

| Block | File | Contents | Drawn |
|---|---|---|---|
| switches | `spice/switches.sp` | bootstrapped input switches, top-plate switch to vcmi, DAC switches, bootstrapped flip-around switch, output short, clock drivers, comparator clock | `layout/switches.tcl`, 17,141 um2 |
| cap_array | `spice/cap_array.sp` | per side Cf = 250 fF and six 125 fF Cs half-units, all of 62.8 fF units in common centroid with a ring of dummies | `layout/cap_array.tcl`, 4,437 um2 |
| opamp | `spice/opamp.sp` | folded cascode, PMOS input pair, four gain boosters | `layout/opamp.tcl`, 10,760 um2 |
| cmfb | `spice/cmfb.sp` | switched-capacitor CMFB on the residue nodes | `layout/cmfb.tcl`, 748 um2 |
| bias | `spice/bias.sp` | constant-gm core on `res_high_po` with start-up, cascode and booster levels, CMFB replica | no |
| ladder | `spice/ladder.sp` | 16 x 1 kOhm `res_high_po` between vrefp and vrefn | no |
| comparator | `spice/comparator.sp` | StrongARM with signal and threshold pairs and a NAND latch | no |
| encoder | `rtl/encoder.sv` | bubble correction, ones count, code register | no |

![Drawn capacitor array (left) and op-amp (right)](doc/plots/core_layout.png)

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one `signoff run` of
`signoff/chronosettle.toml` at tt (1.8 V, 27 C), ss (1.7 V, -20 C) and ff (1.9 V, 85 C). That run
writes the full table to `build/signoff/chronosettle/spec/table.md`. The worst corner is named.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Residue settling to 0.1% of full scale, worst 1.3 V step | at most 80 ns | 32.0 ns (17.7 at ff) | ss | schematic |
| Closed-loop gain error, worst of code chord and DAC step | at most 0.4% | 0.090% | ff | schematic |
| Gain error over 10 mismatch samples | at most 0.4% | 0.102% | tt | schematic |
| Differential loop phase margin | at least 60 deg | 85.6 deg | ff | schematic |
| Common-mode (CMFB) loop phase margin | at least 60 deg | 79.3 deg | ff | schematic |
| Input-referred noise at 85 C (estimate from .noise) | at most 250 uVrms | 178 uVrms | ff | schematic |
| Comparator threshold error over 20 mismatch samples | at most 60 mV | 28.9 mV | tt | schematic |
| Power at 5 MS/s, every supply and reference pin | at most 5.4 mW | 1.57 mW | tt | schematic |
| Whole stage, wrong codes (16 conversions and a 1 MHz tone segment) | 0 | 0 | every corner | schematic |
| Whole stage, residue error against 4 Vin - D Vref | at most 6.4 mV | 0.60 mV | ff | schematic |
| Slow 64-step ramp, wrong codes | 0 | 0 | tt | schematic |
| Slow ramp, residue error | at most 6.4 mV | 0.26 mV | tt | schematic |
| Held residue change with tolerances tightened tenfold | at most 0.16 mV | 0.001 mV | tt | schematic |
| Start-up after the supply ramp (2 us with clocks; bias alone on 1 ms) | at most 10 us | 0.19 us | ss | schematic |
| SNDR, 1 MHz at -1 dBFS, ideal 8-bit back end | at least 56 dB | not measured: the model is not built yet | | model |
| Model against transistors on a ramp | at most 3 mV | not measured: the model is not built yet | | model |
| Encoder bench, reset test, routing and slack | | not measured: not built yet | | |

The stage also holds its settling (18.6 ns), gain error (0.088%) and residue error (0.52 mV) at ff
with the supply at 1.7 V. The design-review checks behind these rows (switch tracking error, sampler
HD3, sampling lag, top-plate error, op-amp gain at the swing ends, comparator decision time, aperture
error, held against live residue, reference-source impedance) are rows of the same run, all met;
`doc/design_review.rst` names the row that covers each case.

The op-amp's overdrive and current come from the budget model (`model/budget.py`), which uses the
kT/C bound, the slew-aware settling time tset2 = tslew + ts,ns, the moderate-inversion V'eff and
parasitics scaling as (0.175/Veff)^2 with coefficients fitted by `make` from ngspice runs of
`nfet_01v8` and `pfet_01v8`. Its Vsig is half of the 0.866 V step that the settle bench measures
at ss. At ss it picks V'eff = 0.14 V and 139 uA per input device within 1.0 mA at ff, and predicts
27.2 ns of settling. The settle bench prints that prediction beside its own figure.

## Building and testing

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make          # Python environment, budget model, encoder netlist, then the stage converting a ramp at tt
make test     # the project's own tests, then `signoff run` on each configuration in signoff/
```

`make` prints the budget model's op-amp point and each of the 64 ramp conversions with its code and
residue. `make test` is what CI runs (`.ci/run`). Three more targets are not part of CI:

| Target | What it does |
|---|---|
| `make layout` | draws the four core blocks into `build/layout/*.gds` (also a step of `make` and `make test`) |
| `make plots` | redraws `doc/plots/core_layout.png` from the GDS (needs a Python with the klayout module, `$PYTHON_EXE`) |
| `make crossed` | each block's shortest bench at seven crossed corners (`signoff/extra/crossed.toml`), outside CI |

The project needs ngspice, Yosys (with `read_slang`), Magic, Netgen, KLayout, the sky130A kit under
`$PDK_ROOT`, Python 3.11 with `venv`, and `signoff`, the project's sign-off command. Only a run whose last line reads
`SIGNOFF PASS` is signed off. While rows or parts are still open the verdict is `SIGNOFF OPEN`, and
each open item is listed with its reason in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | the blocks and the levels above them |
| `layout/` | the Magic scripts that draw the core blocks, their shared procedures and the layout picture's script |
| `benches/` | ngspice benches, their stimulus generator and the measurement code |
| `model/` | the budget model and its device characterisation deck |
| `rtl/`, `scripts/` | the encoder and its synthesis to a SPICE netlist |
| `signoff/` | the whole-stage configuration, one configuration for each drawn block, the locked limits, the pending list and the crossed-corner configuration |
| `tests/` | the project's tests, planted faults and their inputs |
| `doc/` | the design review and the design notes |

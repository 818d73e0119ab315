# chronosettle

chronosettle is the first stage of a 10-bit, 5 MS/s pipelined ADC for a wearable
bioimpedance-spectroscopy patch. It is a 2.5-bit multiplying DAC (MDAC) with a residue gain of 4 and
a 1.6 Vpp differential full scale, built on SKY130 for 1.7 to 1.9 V and -20 to 85 C. The stage
samples its input on a bottom-plate sampled capacitor array, resolves it to seven levels with six
comparators, subtracts the matching DAC level and amplifies the remainder by four for the 8-bit back
end. `doc/datasheet.rst` describes the stage for integration: pins, clocking, operating conditions
and every result with the run that made it.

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
| comparator | `spice/comparator.sp` | StrongARM behind two 62.8 fF sampling capacitors (ladder taps while clk is low, inputs through bootstrapped switches after it rises), NAND latch | no |
| comparator_phases | `spice/comparator_phases.sp` | one self-timed phase generator (reset, reference, sense, hold, fire) shared by the six comparators | no |
| encoder | `rtl/encoder.sv` | bubble correction, ones count, code register | no |

![Drawn capacitor array (left) and op-amp (right)](doc/plots/core_layout.png)

## Results

The core blocks (switches, capacitor array, op-amp, CMFB) are simulated from their extracted layouts
(capacitance only); bias, ladder, comparators and the wiring between blocks from the schematic. The
figures below come from one clean-clone run of `.ci/run` at commit 1e5e7e6 on 8 cores, at tt
(1.8 V, 27 C), ss (1.7 V, -20 C) and ff (1.9 V, 85 C), with the mismatch samples at tt; that run
writes the full table to `build/signoff/chronosettle/spec/table.md`.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Residue settling to 0.1% of full scale, worst step (0.81 V at the residue) | at most 80 ns | 44.5 ns (budget model 27.2 ns) | ss | extracted core |
| Settling, stretch | at most 60 ns | 44.5 ns | ss | extracted core |
| Closed-loop gain error, worst of code chord and DAC step | at most 0.4% | 0.138% | ff | extracted core |
| Gain error over 10 mismatch samples | at most 0.4% | 0.149% | tt | extracted core |
| Differential loop phase margin | at least 60 deg | 85.0 deg | ff | extracted core |
| Common-mode (CMFB) loop phase margin | at least 60 deg | 79.6 deg | tt | extracted core |
| Input-referred noise at 85 C (estimate from .noise) | at most 250 uVrms | 178 uVrms | ff | extracted core |
| Comparator threshold error over 20 mismatch samples | at most 60 mV | 34.8 mV | tt | schematic |
| Threshold error, input common mode at 0.80 and 0.90 V | at most 60 mV | 34.2 mV | tt, 0.90 V | schematic |
| Comparator decision for 1 mV | at most 2 ns | 1.88 ns | ss | schematic |
| Ladder tap disturbance while the taps are sampled | at most 5 mV | 1.15 mV | ff | schematic |
| Output common mode over 10 mismatch samples | at most 20 mV | 22.1 mV, unmet | tt | extracted core |
| Power, whole stage at 5 MS/s | at most 5.4 mW | 1.63 mW | tt | extracted core |
| Whole stage, wrong codes at every corner | 0 | 0 | all | extracted core |
| Whole stage, residue error at every corner | at most 6.4 mV | 1.11 mV | ff | extracted core |
| Aperture error, 1 MHz tone | at most 13 mV | 6.6 mV | ss | extracted core |
| Slow 64-step ramp, wrong codes | 0 | 0 | tt | extracted core |
| Slow ramp, residue error | at most 6.4 mV | 0.39 mV | tt | extracted core |
| Held residue change with tolerances tightened tenfold | at most 0.16 mV | 0.028 mV | tt | extracted core |
| Start-up after the supply ramp, stage and bias with clocks | at most 10 us | 0.39 us | ss | extracted core |
| Start-up of the bias alone on a 1 ms ramp | at most 10 us | 0 us (within 1% at the ramp's end) | all | schematic |
| Bias alone at 1.7 and 1.9 V, -20 and 85 C: start-up | at most 10 us | 0 us | all | schematic |
| Bias alone at 1.7 and 1.9 V, -20 and 85 C: start-up pull gate after start | at most 0.1 V | 10.6 mV | ff, 1.9 V, 85 C | schematic |
| Bias alone at 1.7 and 1.9 V, -20 and 85 C: bias line swing after start | at most 1 mV | 0 mV | all | schematic |
| Switches and next-stage load, largest terminal voltage | at most 1.95 V | 1.944 V | ff | extracted switches |
| Comparator, largest terminal voltage | at most 1.95 V | 1.997 V, unmet | ff | schematic |
| D = +-3 residue error, 10 Ohm against near-zero reference sources | at most 0.5 mV | 0.020 mV | tt | extracted core |
| SNDR, 1 MHz at -1 dBFS, ideal 8-bit back end (SFDR 78.0 dB, THD -80.4 dB) | at least 56 dB | 60.5 dB (stretch 59 dB met) | ff | model |
| Model against transistors on a 16-step ramp | at most 3 mV | 0.42 mV | ff | model and extracted core |
| Encoder bench around the model, failed checks (RTL and cell netlist) | 0 | 0 | | RTL, cell netlist |
| Encoder outputs unknown after reset in Icarus | 0 | 0 | | RTL, cell netlist |
| Encoder routing violations, stock OpenROAD flow | 0 | 0 | | routed encoder |
| Encoder worst setup and hold slack, 5% derate | at least 0 ns | setup 1.27 ns, hold 20.4 ns | slow, fast libraries | routed encoder |

The two unmet rows stand on `signoff/pending` with their figures. Each drawn block also passes its
own configuration (zero DRC errors, LVS match, one row on the extracted block):

| Configuration | Row | Limit | Worst figure | Where |
|---|---|---|---|---|
| `signoff/opamp.toml` | op-amp DC gain, outputs at the swing ends and mid swing | at least 68 dB | 78.1 dB | ff |
| `signoff/cap_array.toml` | Cs to Cf/2 ratio error, wiring included | at most 0.08% | 0.015% | ff |
| `signoff/cmfb.toml` | output common-mode error left by the clamp release | at most 20 mV | 1.18 mV | ss |
| `signoff/switches.toml` | input switch omega R C dR/R at 1 MHz | at most 3e-4 | 1.49e-4 | ss |

Seven crossed corners (`signoff sim` runs of `signoff/extra/crossed.toml`, as `make crossed` does,
with the op-amp, capacitor array, CMFB and switches extracted and the rest from the schematic) run
the shortest bench of each block there: `opamp_gain`, `cap_ratio`, `cmfb_block`, `switch_r`,
`comparator`, `thresholds`, `settle`, `overstress` and `bias_startup`. They found three cases
outside the locked corners, each listed on `signoff/pending`: the op-amp's gain at fs,
1.7 V, 85 C is 65.7 dB at the swing ends; at 1.9 V and -20 C the switches' clock buffers and DAC
gates reach 1.958 V (ff) and 1.976 V (ss); and at ss with low passives and at fs, 85 C the outer
comparators' 1.7 mV systematic offset exceeds the decision bench's 1 mV overdrive. The comparator
and thresholds benches at the crossings were rerun after the comparators came to share one phase
generator. After the bias start-up was mended, `bias_startup` ran at all seven crossings (the
start-up lets go of the core and no bias line moves after the ramp), and `opamp_gain`,
`cmfb_block` and `settle` were rerun at the two crossings with 1.9 V and -20 C, the only ones where
the bias lines moved. The other crossed figures come from the runs before those changes.
`doc/design_review.rst` names the row that covers each review finding, and `doc/design_notes.rst`
keeps every failure met on the way with its cause and fix.

The clean-clone run took 30 minutes 36 seconds of wall time on 8 cores (26.9 minutes of simulation
and 2.0 minutes for the three planted faults, the rest building and testing). Its CPU time was not
recorded. Its benches ran faster than in the run at 06e58f2, which took 50 minutes 31 seconds, the
unchanged conversion decks among them, so part of that drop comes from the machine. Wall time of
one run of each bench at 1e5e7e6, with the other runs beside it:

| Bench | Runs | One run | Time-out |
|---|---|---|---|
| model | 3 (seven decks one after another) | 13 to 14 min | 60 min |
| conversion | 4 | 7.7 to 13 min | 60 min |
| ramp | 1 (six decks in parallel) | 8.6 min | 90 min |
| startup | 3 | 6.4 to 7.1 min | 60 min |
| gain | 14 (and 1 with the planted bias fault) | 2.0 to 3.8 min | 40 min |
| settle | 4 | 1.9 to 2.9 min | 30 min |
| references | 1 | 2.2 min | 40 min |
| overstress | 3 | 1.9 to 2.1 min | 15 min |
| flow | 1 (no corners) | 2.0 min | 15 min |
| loop, noise | 3 each | 0.8 to 1.2 min | 10 min |
| bias_startup | 15 (3 corners, and 12 at the supply and temperature ends; 3 with the planted start-up fault) | 0.7 to 0.9 min | 10 min |
| sampler | 3 | 0.7 to 0.8 min | 10 min |
| kickback | 3 | 0.7 to 0.8 min | 15 min |
| comparator | 3 | 0.2 to 0.3 min | 10 min |
| thresholds | 60 (20 samples at three input common modes) | 0.1 to 0.2 min | 10 min |
| encoder_tb | 1 (no corners, and 1 with the planted logic fault) | under 0.1 min | 10 min |
| switch_r, opamp_gain | 3 each | under 0.1 min | 10 min |

The op-amp's overdrive and current come from the budget model (`model/budget.py`), which uses the
kT/C bound, the slew-aware settling time tset2 = tslew + ts,ns, the moderate-inversion V'eff and
parasitics scaling as (0.175/Veff)^2 with coefficients fitted by `make` from ngspice runs of
`nfet_01v8` and `pfet_01v8`. Its Vsig is half of the 0.866 V step that the settle bench measures
at ss. At ss it picks V'eff = 0.14 V and 139 uA per input device within 1.0 mA at ff, and predicts
27.2 ns of settling. The settle bench prints that prediction beside its own figure.

The real-number model (`model/stage_model.sv`, run in Icarus) follows the stage's equations: the
sampled input with its kT/C noise, six thresholds with their offsets, the DAC levels from the
capacitor values, and the amplify phase as slewing and then linear settling, with the op-amp's DC
gain, GBW and output noise. The model bench (`benches/model.py`) takes those parameters at each
corner from the op-amp gain, loop, noise, thresholds and settle decks and an AC run of the
extracted capacitor array. It compares the model's held residue with a 16-conversion transistor
ramp that it runs itself, and gives SNDR on a 1024-sample coherent tone at 1.001 MHz with an ideal
8-bit back end. The encoder has a self-checking bench around the model and an Icarus reset test,
both on its RTL and on its cell netlist (`benches/encoder_tb.py`), and it goes through the kit's
stock OpenROAD flow (`scripts/encoder_flow.py` with `flow/encoder/`), timed at the slow (1.60 V,
100 C) and fast (1.95 V, -40 C) libraries with a 5% derate.

## Building and testing

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make          # Python environment, budget model, encoder netlist, then the stage converting a ramp at tt
make test     # the project's own tests, then `signoff run` on each configuration in signoff/
```

`make` prints the budget model's op-amp point and each of the 64 ramp conversions with its code and
residue. `make test` is what CI runs (`.ci/run`). Five more targets are not part of CI:

| Target | What it does |
|---|---|
| `make layout` | draws the four core blocks into `build/layout/*.gds` (also a step of `make` and `make test`) |
| `make plots` | redraws `doc/plots/core_layout.png` from the GDS (needs a Python with the klayout module, `$PYTHON_EXE`) |
| `make crossed` | each block's shortest bench at seven crossed corners (`signoff/extra/crossed.toml`), outside CI |
| `make datasheet` | redraws the datasheet's curves in `doc/plots/` from the run folders that `make test` leaves |
| `make flow` | the encoder through the kit's stock OpenROAD flow into `build/flow`, with its slack at the slow and fast corners (also a bench of `make test`) |

The project needs ngspice, Yosys (with `read_slang`), Magic, Netgen, KLayout, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3.11 with `venv`,
and `signoff`, the project's sign-off command. Only a run whose last line reads
`SIGNOFF PASS` is signed off. While rows or parts are still open the verdict is `SIGNOFF OPEN`, and
each open item is listed with its reason in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | the blocks and the levels above them |
| `layout/` | the Magic scripts that draw the core blocks, their shared procedures and the layout picture's script |
| `benches/` | ngspice benches, their stimulus generator and the measurement code |
| `model/` | the budget model and its device characterisation deck, and the stage's real-number model |
| `rtl/`, `scripts/`, `flow/` | the encoder, its synthesis to a SPICE netlist and its OpenROAD flow set-up |
| `signoff/` | the whole-stage configuration, one configuration for each drawn block, the locked limits, the pending list and the crossed-corner configuration |
| `tests/` | the project's tests, planted faults and their inputs |
| `doc/` | the datasheet and its curves, the design review and the design notes |

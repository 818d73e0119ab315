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
| comparator | `spice/comparator.sp` | StrongARM behind two 62.8 fF sampling capacitors (ladder taps while clk is low, inputs through bootstrapped switches after it rises), own phase generator, NAND latch | no |
| encoder | `rtl/encoder.sv` | bubble correction, ones count, code register | no |

![Drawn capacitor array (left) and op-amp (right)](doc/plots/core_layout.png)

## Results

The core blocks (switches, capacitor array, op-amp, CMFB) are simulated from their extracted layouts
(capacitance only); bias, ladder, comparators and the wiring between blocks from the schematic. Most
figures below come from one clean-clone run of `.ci/run` at commit be16118 on 8 cores, at tt
(1.8 V, 27 C), ss (1.7 V, -20 C) and ff (1.9 V, 85 C); that run writes the full table to
`build/signoff/chronosettle/spec/table.md`. That run did not finish every row: its conversion and
start-up decks hit their 30-minute time-outs with every core busy, and its loop and noise benches
lost the flip-around gate drive on the extracted switches (27 degrees at ss). Both are mended, and
the loop and noise figures below come from `signoff sim` runs of those two benches after the fix.
The whole run has not been repeated since.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Residue settling to 0.1% of full scale, worst step (0.81 V at the residue) | at most 80 ns | 42.3 ns (budget model 27.2 ns) | ss | extracted core |
| Settling, stretch | at most 60 ns | 42.3 ns | ss | extracted core |
| Closed-loop gain error, worst of code chord and DAC step | at most 0.4% | 0.231% | ff | extracted core |
| Gain error over 10 mismatch samples | at most 0.4% | 0.246% | tt | extracted core |
| Differential loop phase margin | at least 60 deg | 85.1 deg | ff | extracted core |
| Common-mode (CMFB) loop phase margin | at least 60 deg | 79.6 deg | tt | extracted core |
| Input-referred noise at 85 C (estimate from .noise) | at most 250 uVrms | 178 uVrms | ff | extracted core |
| Comparator threshold error over 20 mismatch samples | at most 60 mV | 28.9 mV | tt | schematic |
| Threshold error, input common mode at 0.80 and 0.90 V | at most 60 mV | 121.4 mV, unmet | tt | schematic |
| Output common mode over 10 mismatch samples | at most 20 mV | 19.8 mV | tt | extracted core |
| Slow 64-step ramp, wrong codes | 0 | 0 | tt | extracted core |
| Slow ramp, residue error | at most 6.4 mV | 1.01 mV | tt | extracted core |
| Held residue change with tolerances tightened tenfold | at most 0.16 mV | 0.022 mV | tt | extracted core |
| Bootstrap devices, largest terminal voltage | at most 1.95 V | 1.941 V | ff | extracted switches |
| D = +-3 residue error, 10 Ohm against near-zero reference sources | at most 0.5 mV | 0.086 mV (residue error 1.33 mV) | tt | extracted core |
| Settling and gain error at ff, 1.7 V, 85 C | at most 80 ns, 0.4% | 11.4 ns, 0.235% | ff, 1.7 V | extracted core |
| Power, whole stage at 5 MS/s | at most 5.4 mW | not measured on the extracted stage (time-out) | | |
| Whole stage, wrong codes and residue error at every corner | 0, at most 6.4 mV | not measured on the extracted stage (time-out) | | |
| Start-up after the supply ramp | at most 10 us | not measured on the extracted stage (time-out) | | |
| SNDR, 1 MHz at -1 dBFS, ideal 8-bit back end | at least 56 dB | not measured: the model is not built yet | | model |
| Model against transistors on a ramp | at most 3 mV | not measured: the model is not built yet | | model |
| Encoder bench, reset test, routing and slack | | not measured: not built yet | | |

The whole-stage conversion rows were last measured on the schematic core (the D = +-3
conversions of the reference row above are the only whole-stage conversions measured on the
extracted core so far): 0 wrong codes, residue
error 0.35 mV and power 1.14 mW at ss in a `signoff sim` run with the resized bootstraps. Each drawn
block also passes its own configuration (zero DRC errors, LVS match, one row on the extracted block):

| Configuration | Row | Limit | Worst figure | Where |
|---|---|---|---|---|
| `signoff/opamp.toml` | op-amp DC gain, outputs at the swing ends and mid swing | at least 68 dB | 78.1 dB | ff |
| `signoff/cap_array.toml` | Cs to Cf/2 ratio error, wiring included | at most 0.08% | 0.015% | ff |
| `signoff/cmfb.toml` | output common-mode error left by the clamp release | at most 20 mV | 1.18 mV | ss |
| `signoff/switches.toml` | input switch omega R C dR/R at 1 MHz | at most 3e-4 | 1.49e-4 | ss |

Seven crossed corners (`make crossed`) found three cases outside the locked corners, each listed on
`signoff/pending`: the op-amp's gain at fs, 1.7 V, 85 C is 65.7 dB at the swing ends; at 1.9 V and
-20 C the switches' clock buffers and DAC gates reach 1.958 V (ff) and 1.976 V (ss); and at ss with
low passives and at fs, 85 C the outer comparators' 1.4 mV systematic offset exceeds the decision
bench's 1 mV overdrive.
`doc/design_review.rst` names the row that covers each review finding, and `doc/design_notes.rst`
keeps every failure met on the way with its cause and fix.

Bench times in that run, with every core busy (wall time of one run): gain 10 min, settle 10 min,
loop 3 min, noise 3 min, thresholds 1 to 2 min, ramp 38 min for six decks in parallel, conversion
and start-up more than 30 min at about 43% of a core. Each bench's time-out is at least three times
the CPU time that its runs took there. The clean-clone run was still running after 70 minutes, so
CI's target of 45 minutes on 8 cores is not met yet.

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

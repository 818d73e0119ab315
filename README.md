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

| Block | File | Contents |
|---|---|---|
| switches | `spice/switches.sp` | bootstrapped input switches, top-plate switch to vcmi, DAC switches, bootstrapped flip-around switch, output short, clock drivers, comparator clock |
| cap_array | `spice/cap_array.sp` | per side Cf = 2 x 125 fF and six 125 fF Cs half-units |
| opamp | `spice/opamp.sp` | folded cascode, PMOS input pair, four gain boosters |
| cmfb | `spice/cmfb.sp` | switched-capacitor CMFB on the residue nodes |
| bias | `spice/bias.sp` | constant-gm core on `res_high_po` with start-up, cascode and booster levels, CMFB replica |
| ladder | `spice/ladder.sp` | 16 x 1 kOhm `res_high_po` between vrefp and vrefn |
| comparator | `spice/comparator.sp` | StrongARM with signal and threshold pairs and a NAND latch |
| encoder | `rtl/encoder.sv` | bubble correction, ones count, code register |

## Results

Every figure below comes from the schematic (no layout is drawn yet), from `signoff run` on
`signoff/chronosettle.toml`. The full table at every corner is written by that run to
`spec/table.md`.

RESULTS_TABLE

## Building and testing

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make          # Python environment, budget model, encoder netlist, then the stage converting a ramp at tt
make test     # the project's own tests, then `signoff run` on each configuration in signoff/
```

`make` prints the budget model's op-amp point and each of the 64 ramp conversions with its code and
residue. `make test` is what CI runs (`.ci/run`).

The project needs ngspice, Yosys (with `read_slang`), the sky130A kit under `$PDK_ROOT`, Python 3.11
with `venv`, and `signoff`, the project's sign-off command. Only a run whose last line reads
`SIGNOFF PASS` is signed off. While rows or parts are still open the verdict is `SIGNOFF OPEN`, and
each open item is listed with its reason in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | the blocks and the levels above them |
| `benches/` | ngspice benches, their stimulus generator and the measurement code |
| `model/` | the budget model and its device characterisation deck |
| `rtl/`, `scripts/` | the encoder and its synthesis to a SPICE netlist |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's tests, planted faults and their inputs |
| `doc/` | the design review and the design notes |

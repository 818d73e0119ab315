Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that stands in
the design now. The figures in these notes come from ``signoff sim`` runs of the named bench while the block was
being designed, not from the sign-off run. They are from the schematic unless the entry names an
extracted block.

Op-amp, CMFB and bias
---------------------

No tail headroom at ss
  The input pair at L = 0.5 um needs about 1.25 V of source-gate voltage at ss, -20 C, which puts
  its source at 1.65 V with the gates at 0.40 V and leaves 50 mV for the tail at 1.7 V. The
  pfet_01v8 threshold is 0.9 to 1 V at L of 0.25 um and above. The pair is now L = 0.18 um with its
  bulk on the tail.

Mirror ratios several percent off
  Fingers of 10 um and 20 um were mixed in one mirror. Every current device now uses one finger size
  per type (PMOS 10/1, NMOS 5/1), and the bias block mirrors finger for finger.

Op-amp current at ff
  Constant-gm bias runs about 1.8 times higher at ff than at ss, and the first sizing drew 0.995 mA
  at ff. The unit current was cut to 9.5 uA at tt, and the budget model now holds the current limit
  at the worst corner.

CMFB floating at DC
  An averaging SC CMFB left the control node without a DC level and took more than ten cycles to
  converge. The sense caps and the control node are now clamped whenever phi2 is low, which also
  defines the operating point.

Common-mode margin 47 degrees at ss
  Series transmission gates in a two-pair refreshed CMFB were nearly off at 0.85 V at ss. The sense
  caps are now wired straight to the outputs, and the output clamp is a 40 um NMOS released after
  the control-node clamp.

Output common mode 18 mV off at ff
  The tail's drain-voltage dependence and drift between PMOS and NMOS units moved the balance point.
  vref_cm now comes from a quarter-scale half-circuit replica, within 5 mV.

Noise 267 uV
  The sinks of folded NMOS boosters dominated. Five-transistor boosters with long loads gave 200 uV,
  and 0.41 pF across the outputs brought the op-amp term to 128 to 148 uV.

Start-up figure of 13.7 us at ss
  The vboostp gap moved 1.4% over the last 5% of a slow ramp. The core and its feeds are now L = 4 um.

Bias generator cycling at 1.9 V and -20 C
  The 1/1 um start-up sense, with its gate on nb at about 0.69 V, could not sink the 0.42/20 um load
  on slow, cold NMOS at 1.9 V. kick stayed high enough for start_pull to keep pulling pg, and the
  loop from pg through the core, nb, the sense and kick back to the pull cycled at about 150 ns. At
  ss, 1.9 V, -20 C the bias lines swung 43 mV and kick reached 0.84 V (bias_startup deck, gear at
  5 ns steps). At tt and ff with 1.9 V and -20 C the lines held, but kick sat at 0.64 and 0.14 V with
  the pull partly on. The bench had run only at the locked corners and stepped at 1 us, which steps
  over the cycle. Gear at 20 ns steps damps the cycle away completely, and trapezoidal integration
  is not used where a peak is read, so the deck runs gear at 5 ns, where the swing is within 10% of
  a 2 ns run. The sense is now coren1 at half width (10/4 um), so it tracks the core's threshold and
  carries 3 to 7 uA against at most 0.8 uA of load. kick stays below 12 mV and no line moves after
  the ramp at tt, ss and ff with 1.7 and 1.9 V and -20 and 85 C, at the seven crossed corners, and
  at fs with 1.9 V and -20 C (signoff sim of bias_startup). The pull now lets go while the core
  still climbs, so the whole stage at ss is ready one 0.2 us conversion later than before, 0.39 us
  after the ramp (startup deck). The three rows hold the start-up time, kick and the line swing at
  both ends of the supply and temperature ranges.

Switches, capacitors and next-stage load
----------------------------------------

Transmission gates off near 0.85 V at ss
  At 1.7 V and -20 C an NMOS/PMOS pair is nearly cut off at mid-rail. The flip-around switch and the
  next-stage input switch are bootstrapped NMOS devices.

Held residue 0.3% off
  The next stage's bottom plates opened right after its top plates, and their charge moved the
  floating plates through the top-plate parasitic. The bottom plates now stay connected 1 to 1.5 ns
  longer.

Next-stage top plate at 0.78 V at ss
  A minimum-size gate to vcm did not settle. It is 6/4 um now.

Input pins dipping 28 mV at the end of phi1
  The bootstrap's bottom-plate pull-down fought the input path, which was still on. A delayed
  bottom-plate enable fixed it. About 19 mV of common-mode gate coupling remains, after the
  comparators have decided.

Bootstrap devices past 1.95 V
  At every track start the bootstrap capacitor's bottom plate and ctl swung to about -0.35 V before
  the input device tied the plate to the input, which put up to 2.29 V across bootstrap devices at
  ff. The plate was released while the gate net was still charging from the top plate, so the plate
  was pulled below ground through the device holding it, and the control pull-up kicked ctl above
  vdd. The 0.5 um delay inverters also drove their own outputs to 2.41 V at ff. The plate is now
  released 0.45 to 0.8 ns after the switch clock rises, from a skewed minimum-length inverter into
  a MOS capacitor. The plate pull-down is 10 um, the gate cascode 8 um, a 2 um PMOS holds the
  cascode's lower node at vdd while tracking, and a MOS capacitor ties ctl to the plate. The
  largest bootstrap device voltage is 1.94 V at ff on the extracted switches.

Clock lines coupling past 1.95 V
  The first switches layout reached 1.98 V at ff through long parallel clock tracks and pins that
  coupled into each other. Shields between the tracks, reordered tracks, output columns set off
  from the inputs and 8 fF on seven small clock-stage outputs brought them back under 1.95 V.

Overstress deck with the selects floating
  The overstress deck never included the select sources, so sel1 to sel6 floated at 0.4 to 0.6 V
  and only the n-side DAC NOR gates ever switched. It drives the selects now and checks |Vgs|,
  |Vgd| and |Vds| of every device of the switches and of the next-stage load, not only the
  bootstraps.

DAC gate stack nodes past the rails
  The series node of each DAC NOR and NAND floats while its output-side device is off, and the
  edge on the other input couples into it through that device's gate-drain overlap. ph2b lifted
  the NOR node 65 mV above vdd, and a falling select pulled the NAND node 140 mV below ground,
  which put 2.04 V across a device at ff (overstress deck, extracted switches). Swapping the inputs only moves the kick elsewhere. Each
  NOR stack node now carries a 10 fF NMOS to vss and each NAND stack node an 18 fF PMOS to vdd,
  drawn beside the gate. With 13 fF the NAND node still went 42 mV below ground (1.947 V).

Select inverter overshoot
  A rising select coupled through the minimum select inverter's gate-drain overlap into selb, which
  carries only two gate inputs, and lifted it 50 mV above vdd (1.95004 V at ff). Each selb has an
  8 fF NMOS load now. The worst pair of the switches and load is 1.944 V at ff (extracted switches).

Stale pair list in the overstress deck
  The list of node pairs was first written by hand-run code before the stack-node loads existed,
  so 27 pairs went unchecked. scripts/overstress_pairs.py now writes it from the schematics (``make
  pairs``), and a test fails when the deck differs from the script's output.

Next-stage delay inverters at 2.25 V
  The bottom-plate and DAC delays of the bench's next-stage load were chains of long-channel
  inverters. Their gate-drain capacitance carried each fast input edge onto outputs with almost
  no other load, and a device saw 2.25 V at ff. Each delay is now a minimum-length inverter
  driving a high-resistance poly resistor into a MOS capacitor, then a minimum-length inverter.
  A skewed inverter into a MOS capacitor alone spread the delay about two to one over the
  corners, wider than the 1 to 1.5 ns window, while the poly RC spreads about 1.4 to one. Small
  nodes driven by fast edges (dselb, en, late, gpn, gnn and the NOR stack nodes) carry MOS loads.

Generated devices off their origin
  With one gate pad, the kit's generator centres the cell rather than the device, which then sits
  0.155 um (nfet) or 0.18 um (pfet) from the pad. The switches script compensates.

Overshoot that was not there
  Trapezoidal integration rang on the clock nodes and showed up to 50 mV of overshoot in the
  overstress deck. That deck integrates with gear.

DAC PMOS 7 kOhm at ss
  With its body at vdd the 1.5 um device was weak at 1.25 V. It is 6 um now.

Ladder, comparators and encoder
-------------------------------

Thresholds pulled up to 100 mV towards zero
  Gate charge of the threshold pairs drew the bare ladder taps (up to 3.9 kOhm) down at each
  decision. Each used tap now has 2 pF of MIM to ground.

15 mV offset from the latch
  The NAND latch loaded the two StrongARM outputs differently depending on its state, and after the
  input device moved to the bottom of the stack a 1.4 mV hysteresis remained. Two inverters on each
  side now buffer the latch, and the hysteresis is about 3 uV.

Outer thresholds moved by 20 mV
  A 4 um tail collapsed so fast that its kick through the 50 Ohm input moved the outer thresholds.
  A 1 um tail brings that to about 10 mV, mostly cancelled by the tap kick, and moves the ss
  decision from 1.19 ns to 1.53 ns.

1 mV overdrive decided the wrong way in the decision bench
  With 10 Ohm on the threshold pair and 50 Ohm on the signal pair the kick was unbalanced. The
  bench now drives all four gates through 50 Ohm.

Encoder synthesis without the kit's Liberty
  Yosys scripts expand no environment variables, so the script links the Liberty file into the
  build folder from a shell line first.

Encoder benches
  The self-checking encoder bench first expected a bubble next to the edge of the ones to move the
  edge and any other bubble to vanish. The majority of three moves the edge for a bubble within two
  places of it, up for a one among the zeros and down for a zero among the ones, which is within
  the stage's redundancy, and the reference now says so. On the cell netlist the code first came
  one conversion late, because the bench flipped its bubble 5 ns after the decision and the
  selects had not settled when phi2 rose. The bubble now goes in with the decision, as a
  comparator's would.

Encoder slack printed as zero
  The flow's timing script printed OpenSTA's worst slack, which is in seconds, and the flow bench
  rounded 1.27e-9 to 0.0000 ns at both corners. The script now converts to ns. On the routed
  encoder the worst setup slack is 1.27 ns at the slow corner (comparator output to the code
  register, against the 5.5 ns from the decision to phi2) and 2.2 ns to the selects (signoff sim
  of the flow bench).

Benches
-------

Loop operating point with the outputs at 0.09 V
  Holding the CMFB control node at its end-of-phi1 level opened the common-mode loop at DC, so the
  operating point put the outputs near ground. The control node's DC path now runs from the mean of
  the outputs through a source of vcm minus that level, which is what the charged sense caps do.

Summing nodes 0.2 V off at 85 C
  The off switches leak about 0.2 pA, which moved the summing nodes by 0.2 V across the planned
  1 TOhm DC paths. The paths are 1 GOhm now (below 1 mV of offset, pole near 640 Hz), and the
  operating point runs with gmin at 1e-15 so that gmin does not compete with them.

Loop phase of -67 degrees at the lowest frequency
  With the extracted op-amp, capacitor array and CMFB, the sweep's first point (100 Hz) still lay
  where the 1 GOhm paths shape the feedback, and the margin reader refused its phase as a possible
  swapped sign. The sweeps now start at 1 Hz, below that region.

Phase margin of 27 degrees at ss on the extracted switches
  The loop and noise benches hold each flip-around gate at its transient level through a path to
  the bootstrap capacitor's top plate, named xbootfp.top. In the extracted switches that net is
  xbootfp_top, so the path went nowhere, the flip-around switch sat nearly off in the operating
  point, and its resistance with Cf put a pole near 10 MHz (27 degrees at ss). Each name now gets
  its own path, and both benches withhold their figures unless the flip-around gates are driven.
  The margin at ss is 89 degrees again.

Whole-stage benches past 30-minute time-outs in CI
  On a clean clone with every core busy, the conversion and start-up decks of the extracted stage
  ran past 30 minutes (about 14 minutes of CPU each, at 43% of a core). Their time-outs are 60
  minutes now, and the start-up deck steps at most 1 ns.

Flip-around switch at 150 kOhm in the operating point
  An operating point cannot hold the bootstrap charge. The loop and noise benches give each
  flip-around gate its transient level (0.82 vdd above the residue) behind 100 MOhm, and the loop
  bench prints the gate drive it got.

Decision time of 0 ns from a comparator that never decided
  A failed ngspice measure keeps its old value, so a missing output edge left the worst decision
  time at its starting zero. Found by the bench's test with a stand-in that never switches. Each
  measure now starts from -1, and a miss withholds the figure.

Whole-stage operating point by transient fallback
  The stage's operating point converges only through ngspice's transient fallback, which can leave
  the comparator latches unsettled. Every whole-stage bench starts with warm-up conversions that
  are not judged, and the encoder is held in reset for the first 50 ns.

Code register half in reset
  The whole-stage decks left rst_n floating, so it sat at 0.72 to 0.76 V at ss and half asserted
  the code registers' RESET_B. Code bits rose up to 45 ns late and held-high bits sagged to 1.35 V.
  The conversion deck (and the ramp and reference benches built from it) now drives rst_n low for
  50 ns and then high, through 200 Ohm like the clocks.

Load power counted as the stage's
  The next-stage load drew from the stage's own supply, so its logic showed up in power_mw. The
  load has its own supply now (vddload in benches/supply.inc).

Thresholds moving with the input common mode
  With the input common mode at 0.80 or 0.90 V instead of 0.85 V, the thresholds moved by about
  2 mV per mV at the outer comparators and by 1 mV per mV at the inner ones (tt, no mismatch). The
  four input devices share one tail, so the balance point depends on the difference between the
  input and ladder common modes, and the devices sit near threshold while the decision is made.
  A 4 um tail and 0.15 um input devices changed nothing. The comparator now samples the two taps
  on 62.8 fF capacitors while clk is low and puts the inputs on their bottom plates after it
  rises, so the StrongARM's gates see the input minus the threshold on both sides and the common
  mode drops out. The thresholds now move by less than 0.5 mV between 0.80 and 0.90 V (tt, no
  mismatch), and the worst error over 20 samples is 48.3 mV (ss, 0.90 V).

Comparator latch stack below ground
  With q high and setb falling, the node between the series devices of the output NAND floated at
  ground and the gate edge pushed it to -0.25 V, 2.16 V below q at ff. Swapping the series order
  only moved it to the other transition. 18 fF of MIM on each stack node holds it above -0.05 V.

ref_on below ground
  The sense gate's 8 um PMOS took ref_on as its input, and its drain overlap pulled ref_on 0.22 V
  below ground when sense fell (2.09 V at ff). The sense gate now has its own inverter from ref_onb,
  which also keeps the input switches open until the PMOS tap switches are off.

Comparator bootstrap control below ground
  While the top plate charges the switch gate, the floating bottom plate and the control node dip
  up to 0.16 V below ground, which put 2.03 V across the control pull-up at ff. A PMOS cascode with
  its gate at vss sits in series with the pull-up now. The comparator still reaches 2.008 V at ff
  (bootstrap gate pull-down node, latch outputs), listed on signoff/pending.

Tail below ground when fire fell
  A fast fire fall pushed the tail and the input-pair drains 0.15 V below ground at ff. Only the
  rising edge is timed, so the fire pull-down is 0.42 um now.

Comparator overstress at ff, second attempt
  With the shared phase generator the comparator reached 2.021 V at ff (1.9 V supply), every
  excess a node kicked about 0.1 V past a rail: the bootstrap pull-down node above vdd when onb
  rises (Mgo drain), the latch outputs above vdd when left and right come out of reset ahead of
  them (the output buffers' gates), and the bootstrap capacitor's top plate above vdd. The
  pull-down holder went from 1 to 4 um and the left and right reset devices from 1 to 0.42 um;
  0.42 um on outl and outr as well made the outputs' kick larger (2.016 V), and a 2 um holder gave
  2.004 V. The comparator now reaches 1.997 V at ff (bootstrap charge device, gate to drain), 1.942 V
  at tt and 1.862 V at ss, and the row stays listed. Decision 1.88 ns at ss, thresholds 0.78 mV at
  ss without mismatch.

Outer thresholds moved by a kick load
  8 fF on the bootstrap cascode source, added against its overshoot, was charged from the rising
  switch gate and moved the outer thresholds outward by 1.4 mV at ss, so the outer comparators no
  longer decided a 1 mV overdrive. It was taken out again.

Six phase generators switching together
  Each comparator had its own phase generator, about 50 of its 111 devices, and the six generators
  were identical and switched on the same edges. That made the sub-ADC 666 devices and the
  whole-stage decks slow to expand and to step. One generator now times all six comparators
  (spice/comparator_phases.sp): its output stages are six times wider, so each shared line sees
  the same load per unit of drive, the delay stages keep their sizes, and the hold delay node, which
  now carries the six-times hold driver, has a smaller MIM (53 fF). The late2 inputs of the
  bottom-plate gate keep one comparator's size: at six times, their overlap kicked late2 0.1 V
  below ground at ff. The sub-ADC has about 250 devices fewer. Against the per-comparator generators (signoff sim, schematic, with the reset
  and holder sizes of the next entry): decision 1.88 ns at ss (was 1.95) and 1.08 ns at ff; supply
  4.9 uA per comparator at tt (was 7.5); tap disturbance 1.14 mV at ff (was 1.08); thresholds over
  20 samples 34.8 mV at tt and 34.2 mV with the input common mode at 0.80 and 0.90 V (the
  fixed-seed draws moved with the devices). Before the next entry's change the comparator reached
  2.021 V at ff (was 2.008).

Reference phase too short in the comparator bench
  At ss both tap switches are weak on the 0.8 and 0.9 V taps (11 to 18 ns), and a 30 ns low phase
  left the plates 1.7 mV off. The bench starts from the operating point, which is a settled
  reference phase, and makes one decision.

Shared input against separate inputs in the threshold search
  The thresholds deck bisects the six comparators at once, each on its own 50 Ohm input pair, in
  ten transients instead of sixty. On a shared input the switches close only 0.4 ns before the
  hold and the input has not quite settled, which puts the outer thresholds 0.6 to 1.6 mV further
  from zero than the separate inputs do (two samples, tt and ss). The conversion and ramp benches
  keep the shared input.

Whole-stage decks 1.7 times slower with the sampling comparator
  Its phase generator and bootstraps bring each comparator from 29 to about 110 devices, and the
  conversion deck at tt (extracted core) went from 14 to 25 minutes. KLU in place of Sparse takes about 30% off the
  whole stage's transient (same time points and iterations). The six comparators now share one
  phase generator (see above).

Bisection printing its own range edge
  The threshold search ran over +-80 mV, and a threshold outside that range came out as 79.8 mV.
  The search now covers +-160 mV, and one that ends within a step of its edge prints no figure.

Noise with a fixed 1 pF
  The kT/C term used 1 pF at every corner while the array is 0.87 pF at ff with low capacitors.
  The noise deck now measures Cs,tot on a second copy of the run's own capacitor array.

Whole-stage decks past their time-out
  With the extracted core the conversion deck ran past 15 minutes at tt on a loaded machine. The
  step was limited to 0.2 ns. At 0.5 ns the same six conversions ran 1.5 times faster and the held
  residues agreed to 1 uV (the input at the sampling instant to 7 uV), so the conversion, ramp,
  reference and gain decks now step at most 0.5 ns.

Overstress entries that start at their own index
  The overstress deck's peaks vector was made by vector(N), which holds 0, 1, 2 and so on, so a
  pair line that failed left its index in place, and the first two entries would have read 0 and
  1 V and passed. Every entry now starts at -1, and a deck with any entry still negative prints no
  figure. The comparator's pairs in the kickback deck, hand-listed before, are now written by the
  same generator (scripts/overstress_pairs.py, which now reads MOS lines as well as kit
  subcircuits), 816 pairs over the phase generator and the six comparators. The kickback test that
  dropped a tap checked both figures; it now checks the tap figure, and a new case leaves one node
  out of the saves and checks that the overstress figure is withheld.

CI passing over an open verdict
  The CI script compared the whole verdict line with the bare words, so an open verdict read as a
  failure. It now matches the verdict at the start of the line.

Layout
------

The drawn blocks are built by Magic scripts under layout/ (``make layout``) and checked by their
own configurations in signoff/. The figures below come from those runs on the extracted layout.

Contact cuts written twice
  Neighbouring devices that share a diffusion strip each wrote their own cuts into the GDS, and
  KLayout flagged the overlap. The op-amp's GDS is written from a flattened copy of the cell.

Dummies counted as devices
  LVS drops a dummy only when its gate, source and drain are all one net. Every dummy now has all
  three terminals tied together.

Bias block listed with no layout
  Listing the undrawn bias block beside the op-amp made signoff judge the gain rows as met on the
  schematic only. The op-amp's own bench (benches/opamp_block.sp) now biases it from bench currents
  through kit-device copies of the bias block's reference branches.

Via cuts at metal ends
  Via3 cuts flush with the end of a metal4 fence failed both decks (met4.3, m4.3), and via1 and via2
  at the ends of metal2 straps lacked enclosure. The cuts moved 0.04 um inside and the straps grew.

Unused gate pads
  The generators' unused gate pads (0.29 x 0.23 um) failed the metal1 area rule. They are 0.4 um
  wide now.

Stale cells on a rebuild
  ``load`` read the .mag that the previous run left in build/layout, so a rebuild placed every
  instance twice. Each script now runs ``cellname create`` before ``load``, and a fresh build gives
  the same GDS as a rebuild.

Unequal bottom-plate rows
  The metal1 rows that gather the bottom-plate lines first gave the two sides up to 2 fF different
  ground capacitance, because a row's capacitance depends on its height and on the lines crossing
  it. Positive nets fill the rows from the bottom and negative ones from the top, with vss lines at
  both ends and every line running through all rows. The sides now match within 0.02 fF.

Capacitor unit split in two
  A single 125 fF unit cannot share its centroid with Cf, so no placement of whole units cancels a
  gradient in every ratio. Every capacitor is now made of 62.8 fF half units (5.44 um square) whose
  halves sit point-symmetric about the array centre. The worst extracted ratio error is 0.015%
  (ff).

Layout fault that crashed the script
  The first planted layout fault strapped a Cs unit away from its only segment, which left a net
  with no unit and stopped the script before it wrote a GDS, so the fault run fell back on the old
  GDS and LVS passed. A crash is no catch. The planted slip now moves two Cf half units to the Cs 6
  segment, which builds and fails LVS.

Gain error up by 0.13% on extraction
  The op-amp's inp and outp trunks (and inn and outn) ran 8 um apart on metal3 for about 23 um and
  coupled 0.22 fF per side in the op-amp's extraction. The input is the summing node and the output the residue, so the
  coupling adds to Cf (about 126 fF) and lowers the closed-loop gain by about 0.16%. A vss metal3
  shield between each input trunk and its own side's output trunk removes it from the extraction.
  The switches add no coupling from the residue or the flip-around plates to the summing nodes.

Crossed corners
---------------

Each block's shortest bench ran once at crossings of the process, supply, temperature and passive
corners (``make crossed``, signoff/extra/crossed.toml), outside CI.

Op-amp gain at fs, 1.7 V, 85 C
  opamp_gain printed 65.7 dB at the swing ends and 67.2 dB at mid swing, under the plan's 68 dB, with
  slow PMOS at the low supply and high temperature. srcp sits at 1.40 V, which leaves the PMOS
  sources and cascodes about 0.45 V for both their saturation voltages with the output at 1.25 V.
  A longer vcn diode (L = 3 and 4 um) for a higher vboostn changed nothing. No locked corner covers
  the case, and it stays listed on signoff/pending.

Device voltages at 1.9 V and -20 C
  The overstress deck (added to the crossed runs with the extracted switches) printed 1.958 V at
  ff and 1.976 V at ss with the supply at 1.9 V and -20 C. With 1.9 V on the rails, any edge that
  couples a node 50 mV past a rail exceeds the models' range, and at these crossings the clock
  buffers (xck1, xck2, xbd1), the DAC gate stacks and the load's first delay inverter all do. The
  locked corners hold (1.944 V at ff), and the case is listed on signoff/pending.

Comparator decision at ss with low passives and at fs, 85 C
  The comparator and thresholds benches ran at the seven crossings. The thresholds hold within
  1.4 mV (no mismatch) and the decision takes 1.09 to 1.82 ns where it is measured, but at ss
  with low passives (-20 C, 1.7 V) and at fs, 85 C, 1.7 V the outer comparators carry 1.4 mV of
  systematic outward offset, more than the bench's 1 mV overdrive, so those comparators decide the
  wrong way and the bench prints no decision time. At the locked ss corner the offset is 0.8 mV.
  The case is listed on signoff/pending. With the shared phase generator (signoff sim at the
  seven crossings, outside CI) the offset there is 1.7 mV and the other five crossings decide in
  1.02 to 1.76 ns.

Stage model
-----------

The real-number model (model/stage_model.sv) runs in Icarus. The model bench (benches/model.py)
takes its parameters at the run's corner from the op-amp gain, loop, noise, thresholds and settle
benches and from an AC run of the extracted capacitor array (benches/cap_values.sp). The figures
below come from ``signoff sim`` runs of that bench at tt, ss and ff.

Residue read one conversion late
  The model's bench printed the held residue in the same time step as phi2e's falling edge, before
  the model's own process had updated it, so every residue belonged to the conversion before. The
  bench now prints 1 ns after the edge. SNDR 60.6 dB at tt and agreement with the transistors
  within 0.19 mV followed.

Model bench killed for memory
  The first model bench ran its seven decks at once, four of them whole-stage ramp parts of about
  1.1 GB each. In the clean-clone CI run its three corners started beside the four conversion
  decks and the six ramp decks, and the kernel killed ngspice for memory (23 GB, no swap), so the
  tt and ss runs gave no figure. The bench now runs one deck at a time, the transistor ramp as one
  16-conversion deck, and holds one core and one deck's memory as signoff expects.

CI at 50 minutes with the model bench
  The model bench runs at three corners, about 14 minutes of CPU each, and its row comes early in
  the specification's order, so its runs start with the conversions and the ramp at 12 minutes and
  the ff 1.7 V conversion starts only at 30 minutes. The clean-clone run at 06e58f2 took 50.5
  minutes against 37.7 at f1f4bce. Not mended yet.

Planted faults in series
  With a third planted fault the fault runs shared the cores three ways, and the bias-slip fault's
  three gain runs went two and then one, 8.5 minutes in all. That fault now aims at the gain error
  row at ff and 1.7 V, one run, where it prints 11.3% against 0.4% (signoff sim with the patch).

Planted fault for the model
  The slip tried first drew the vcn diode 15 um wide for 1.5 um. The op-amp's gain fell below
  10 dB at mid swing, but the amplify operating point of the loop and noise benches moved past
  their 20 mV check, so the model bench could not take its GBW and stopped with no figure, which is
  no catch. Widths of 5 to 11 um give 44 to 55 dB at tt, and from 7 um the gain bench's servo no
  longer settles at ff. The fault is not planted yet and stays listed.

Budget model
------------

Model point beyond the current limit at ff
  The first model run spent the whole 1.0 mA at ss and characterised the pair at L = 0.5 um
  (alpha_pi of 0.97 pF/mA). The drawn pair is L = 0.18 um (0.17 pF/mA), and constant-gm bias adds
  80% at ff. The model now fits the drawn lengths and divides the limit by the ff/ss spread.

Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that stands in
the design now. The figures in these notes come from schematic simulations of the block in question,
run while it was being designed, and not from the sign-off run.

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

CI passing over an open verdict
  The CI script compared the whole verdict line with the bare words, so an open verdict read as a
  failure. It now matches the verdict at the start of the line.

Budget model
------------

Model point beyond the current limit at ff
  The first model run spent the whole 1.0 mA at ss and characterised the pair at L = 0.5 um
  (alpha_pi of 0.97 pF/mA). The drawn pair is L = 0.18 um (0.17 pF/mA), and constant-gm bias adds
  80% at ff. The model now fits the drawn lengths and divides the limit by the ff/ss spread.

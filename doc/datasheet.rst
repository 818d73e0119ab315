chronosettle datasheet
======================

chronosettle is the first stage of a 10-bit, 5 MS/s pipelined ADC on SKY130. It samples a
differential input of 1.6 Vpp full scale, resolves it to one of seven levels (a 2.5-bit stage), and
hands the next stage the residue 4 Vin - D Vref, with D from -3 to +3 and Vref = 0.8 V differential.
The 3-bit code goes to the back end registered on phi2. The stage runs from one 1.7 to 1.9 V
supply between -20 and 85 C and draws 1.6 mW at 1.8 V and 5 MS/s.

How it works
------------

During phi1 the bottom plates of the capacitor array (Cf = 250 fF and six 125 fF Cs segments per
side) track the input through bootstrapped switches while the top plates sit at vcmi. The top
plates open on the falling edge of phi1e, which fixes the sample. Six switched-capacitor StrongARM
comparators are clocked just after that edge. Each has sampled its two ladder taps while its clock
was low and then puts the input on the bottom plates of its own 62.8 fF capacitors, so the
comparator sees the input minus its threshold whatever the input common mode is. The encoder
removes single bubbles from their thermometer word and drives the six DAC selects.

During phi2 Cf flips around the op-amp and each Cs segment goes to vrefp or vrefn by its select.
The op-amp is a folded cascode with a PMOS input pair and four gain boosters, and a
switched-capacitor CMFB holds the residue's common mode at vcm. The next stage samples the residue
on the falling edge of its own phase, 2 ns before phi2 opens the switches.

The thresholds sit at +-0.1, +-0.3 and +-0.5 V. Because of the half-level redundancy a threshold
can be off by up to 100 mV (Vref/8) at the input and the residue still stays within the next
stage's range, so comparator offset and aperture error cost no accuracy.

For example, an input of +0.25 V differential lies between the thresholds at +0.1 and +0.3 V. Four
comparators decide high, D = +1, and the residue is 4 x 0.25 - 0.8 = +0.2 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Notes
   * - vdd, vss
     - 1.7 to 1.9 V
     - one supply for the analog blocks and the encoder
   * - vinp, vinn
     - vcm +- 0.4 V
     - input common mode within vcm +- 50 mV
   * - vrefp, vrefn
     - 1.25 V, 0.45 V
     - DAC references and ladder ends; the residue follows Vref as it is at the pins
   * - vcm
     - 0.85 V
     - input and output common mode, CMFB target
   * - vcmi
     - 0.40 V
     - top-plate level, the op-amp's input common mode
   * - phi1, phi1e, phi2
     - 0 / vdd
     - non-overlapping phases, 200 ns period
   * - rst_n
     - 0 / vdd
     - low clears the code register
   * - vresp, vresn
     - vcm +- 0.4 V
     - residue to the next stage
   * - code[2:0]
     - 0 / vdd
     - 0 to 6 (D + 3), registered on the rising edge of phi2

Clocking
--------

.. list-table::
   :header-rows: 1

   * - Event
     - Time (ns)
   * - phi1 and phi1e rise
     - 0
   * - phi1e falls: sampling instant, comparators clocked 0.1 to 0.5 ns later
     - 93
   * - phi1 falls
     - 95
   * - selects valid at the DAC switches
     - before 99
   * - phi2 rises: amplify, code registered
     - 100
   * - the next stage samples the residue (its phi2e falls)
     - 193
   * - phi2 falls
     - 195

The comparator clock is made inside the switches block from phi1e, after the top-plate switch's
driver, so the comparators never decide before the sample is frozen. The encoder's timing was
closed on the routed block against the 5.5 ns from the decision to phi2.

Operating conditions
--------------------

Every figure below holds at three corners: tt (1.8 V, 27 C), ss (1.7 V, -20 C, high resistance
and capacitance) and ff (1.9 V, 85 C, low resistance and capacitance), with the noise at 85 C and
the mismatch rows over fixed-seed samples at tt. The kit's 1.8 V device models hold up to 1.95 V
across any two terminals, and the stage keeps every device of the switches and the next-stage load
within that (1.944 V at ff). The comparators reach 1.997 V at ff, which is listed below as unmet.

Results
-------

Every row below comes from one clean-clone run of the project's CI (``.ci/run``, which runs
``signoff run`` on signoff/chronosettle.toml) at commit 1e5e7e6. Corner names the worst one, with
its supply or sample where the row sets them. Source says what was simulated: the MDAC core's
switches, capacitor array, op-amp and CMFB from their extracted layouts (capacitance only) with the
rest from the schematic, or the real-number model, whose parameters come from block runs of the
extracted core at the same corner. Two rows are not met and stand on signoff/pending with their
figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - Residue settles within 0.1% of a full-scale step (extracted core)
     - at most 80 ns
     - 44.491 ns
     - ss
     - extracted core
   * - Closed-loop residue gain error, untrimmed (extracted core)
     - at most 0.4 %
     - 0.1384 %
     - ff
     - extracted core
   * - Closed-loop residue gain error over the fixed-seed mismatch run, untrimmed
     - at most 0.4 %
     - 0.1492 %
     - tt sample 9
     - extracted core
   * - Amplify-phase differential loop phase margin (extracted core)
     - at least 60 deg
     - 85.02 deg
     - ff
     - extracted core
   * - Input-referred noise, differential, at 85 C: 2kT/Cs plus the amplify-phase op-amp .noise integral (estimate)
     - at most 250 uVrms
     - 177.93 uVrms
     - ff temp=85
     - extracted core
   * - Comparator threshold error over the fixed-seed mismatch run, untrimmed
     - at most 60 mV
     - 34.844 mV
     - tt sample 15
     - schematic
   * - Power at 5 MS/s, all supply and reference pins
     - at most 5.4 mW
     - 1.625 mW
     - tt
     - extracted core
   * - SNDR, 1 MHz tone at -1 dBFS, real-number model with an ideal 8-bit back end
     - at least 56 dB
     - 60.5 dB
     - ff
     - model, parameters from the extracted core
   * - SNDR stretch goal on the model (stretch, gates nothing)
     - at least 59 dB
     - 60.5 dB
     - ff
     - model, parameters from the extracted core
   * - Settling stretch goal (extracted core) (stretch, gates nothing)
     - at most 60 ns
     - 44.491 ns
     - ss
     - extracted core
   * - Slow ramp: conversions whose 3-bit code is wrong beyond the threshold error
     - at most 0
     - 0
     - tt
     - extracted core
   * - Slow ramp: largest residue error against 4 Vin - D Vref
     - at most 6.4 mV
     - 0.393 mV
     - tt
     - extracted core
   * - Largest change of a sampled residue when the simulator tolerances are tightened tenfold
     - at most 0.16 mV
     - 0.028 mV
     - tt
     - extracted core
   * - Whole stage at every corner: conversions whose 3-bit code is wrong beyond the threshold error
     - at most 0
     - 0
     - tt
     - extracted core
   * - Whole stage at every corner: largest residue error against 4 Vin - D Vref
     - at most 6.4 mV
     - 1.105 mV
     - ff
     - extracted core
   * - Amplify-phase common-mode (CMFB) loop phase margin
     - at least 60 deg
     - 79.63 deg
     - tt
     - extracted core
   * - Bias generator and stage start-up after the supply ramp
     - at most 10 us
     - 0.394 us
     - ss
     - extracted core
   * - Largest sampled-residue difference between the model and the transistors on a ramp
     - at most 3 mV
     - 0.419 mV
     - ff
     - model, parameters from the extracted core
   * - Self-checking encoder bench around the model: failed checks
     - at most 0
     - 0
     - none, Icarus or the routed block
     - RTL and cell netlist
   * - Encoder outputs still unknown after reset in Icarus
     - at most 0
     - 0
     - none, Icarus or the routed block
     - RTL and cell netlist
   * - Routing violations after detailed routing
     - at most 0
     - 0
     - none, Icarus or the routed block
     - routed encoder
   * - Worst setup slack at the slow library corner with a 5% derate
     - at least 0 ns
     - 1.2695 ns
     - slow library (1.60 V, 100 C)
     - routed encoder
   * - Worst hold slack at the slow library corner with a 5% derate
     - at least 0 ns
     - 21.355 ns
     - slow library (1.60 V, 100 C)
     - routed encoder
   * - Worst setup slack at the fast library corner with a 5% derate
     - at least 0 ns
     - 3.6966 ns
     - fast library (1.95 V, -40 C)
     - routed encoder
   * - Worst hold slack at the fast library corner with a 5% derate
     - at least 0 ns
     - 20.414 ns
     - fast library (1.95 V, -40 C)
     - routed encoder
   * - Whole stage at ff, 1.7 V, 85 C: wrong codes beyond the threshold error
     - at most 0
     - 0
     - ff vdd=1.7
     - extracted core
   * - Whole stage at ff, 1.7 V, 85 C: largest residue error against 4 Vin - D Vref
     - at most 6.4 mV
     - 1.041 mV
     - ff vdd=1.7
     - extracted core
   * - Residue settling at ff, 1.7 V, 85 C
     - at most 80 ns
     - 14.363 ns
     - ff vdd=1.7
     - extracted core
   * - Closed-loop residue gain error at ff, 1.7 V, 85 C
     - at most 0.4 %
     - 0.1412 %
     - ff vdd=1.7
     - extracted core
   * - Largest |Vgs|, |Vgd| or |Vds| of any device of the switches and the next-stage load over a few conversions, edges included
     - at most 1.95 V
     - 1.9445 V
     - ff
     - extracted switches
   * - Change of the D = +-3 residue error between 10 Ohm and near-zero reference sources
     - at most 0.5 mV
     - 0.02 mV
     - tt
     - extracted core
   * - Ladder tap disturbance while the comparators sample the taps, range-end inputs
     - at most 5 mV
     - 1.145 mV
     - ff
     - schematic
   * - Largest |Vgs|, |Vgd| or |Vds| of any comparator device over a few decisions, range-end inputs, edges included
     - at most 1.95 V
     - 1.9973 V, unmet
     - ff
     - schematic
   * - Input switch: omega R C dR/R at 1 MHz over 0.45 to 1.25 V
     - at most 0.0003
     - 0.00014929
     - ss
     - extracted switches
   * - 1 MHz tone through the transistor sampler: third harmonic below the carrier
     - at least 70 dB
     - 110.38 dB
     - ss
     - extracted core
   * - Lag of the sampled voltage behind the source, 50 Ohm source included
     - at most 2 ns
     - 0.4416 ns
     - ss
     - extracted core
   * - Top plates against vcmi at the sampling instant
     - at most 0.1 mV
     - 0.001 mV
     - tt
     - extracted core
   * - Op-amp DC gain with the outputs at 0.45/1.25 V
     - at least 68 dB
     - 76.943 dB
     - ff
     - extracted op-amp
   * - Op-amp DC gain with the outputs at 0.85 V
     - at least 68 dB
     - 78.59 dB
     - ff
     - extracted op-amp
   * - Op-amp DC gain with the outputs at 1.25/0.45 V
     - at least 68 dB
     - 76.943 dB
     - ff
     - extracted op-amp
   * - Comparator decision for a 1 mV overdrive, worst of the six thresholds and both signs
     - at most 2 ns
     - 1.8831 ns
     - ss
     - schematic
   * - 1 MHz tone: input at the comparator clock against the input at the sampling instant
     - at most 13 mV
     - 6.623 mV
     - ss
     - extracted core
   * - 1 MHz tone segment: largest residue
     - at most 0.8 V
     - 0.3166 V
     - ss
     - extracted core
   * - 1 MHz tone segment: wrong codes beyond the threshold error
     - at most 0
     - 0
     - tt
     - extracted core
   * - Residue held by the next stage against the live residue at 193 ns
     - at most 0.5 mV
     - 0.04 mV
     - ff
     - extracted core
   * - Bias generator alone on a 1 ms supply ramp: every bias line within 1% of a copy that the bench starts
     - at most 10 us
     - 0 us
     - tt
     - schematic
   * - Bias generator alone on a 1 ms supply ramp at 1.7 and 1.9 V, -20 and 85 C: every bias line within 1% of a copy that the bench starts
     - at most 10 us
     - 0 us
     - tt, 1.7 V, -20 C
     - schematic
   * - Bias generator alone, last 0.1 ms of the 0.2 ms after the 1 ms ramp at 1.7 and 1.9 V, -20 and 85 C: highest gate voltage of the start-up pull device
     - at most 0.1 V
     - 0.0106 V
     - ff, 1.9 V, 85 C
     - schematic
   * - Bias generator alone, last 0.1 ms of the 0.2 ms after the 1 ms ramp at 1.7 and 1.9 V, -20 and 85 C: largest peak-to-peak of any bias line
     - at most 1 mV
     - 0 mV
     - tt, 1.7 V, -20 C
     - schematic
   * - Residue common mode against vcm at the end of amplify, worst conversion, over the fixed-seed mismatch run
     - at most 20 mV
     - 22.099 mV, unmet
     - tt sample 5
     - extracted core
   * - Comparator threshold error over the fixed-seed mismatch run with the input common mode at vcm - 50 mV and vcm + 50 mV
     - at most 60 mV
     - 34.219 mV
     - tt incm=0.9 sample 15
     - schematic

Curves
------

The worst amplify step settles at ss, the slowest corner. The step seen at the residue is about
0.87 V, because Cf, the band-limit capacitors and the CMFB absorb most of the charge that the next
stage still holds from its own DAC level.

.. image:: plots/settling_ss.png

The model's spectrum at its worst corner, with the thermal noise of the sampled input and the
op-amp and an ideal 8-bit back end on the residue:

.. image:: plots/model_spectrum.png

The held residue over the slow 64-step ramp at tt, and its error against 4 Vin - D Vref:

.. image:: plots/ramp_residue.png

The drawn capacitor array and op-amp:

.. image:: plots/core_layout.png

The curves are drawn by ``make datasheet`` (scripts/datasheet_plots.py) from the run folders of
the CI run at 06e58f2, and the layout picture by ``make plots`` (layout/plot_core.py).


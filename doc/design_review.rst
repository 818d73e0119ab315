Design review
=============

The plan was read by reviewers who had no part in it and who worked concrete cases by hand. Each
finding below was fixed in the plan before design started, and each names the run or test that now
covers it. A second reading of the plan added findings 14 to 16, a review of the first cut's
netlists and waveforms added findings 17 to 28, the change of comparator added finding 29, the CI
time finding 30 and a start-up run at the top supply and -20 C finding 31.
Where the covering run is not built yet, or the row is not met, the finding stays on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Plain CMOS input switches at ss, 1.7 V, -20 C with the input at 0.85 V: both devices sit near
       threshold, the on-resistance swings by kilohms and a 1 MHz tone distorts near -30 dBc. The same
       dead zone hits a mid-rail DAC switch and the flip-around switch.
     - blocker
     - Bootstrapped input switches. The DAC is six half-unit segments switched only to vrefp or vrefn.
       The flip-around switch and the output short are sized at ss, -20 C.
     - ``switch_r`` (resistance and omega R C dR/R over 0.45 to 1.25 V) and ``sampler`` (HD3 of a
       1 MHz tone through the transistor sampler)
   * - 2
     - The comparators see the input directly while the capacitors lag by their time constant. Ten
       nanoseconds of lag at 4.4 mV/ns is 44 mV, which with the 60 mV threshold error exceeds the
       100 mV redundancy.
     - major
     - Sampling lag below 2 ns at ss. The comparator clock follows the top-plate driver by 0.1 to
       0.5 ns. Aperture error is budgeted at 13 mV.
     - ``conversion`` tone segment (``aperture_error_mv``, ``tone_residue_peak_v``) and ``sampler``
       (``sampling_lag_ns``)
   * - 3
     - The next stage sampling on phi2's falling edge also sees the charge of the flip-around and DAC
       switches opening, 14 to 25 mV on the held residue.
     - major
     - The load samples on phi2e, 2 ns before phi2 falls. The residue figures read that held sample.
     - ``gain`` and ``conversion`` read the held sample; ``conversion`` prints ``held_live_mv``
   * - 4
     - With the op-amp setting vcmi, an NMOS top-plate switch is off at ss or a PMOS pair's level
       reaches 1.0 V at ff.
     - major
     - PMOS input pair, vcmi fixed at 0.40 V by the bench, NMOS top-plate switch counted in the lag.
     - ``sampler`` (``top_plate_error_mv`` at 93 ns)
   * - 5
     - The ladder's 50 uA through a 50 Ohm reference source moves Vref by 2.5 mV, so D = +-3 residues
       miss 4 Vin - D Vref by 15 mV.
     - major
     - 10 Ohm reference sources in the benches. Residue checks use Vref measured at the pins at the
       sampling instant.
     - ``references`` (``reference_source_shift_mv``, the residue error with 10 Ohm against 1 mOhm
       sources at D = +-3)
   * - 6
     - Gain budgeted at mid swing only. At 64 dB on the swing ends A beta is 336, a 0.30% error, and
       the D = +3 chord reaches 0.46%.
     - major
     - A beta of 500 over the whole +-0.4 V single-ended swing, with gain boosting if needed. The
       figure is the worst code chord over its full span.
     - ``gain`` (chord per code) and ``opamp_gain`` (DC gain at 0.45, 0.85 and 1.25 V)
   * - 7
     - The largest amplify step is not 0.8 V: 0.4 V decided as D = +3 ends at -0.8 V from a next stage
       still holding its own DAC level, planned as about 1.3 V.
     - major
     - The settle stimulus is that step. The band-limit capacitors, Cf and the CMFB absorb most of the
       next stage's charge, so the step measured at the residue is 0.86 to 0.87 V, and the model's Vsig
       is half of the 0.866 V measured at ss.
     - ``settle`` with the worst step, printed beside the budget model's prediction
   * - 8
     - A loop break at the flip-around node misses the CMFB loop. In amplify the summing and CMFB
       control nodes have no DC path, so the operating point parks them and any margin looks good.
     - major
     - Break at amp_out/vres with the CMFB sensing vres. Bench-only 1 GOhm DC paths (1 TOhm let the
       off-switch leakage at 85 C move the summing nodes by 0.2 V). The margin is reported only with
       the outputs within 20 mV of vcm.
     - ``loop`` (both margins, ``loop_gain_lowest_db`` and ``loop_gain_10khz_db`` beside the ``gain``
       bench's ``implied_loop_gain_db``)
   * - 9
     - A start-up bench of the bias core alone never shows an SC CMFB starting from empty capacitors,
       and the first conversions of other benches fall inside its transient.
     - major
     - Start-up of the bias and core from a 2 us ramp with clocks (``startup``), and of the bias
       alone on a 1 ms ramp against a copy that the bench starts (``bias_startup``). Every bench has
       its own warm-up.
     - ``startup``, ``bias_startup``, and the planted fault that cuts the start-up branch
   * - 10
     - The ramp as 64 serial conversions plus reruns runs 16 to 22 min on one core.
     - major
     - Four 16-step decks in parallel, and four conversions rerun at tight tolerance.
     - ``ramp`` (wall time in the CI log)
   * - 11
     - Noise taken as inoise_total in amplify reads 295 to 517 uV and fails a 150 uV circuit.
     - major
     - The figure is sqrt(2kT/Cs,tot + onoise_total/16), 1 kHz to 10 GHz, with the 1 GOhm summing-node
       paths of the loop bench.
     - ``noise`` (``noise_fstop_change_pct`` for 3 and 30 GHz), ``tests/test_noise_integration.py``
       (an RC with a known answer) and ``tests/test_post_figures.py``
   * - 12
     - The SNDR budget summed to 59.5 dB instead of 59.3 dB.
     - minor
     - Table corrected.
     - The model's SNDR (not built yet)
   * - 13
     - The settling table was not taken from the performance model, and Vsig was undefined.
     - minor
     - The budget model fills it at ss, with Vsig defined.
     - ``model/budget.py`` and the ``settle`` bench's ``budget_settle_ns``
   * - 14
     - The chord within one code cancels the DAC term, so a segment 2 fF too large (a 12.8 mV step
       error) passes the gain row.
     - major
     - The gain figure is the worse of the chord error and the step between adjacent codes at the same
       input, against Vref.
     - ``gain`` (``step_error_pct``), on the mismatch samples too
   * - 15
     - No corner runs hot at 1.7 V, where constant-gm overdrive is highest and the output cascodes have
       least headroom.
     - major
     - The project's own rows run settle, gain and conversion again at ff, 85 C, low resistors, with
       the supply at 1.7 V, against the same limits.
     - ``settle_ff_1v7``, ``gain_error_ff_1v7``, ``conversion_codes_ff_1v7`` and
       ``conversion_residue_ff_1v7`` in ``signoff/chronosettle.toml``
   * - 16
     - The loop bench's 1 TOhm paths pull the summing nodes to the output level instead of vcmi, which
       starves the PMOS pair and overstates the margin.
     - major
     - A 0.45 V source in series with each 1 GOhm path. Margins are reported only with the summing
       nodes within 20 mV of vcmi too. The noise bench uses the same bias.
     - ``loop`` and ``noise`` (``input_cm_error_mv``, which withholds both figures past 20 mV)
   * - 17
     - The whole-stage decks leave rst_n floating. At ss it sits at 0.72 to 0.76 V, half asserting
       the code registers' reset, so code bits rise up to 45 ns late and held-high bits sag to 1.35 V.
     - major
     - rst_n is driven low for 50 ns and then high through 200 Ohm, in the conversion deck and in the
       ramp and reference benches built from it.
     - ``conversion``, ``ramp`` and ``references`` rows
   * - 18
     - At each track start the bootstrap capacitor's bottom plate and ctl swing below ground before
       the input device ties the plate to the input, which puts up to 2.29 V across bootstrap devices
       at ff (2.04 V at ss), past the 1.95 V to which the kit's 1.8 V models hold.
     - major
     - The bottom plate is released 0.45 to 0.8 ns after the switch clock rises and grounded shortly
       after it falls, from a skewed inverter into a MOS capacitor. The plate pull-down, cascode and
       charge devices are resized, a PMOS holds the cascode's lower node at vdd while tracking, and
       the next-stage bootstrap uses the same scheme.
     - ``bootstrap_overstress`` (``overstress`` deck, every corner)
   * - 19
     - The thresholds follow the input common mode by about 2 mV per mV at the outer comparators, so
       an input 50 mV off vcm moves them by about 100 mV. The threshold search also printed the edge
       of its +-80 mV range as a figure.
     - major
     - A wider tail and shorter input devices changed nothing. The comparator samples the taps on
       two capacitors and puts the inputs on their bottom plates, so the common mode drops out (see
       29). The search covers +-160 mV and prints no figure when it ends at its edge.
     - ``threshold_error_input_cm`` (20 samples at 0.80 and 0.90 V, every corner) and
       ``tests/test_thresholds_bench.py``
   * - 20
     - The settle deck and finding 7 describe a 1.3 V step, but the residue sees 0.86 to 0.87 V, so
       the model's prediction beside the settle figure referred to another step.
     - minor
     - Deck text and finding 7 corrected. The model's Vsig is half of the step measured at ss.
     - ``settle`` (``settle_largest_error_v`` beside ``budget_settle_ns``)
   * - 21
     - The noise figure's kT/C term used 1 pF at every corner, while Cs,tot is 0.87 pF at ff with
       low capacitors.
     - minor
     - The noise deck measures Cs,tot on a copy of the run's own capacitor array.
     - ``noise`` (``cs_total_pf``)
   * - 22
     - The loop bench printed the flip-around gate drive that the bench itself imposes.
     - minor
     - The figure is gone. The bench's 0.82 vdd stays a stated bench assumption.
     - ``loop``
   * - 23
     - On a loaded machine the conversion bench ran past its 15-minute time-out at every corner.
     - major
     - The whole-stage decks step at most 0.5 ns (1.5 times faster, held residues unchanged to 1 uV),
       and every bench's time-out is at least three times its unloaded run time.
     - CI log and the README's table of bench times
   * - 24
     - The figures of the loop, noise, conversion, start-up, sampler, ramp and reference benches had no
       test, the ramp bench fell back on a machine path for the kit, and one deck ran nowhere.
     - major
     - Tests with known answers, both orders and garbled input for every figure. A missing PDK_ROOT
       stops the ramp and reference benches and the device characterisation. The unused bias deck is
       removed.
     - ``tests/test_post_figures.py``, ``tests/test_post.py``, ``tests/test_measure.py``
   * - 25
     - The tap disturbance at the decision and the output common mode under mismatch had budgets but
       no rows.
     - minor
     - Rows for both.
     - ``ladder_kickback`` (every corner) and ``output_cm_mismatch`` (10 samples)
   * - 26
     - The next-stage load drew from the stage's supply, so its logic counted in the power figure.
     - minor
     - The load has its own supply.
     - ``power`` (``conversion``)
   * - 27
     - The overstress deck left the selects floating, so only the n-side DAC NOR gates switched. With
       the selects driven, the DAC NAND stack nodes went 140 mV below ground (2.04 V across a device
       at ff), and the select inverters, NOR stack nodes and the next-stage load's long-channel delay
       inverters (2.25 V) also passed 1.95 V.
     - major
     - MOS loads on the DAC gate stack nodes and on each selb, poly RC delays in the next-stage load,
       and a deck that checks every device of the switches and the load from a generated pair list.
     - ``bootstrap_overstress`` (every corner) and ``tests/test_overstress_pairs.py``
   * - 28
     - The closed-loop gain error rose from 0.026% to 0.15% at tt on extraction. The op-amp's input
       and output trunks on each side coupled 0.22 fF, which adds to Cf.
     - minor
     - A vss shield between each input trunk and its own side's output trunk. The gain error is
       0.068% at tt and 0.138% at ff on the extracted core (clean-clone run at 6376e75).
     - ``gain_error`` on the extracted core
   * - 29
     - The sampling comparator that replaces the four-input StrongARM was reviewed as a change of
       architecture. Cases worked: the inputs are held about 0.85 ns after the comparator clock, so
       the aperture grows; the phase sequence adds to the decision; the input switches close 0.4 ns
       before the hold on a shared 50 Ohm input; its bootstraps and latch swing past the rails; each
       comparator grows from 29 to about 110 devices.
     - major
     - In the clean-clone run at 6376e75 (comparator from the schematic, core extracted): aperture
       error 6.6 mV at ss against 13 mV, decision 1.95 ns at ss against 2 ns, tap disturbance
       1.08 mV at ff. In two-sample schematic runs of the thresholds deck the shared input moves
       the outer thresholds by up to 1.6 mV, within the margin of the threshold row. The
       whole-stage decks run KLU. The comparator still reaches
       2.008 V at ff and stays listed. The six comparators now share one phase generator (row
       30).
     - ``aperture_error``, ``comparator_decision``, ``ladder_kickback``, ``comparator_overstress``
       (every corner)
   * - 30
     - CI ran 59 minutes against 45 on a clean clone. Each comparator carried its own phase generator,
       six identical ones switching together, and the planted start-up fault reran the whole 14 us
       start-up deck at three corners while five cores stood idle.
     - major
     - One phase generator for the six comparators, with output stages six times wider (about 250
       devices fewer; decision 1.88 ns at ss, thresholds 34.8 mV over 20 samples, signoff sim on
       the schematic). The bias alone on the slow ramp is its own short bench, and the fault aims
       at it. The start-up deck steps at most 2 ns. The project's rows are ordered so that their
       longest runs are queued first. The comparator reaches 1.997 V at ff after a second attempt
       and stays listed.
     - ``comparator_decision``, ``threshold_error``, ``ladder_kickback``, ``comparator_overstress``,
       ``bias_startup``, the planted start-up fault, and the CI time in the README
   * - 31
     - At ss, 1.9 V, -20 C the bias start-up stayed partly on and cycled the core at about 150 ns.
     - major
     - The start-up sense is a half-width copy of the core's diode device.
     - ``bias_startup_range``, ``bias_startup_release``, ``bias_line_swing``

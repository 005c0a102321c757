Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it. They worked cases by hand and reported only faults they could show.
Every finding below was accepted, and the design carries its fix. A second
reading of the plan found four more cases, listed after the first table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Rf and Cf inside the core, the OTA output, Cc, Rf, Cf and OUT
       are one net, so a loop probe at OUT opens no loop and reads zero
       loop gain.
     - serious
     - tia_core brings out vo and fb as separate ports. waimon_open keeps
       them apart, and waimon joins them as OUT.
     - loop bench with the project row loop_probe_opens (loop gain at
       10 Hz at least 60 dB), on the extracted core
   * - R2
     - With M1 and M2 on the substrate, the body term costs the stage 6 to
       10 dB of gain and breaks the quadratic closed form.
     - serious
     - M1 and M2 each have their body at their own source, M3 and M4 at
       the tail, as isolated p-wells. The well capacitance is a
       cparasitic at s1, s2 and the tail.
     - ota_gain, and the project row stage1_closed_form, which holds the
       weak-inversion closed form to the sweep of ota_stage1. The planted
       fault with the pair's bodies at VSS misses that row.
   * - R3
     - GBW 0.8 MHz with Cf 5 pF leaves 37 to 50 degrees of phase margin,
       and the s1, s2 pole and zero were missing.
     - serious
     - GBW about 0.35 MHz, Cf 15 pF, stage 1 nodes at 3.5 MHz or more,
       output pole sized on about 12 pF.
     - phase_margin at every corner and three photocurrents, and the
       project row phase_margin_test in the test modes
   * - R4
     - Flicker noise of a short input pair takes the output noise to
       54 to 87 uVrms against 60 uVrms.
     - serious
     - M1 to M4 at 40 um2 or more, bleed sinks in strong inversion, gate
       capacitance carried into the stage 1 poles.
     - noise row, the project row rppd_thermal_noise, which shows that
       the rppd makes thermal noise, and the datasheet's table of noise by
       device from the model bench
   * - R5
     - An open-loop bench that forces inn loads the output with Rf and
       reads stage 2 about 17 dB low.
     - serious
     - ota_dc runs the closed channel. The gain comes from a 1 Hz .ac as
       v(vo) / (v(inp) - v(inn)) at each photocurrent.
     - ota_gain, ota_hysteresis
   * - R6
     - A park switch from PD to VSS leaks up to 6 % of a 5 nA reading at
       85 C in normal mode.
     - moderate
     - The park path is a T whose midpoint is held at VREF in normal mode.
     - the project row leakage_inn (at most 50 pA at fast_hot in each
       mode) and calibration_error_5n
   * - R7
     - An injector whose gate is switched shares charge with the
       reference line and stops the bias for about 6 us.
     - moderate
     - Injector gates stay on the reference line in every mode, and each
       current is steered into inn or into VDD.
     - the project rows mode_settling and mode_bias_shift on the settle
       bench
   * - R8
     - Crossed mode pins, a missing IREF or a wrong IREF give a
       correction that is silently wrong or divides by zero.
     - moderate
     - The correction refuses readings that do not rise from zero to low
       to high, a transimpedance outside 44 to 56 kOhm, and a low-to-high
       ratio away from its nominal, each with its reason.
     - pytest cases in tests/test_correction.py
   * - R9
     - A mirror ratio of 1 from stage 1 needs about 25 pF of Cc.
     - moderate
     - M9, M10 and the NMOS mirror at K = 0.1, Cc about 9 pF (11 pF is
       used).
     - phase_margin and core_area on the drawn core

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - With 20 uA of light and a 20 ms VDD ramp, inn starts far below VREF,
       M2 is off and the stage inverts, so OUT can latch at 0 V.
     - MSU pulls x down while inn is a threshold below VREF and is off in
       normal operation.
     - the project row startup_lit at 20 nA and 20 uA with 10 us and 20 ms
       ramps
   * - 2
     - A closed-loop sweep holds OUT on the unstable branch of a latching
       load, so it reads no hysteresis and a high gain.
     - ota_dc also sweeps waimon_open open loop, compares the inputs at
       equal OUT, and gives no figure when the DC gain has the wrong sign.
     - ota_hysteresis, which found such a latch at slow_cold (design notes,
       "Load latch at slow_cold")
   * - 3
     - Magic cannot extract the isolated-well capacitance, so an extracted
       core loses the s1 and s2 well load and overstates phase margin by
       about 5 degrees.
     - s1, s2 and the tail come out of the drawn core as ports, with
       cparasitic devices from the drawn well area and perimeter attached
       to them in the channel netlist, so every extracted run has them.
     - phase_margin and bandwidth on the extracted core
   * - 4
     - The ratio check centred on 0.0099 with a noise-only window refuses
       good parts whose injectors sit at their error limits.
     - The check is centred on 0.0100, and its window is the injectors'
       3 % together plus reading noise.
     - pytest cases at both ends of the window in tests/test_correction.py

Review of the landed channel
----------------------------

The channel as it first landed, on the schematic with estimated wire loads,
was reviewed in the same way. Every finding below was accepted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - CI took 27 min 47 s on 8 cores with nothing drawn, 217 CPU-minutes
       of benches (ota_dc 101, calibration 71, loop 27), so extraction,
       faults, the model and the logic flow could not fit in 30 minutes.
     - serious
     - ota_dc's sweeps run with itl2 at 200 and 1000 instead of 3000,
       since a failing supply step spent the whole limit before gmin
       stepping. Calibration takes its four normal-mode readings from one
       start-up. The transfer sweep runs with itl2 at 200.
     - the CI time stated in the README for the named run, and the
       per-run times in the design notes ("Bench cost")
   * - R11
     - Figures rested on a start-up transient that could stop ("timestep
       too small") or still be moving, and ota_dc printed a gain from the
       photocurrents that were left.
     - serious
     - Gear integration with reltol 1e-4 and the bench reference on the
       soft start. Every bench destroys old plots and prints a figure only
       where each point's run completed and OUT and x moved less than
       50 uV over 50 us, with every test evaluated.
     - every bench with an operating point; ota_gain and
       calibration_error over 20 seeds at three corners
   * - R12
     - The 100 nA injector matched the reference through a trimmed length,
       so its error followed the kit's length offset: 10.7 % at 5 nA at
       slow_cold after correction.
     - moderate
     - Reference and injectors from one 1u/60u unit in parallel: ten, one
       and a hundred units.
     - calibration_error and calibration_error_5n (1.23 % at slow_cold,
       design notes, "Injectors from one unit")
   * - R13
     - Rf drawn as eight segments is extracted as eight devices with about
       35 Ohm at each contacted end, 50.49 kOhm at typical, while LVS
       merges them.
     - serious
     - Rf is eight segments of 24.055 um in the schematic as well as in
       the layout, sized so that the string with its heads is 50 kOhm.
     - function_typ and function on the extracted core, and the model,
       which walks the extracted string from fb to inn and sums its
       segments (model_agreement)
   * - R14
     - One MIM device may not exceed 5,625 um2 (MIM.g), so Cf and Cc as
       single plates fail the kit's DRC, and Magic's own rules do not
       check it.
     - serious
     - Cf and Cc are two plates each, as repeated instances in the
       schematic too.
     - DRC and LVS of tia_core
   * - R15
     - The rppd's temperature coefficient makes bcs at -40 C and wcs at
       85 C the extremes of the transimpedance, which the locked corners
       do not pair.
     - moderate
     - No design change removes the rppd's spread. The crossings are run
       and recorded, and the Rf heads are sized out (R13).
     - make crossings, recorded in the design notes, "Crossings" (44.67
       to 55.53 kOhm)
   * - R16
     - The injectors scale with IREF, so an IREF error passes one for one
       into every corrected reading, and no check of the correction can
       see it.
     - moderate
     - The datasheet gives the IREF accuracy that calibration needs.
     - datasheet, "Calibration"

Review of the plan for three-point calibration and the log range
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - A 1 nA injector matched to 1 % needs about 27,000 um2, and a line
       through 1 nA and 100 nA reads 20 pA 15 % low at three sigma from the
       injectors alone.
     - serious
     - Log test low injects 10 nA from a second mirror stage of parallel
       units. The 10 nA and 100 nA injectors were sized for at most 0.5 %
       sigma (0.37 % and 0.31 % over 100 seeds at typical, in the cell's
       own check deck).
     - log_calibration_error_nominal (every corner); ``make
       log-calibration-seeds`` (20 seeds, every corner, recorded in
       doc/log_calibration_seeds.md)
   * - R18
     - A PMOS log element with its well on its source follows n, which
       moves over the range, and a high inversion coefficient bends the
       top decade.
     - serious
     - MLG is driven at its source with its gate and well on fixed
       potentials, sized 48u/0.5u for a top decade within 0.5 % of the
       slope below it.
     - log_conformance (3.1 % at typical); ``make mlg-sweep`` in the design
       notes, "Log element"
   * - R19
     - With MLG's well on VDD, OUT follows VDD by about 30 mV per 100 mV,
       and the leakage budget of the linear range does not fit the log
       range.
     - serious
     - The gate takes VREF (now the replica's VGR, R23) and the well a
       reference-derived VW, and the inner switch of every T on inn is an
       NMOS. Log benches switch the sign-off shunt off.
     - log_supply_sensitivity with the planted fault mlg_well_on_vdd;
       leakage_inn_log at fast_hot
   * - R20
     - The Rf T's on-resistance sits outside every block run of the model,
       which then misses by 5 to 10 mV at 20 uA.
     - serious
     - The model takes the closed T from its own block run at each corner
       (``blocks.switch_block``), in series with the segment string.
     - model_agreement
   * - R21
     - A corrected reading at 5 nA carries 24 % of reading noise at one
       sigma, which a DC bench cannot see.
     - moderate
     - The three-point rows are judged at DC over 20 seeds and say so. The
       model records give the error with reading noise.
     - calibration_three_point, calibration_three_point_5n; ``make
       records``, not rerun for this range (datasheet, "Limitations")

Review of the first cut of the log range
----------------------------------------

The review of the first cut found R22 to R26 in the log range as built, and
a second reviewer's hand work on the planned fix added R27 to R31. R32 came
from a later run on the same landing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Log normal with light above the range's top: with MLG saturated, inn
       integrates, and the margin fell below 55 degrees near 120 nA; at
       20 uA the loop oscillated.
     - serious
     - A source resistor Rs of 66 Rf segments (410 kOhm) between fb and
       MLG's source. Cf stays on rb: on inn it stopped the linear
       start-ups at 20 uA (design notes, "The log loop above the range's
       top").
     - log_phase_margin at 20 pA, 1 nA, 100 nA and 1 uA,
       log_loop_probe_opens, log_overload_recovery and log_overload_ripple:
       typical in CI, slow_cold and fast_hot in ``make log-corners``
   * - R23
     - Calibrated at 27 C and read at another temperature, 10 nA read as
       about 0.07 nA at 85 C.
     - serious
     - A replica MLGR from VX with Iref sets MLG's gate; the correction
       takes the die temperature or a field pair of log test readings.
     - log_drift, log_drift_field
   * - R24
     - The log benches' .dc ramps of VDD stopped at slow_cold and fast_hot.
     - serious
     - Start-up at the corner's supply, then a staircase of light (design
       notes, "A DC method for the log range"), with holds that follow C
       (UT / I + Rs) on the new core. ota_dc keeps its 10 GOhm shunt; that
       part of the fix is open.
     - log_out_low, log_out_high, log_conformance, log_supply_sensitivity
       and log_calibration_error_nominal at every corner; ota_dc_shunt
       (signoff/pending)
   * - R25
     - Log normal at fast_hot: 10.45 pA of net leakage against 10 pA.
     - serious
     - Not in: NMOS switches alone on PD and pd_mid read 4.20 pA but
       stopped the linear transfer bench's supply ramp (design notes,
       "Leakage in the log range").
     - leakage_inn_log, open at 10.48 pA (signoff/pending)
   * - R26
     - A falling step in the log range settles by slew, far longer than the
       rows hold.
     - moderate
     - Recorded by ``make log-falling-step`` at every corner and stated in
       the datasheet.
     - doc/log_falling_step.md
   * - R27
     - The single-pole bound for Rs Clog left out the OTA's excess phase.
     - serious
     - Rs Clog of 3.69 us at typical; 3.0 us at fast_hot with rppd and
       cmim at bcs.
     - log_phase_margin at 1 uA, on the extracted core (59.3 degrees at
       fast_hot in the CI run of cc12a9d)
   * - R28
     - Fixed offsets scaled by T / T_cal, and the replica's drain-induced
       barrier lowering.
     - serious
     - The correction keeps C = a_cal - VREF + b_cal log10(Iref,nom) as
       one fixed voltage and scales only b(T). MLGR's gate is tied to its
       drain, and its DIBL term is left in the drift budget (design notes,
       "Intercept from a replica").
     - log_drift; tests/test_correction.py
   * - R29
     - V0 and Iref from IREF tie the log reading to the tester's IREF.
     - serious
     - A V-to-I converter in the bias cell makes I0 = VREF / R1; VX = VREF
       + I0 R0 and Iref = I0 / 100 follow VREF, and a sink from VREF
       returns I0.
     - log_iref_sensitivity; vtoi_phase_margin, vtoi_startup and the
       converter's supply rows (typical in CI, the other corners in ``make
       log-corners``)
   * - R30
     - Rs from the measured Rf carries the T's share and the injector's
       error.
     - serious
     - Rs = (66 / 8)(Rf - R_T), with R_T from the switch's block run at
       typical (285 Ohm). The injector's share stays in the log budget; the
       20-seed log calibration runs outside CI.
     - log_calibration_error_nominal; log_calibration_error
       (signoff/pending, make log-calibration-seeds)
   * - R31
     - The correction needs the die temperature to about 1 K.
     - serious
     - correct_log also takes a later field pair of log test readings,
       whose difference gives b(T) and so T / T_cal. The datasheet states
       both uses and the temperature accuracy needed.
     - log_drift_field; tests/test_correction.py; datasheet
   * - R32
     - The linear benches' start-up transient stopped at three of ten corner
       crossings with worst-case passives.
     - serious
     - Not in. The crossings of ``make crossings`` were not rerun on this
       channel.
     - open (signoff/pending, linear_startup_crossings)

Review of the drawn core and the model
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Finding
     - Repair
     - Covered by
   * - An abstol of 1 pA is a Newton tolerance of 5 % of 20 pA.
     - Log benches, the leakage bench and the loop and range-settle runs
       with LOG high run at abstol 1e-15 and reltol 1e-6. The log transfer
       bench runs again at tenfold tighter tolerances and gives no figure
       if OUT moves by more than 20 uV; every other log bench takes a tight
       parameter for ``make tolerance-check``.
     - ``make tolerance-check``, which now holds the log transfer's tighter
       staircase too and whose earlier runs are in the design notes ("A DC
       method for the log range"); not run on this channel; the leakage
       bench's tight run stops (signoff/pending)
   * - calibrate() refused a good part calibrated with IREF 2 % high.
     - The transimpedance window is widened by the 2 % IREF tolerance of
       the datasheet, to 43.12 to 57.12 kOhm.
     - tests/test_correction.py, both sides of the window
   * - The 100 us calibration wait came from the 1 mV settling, which is
       20 nA at 50 kOhm.
     - The settle bench also reports the time to 10 uV after each mode
       change, and the datasheet's wait is taken from it.
     - the reported row mode_settling_10uv
   * - The model records drew the two injector errors independently.
     - Offset and both injector errors are drawn jointly from the seed
       runs' covariance, and every Newton draw must converge.
     - tests/test_model.py
   * - The OTA fit used the agreement currents themselves.
     - The fit takes 10 nA to 22 uA apart from 20 nA, 2 uA and 20 uA,
       refuses a slope of the wrong sign, and names the offset
       input-referred.
     - model_agreement; tests/test_model.py
   * - settle_time returned the first sample for a record with no
       start-up.
     - Such a record is refused with a reason.
     - tests/test_measure.py
   * - Several tests could not fail.
     - Each asserts a known answer tight enough to catch a factor of 2 or a
       swapped sign.
     - tests/test_model.py, tests/test_correction.py,
       tests/test_measure.py
   * - Two ngspice runners with different rules.
     - The decoder's transistor check runs through waimon.spice.run, and
       the physical constants and test currents live in waimon/constants.py.
     - tests/test_logic.py
   * - The README's range and results overstated the 5 nA figure.
     - The README states that 3 % holds from 200 nA to 20 uA and that the
       5 nA figure is from nominal devices.
     - README

Design review
=============

Rows DR1 to DR11 are the cases of the design review of the architecture, made before any design work. Cases 1
to 4 were filed later from a reading of the plan and the specification, with nothing simulated. Cases 5 to 11
came from running the ``piqrit`` command on bad input and interrupting its runs. Rows DR12 to DR18 are the
cases of the review of the changed plan, rows DR19 to DR25 those of the review of its changed section Kit and
corners, and rows DR26 to DR30 those of the review of the time step for each transient. Cases 12 to 16 came
from running the first cells at the edges of their tables with the project's own benches, and cases 17 and 18
from driving the written libraries at their limits in OpenSTA. Cases 19 to 28 came from a second review of
the runner at commit 85a7927, which ran ``piqrit characterize`` concurrently, under signals and on full and
read-only file systems, case 29 from running the written tables between their grid points, case 30
from a path through a driver cell, case 31 from timing a write of 0 on the node that finishes it, and case
32 from running the left-out tables' worst points again. Each row gives the failing case, its severity, the
fix taken into the plan, and the test or run that covers it. Where the part is not built yet, the row names its entry in
signoff/pending instead, and the rule stands in that entry's reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test, run or pending row
   * - DR1
     - storage_6t at sensor_coldstart struck near Qcrit sits at its metastable point for tens of
       nanoseconds, so a decision at a fixed early time is undecided in about a third of bisections.
     - high
     - each strike is decided by the sign of v(node) minus v(complement) at the end of a per-corner
       window, and a difference under 2 % of VDD ends the bisection at that charge
     - not built: ``piqrit:qcrit``
   * - DR2
     - the 4-sigma quantile lies about 1.8 sigma beyond every simulated instance, so a held-back check
       cannot see the surrogate's error there
     - high
     - the most probable shift vector and the 4 nearest draws are played back with ``alter`` of delvto
     - not built: ``piqrit:qcrit``
   * - DR3
     - pairs against the centre row share one device per column, and their chi-squared interval covered
       the true sigma only about half the time
     - high
     - chi-squared limits only from disjoint neighbour pairs; the centre pairings carry no limits
     - not built: ``piqrit:variability``
   * - DR4
     - a setup bisection probes a failing offset, Q never changes, and a rule that stops on a missing
       crossing stops every sequential cell at its first failing probe
     - high
     - inside a bisection a missing crossing or more than 10 % push-out is a failing probe; only the
       relaxed reference probe without a crossing stops the cell
     - the CI sample writes sky130_fd_sc_hd__dlxtp_1 with setup, hold and min_pulse_width tables at
       sensor_sleep and tt_025C_1v80, tg_latch and storage_6t with the same tables and keeper_latch with
       the min_pulse_width of S and of R at sensor_sleep
   * - DR5
     - every shipped header gives ``process : 1.0``, so the model section cannot come from it
     - medium
     - the process comes from the operating_conditions prefix, checked against the library name, and
       1.0 stays as nom_process
     - tests/test_kit.py: ``test_every_shipped_header_reads`` and ``test_bad_header_fails`` with the
       name nokit_025C_1v80 and a mismatched name
   * - DR6
     - the nfet_01v8 mismatch carries a geometry factor (4.15 at 0.42/0.15) that pfet_01v8 lacks, so
       one rule for both misjudges one of them
     - medium
     - the expected sigma comes from each device type's own delvto expression, and AVT is compared with
       the kit for pfet_01v8 only
     - not built: ``piqrit:variability``
   * - DR7
     - raising delvto by 30 mV moves the pfet_01v8 threshold magnitude by -27.4 mV
     - medium
     - delvto and the extracted shift are compared by a fitted slope and residual for each type
     - not built: ``piqrit:variability``
   * - DR8
     - files holding several cells cannot equal a CI rebuild of a sample of cells
     - medium
     - one library per cell and corner, and ``[[rebuilt]]`` names exactly the sample's files
     - signoff's rebuilt check in ``make test``
   * - DR9
     - 7 by 7 constraint tables cost three to four times the plan's transient budget
     - medium
     - 3 by 3 constraint tables, one job per constraint table
     - transients and minutes for each cell and corner in the closing note of the first
       characterization issue
   * - DR10
     - CI had no budget, and the pull-down fault would rerun every cell-corner
     - medium
     - a CI budget table, and one fresh storage_6t Qcrit deck for the pull-down fault
     - CI step times in the closing note of each issue that changes CI; the fault is pending
       (``piqrit:fault:*``)
   * - DR11
     - 200 bootstrap resamples move the band edges by about 15 % with the seed
     - low
     - 1000 resamples in the main job, 200 in CI, each edge printed with its Monte Carlo spread
     - not built: ``piqrit:qcrit``
   * - DR12
     - an energy window that closes when the supply current is back at its static value never closes.
       After A falls, clock_buffer at tt_025C_1v80 settles at 427 pA against 215 pA before the edge, and
       dlxtp_1 at sensor_sleep needs about 100 us to reach its static 8.4 pA
     - high
     - a window closes when its first half gives the energy of the whole within ``WINDOW_SETTLED``, in at
       most ``RETRIES`` runs; the leakage of the state before the edge is subtracted up to the input's
       midpoint and that of the state after it beyond, both from the cell's leakage table
     - tests/test_energy.py: ``test_heavy_load_energy_matches_a_long_window`` (dlxtp_1 D to Q at
       sensor_sleep, 0.1602 pF, against a run with four times the settled wait),
       ``test_leakage_before_and_after_the_midpoint``
   * - DR13
     - the general sentence "a probe whose output never reaches its new value fails" contradicts hold and
       removal, which pass exactly when the output keeps its old value
     - medium
     - the Constraint probes section of the reference manual states each constraint's pass rule once, in
       one table, and the general sentence is gone
     - tests/test_latch_rules.py and tests/test_constraints.py; removal is not built
       (``piqrit:cell:sky130_fd_sc_hd__dfrtp_1``)
   * - DR14
     - subtracting C VDD times the output's change on a falling output adds C VDD\ :sup:`2` to
       fall_power (0.168 pJ against 0.008 pJ at dlxtp_1, sensor_sleep, 0.1602 pF)
     - medium
     - the load's share is subtracted on rising outputs only
     - tests/test_energy.py: ``test_load_share_on_rising_output_only``, and the falling edge of
       ``test_heavy_load_energy_matches_a_long_window``
   * - DR15
     - writing libraries only when every job of the run succeeds loses every good cell-corner of
       ``make library`` to one stopped table
     - medium
     - each cell-corner library is written whole when all of its own jobs succeed, and the run exits
       non-zero with the list of what stopped
     - tests/test_run_safety.py: ``test_stopped_cell_corner_keeps_its_earlier_library``
   * - DR16
     - the timed-path note set a 5 % trigger that the probe had already crossed (5.2 %), and signoff's
       ``[models] waveform`` holds one shape for every corner of a configuration
     - medium
     - the bound stays the specification's 10 %; the timed-path study measures the bias at each corner
       and moves the benches to a measured driver waveform where a whole path lies beyond 5 %, with a
       signoff configuration for each group of corners whose shapes agree
     - not built: ``piqrit:mapping``
   * - DR17
     - the ss_n40C_1v28 Qcrit window of 10 ns broke the plan's own rule of twice the slower cell's swing
       time (5.4 ns)
     - low
     - 11 ns in the corner file and in the locked limits file
     - tests/test_corners.py: ``test_corner_file_equals_lock``, and the lock check of ``signoff run``
   * - DR18
     - found by measurement at the review: the kit median at ff_n40C_1v95 cannot pass on the combined model
       set that signoff re-simulates, because the kit's ff tables follow the older set in libs.tech/ngspice
     - high
     - libraries stay on the combined set; a shipped corner whose combined median misses while its
       older-set median is within 10 % is taken as unlike the kit and held by the older-set median, and
       any other corner that misses is left out and listed with its medians
     - ``signoff run`` at commit 270ff96: ff_n40C_1v95 18.71 % combined and 5.45 % older, ss_n40C_1v28
       10.90 % and 17.18 %; the locked limits file now declares ff_n40C_1v95 unlike the kit, and the
       medians are held by ``piqrit anchors`` (DR21, DR22)
   * - DR19
     - once the locked file declares ff_n40C_1v95 unlike the kit, every configuration that includes it
       inherits the declaration, so the older set's reference check compares nothing at ff and the run
       fails as one that judges nothing
     - high
     - the project's two kit configurations do not include the locked file, declare the shipped corners
       with the locked values, and run with ``--only reference`` (the older one with ``rebuilt`` too)
     - tests/test_anchors.py: ``test_own_kit_configurations_declare_the_locked_corners``,
       ``test_older_figure_missing_fails``; ``make kit`` in CI
   * - DR20
     - committed older-set libraries were never rebuilt nor simulated again, so a stale one, or one that
       never came from piqrit, would pass the older-set gate
     - medium
     - ``make library`` writes every older-set library into liberty/older, the older configuration has
       ``[[rebuilt]]`` for dlxtp_1's, and ``piqrit replay`` runs one point of every older-set delay and
       transition table in ngspice on the older set, within 5 % or 2 ps
     - tests/test_replay.py: ``test_older_set_library_and_a_scaled_copy``,
       ``test_scaled_delay_table_fails_and_is_named``; ``make replay`` in CI
   * - DR21
     - with ff declared unlike the kit, nothing compared the written ff libraries with the kit, so a
       flip-flop anchor 25 % off on the combined set would be written, and the ff histogram had no source
     - medium
     - the kit configuration reads the written libraries of every anchor at the three shipped corners, and
       each anchor's median at ff is held to one widened bound (``FF_WIDENED_PCT``) whose measured reason
       is the older-set median
     - tests/test_anchors.py: ``test_widened_ff_bound_just_inside_and_just_past``,
       ``test_widened_figure_is_not_the_older_sets``; reports/kit_error_ff_n40C_1v95.md
   * - DR22
     - signoff's reference gate pools every anchor of a corner, so one anchor at 10.9 % beside two at 8 %
       passes at about 8 % and stays in the written library
     - medium
     - ``piqrit anchors`` takes each anchor's median from the reference CSVs and fails above its bound; an
       anchor that misses is left out by name
     - tests/test_anchors.py: ``test_anchor_just_past_hides_under_pooled_median``,
       ``test_anchor_miss_found_in_either_order``, ``test_missing_csv_fails``, ``test_garbled_csv_fails``
   * - DR23
     - the CI budget table left out measured steps (the older-set rebuild, set-up and the unit tests) and
       took a transient at sensor_sleep as cheaper than measured
     - low
     - the table holds every measured step, both kit configurations included
     - the CI budget in the reference manual's chapter Characterization, measured at each change of CI
   * - DR24
     - a dlxtp_1 hold probe at sensor_sleep at 183.6 ps kept Q inside the 2 % band with little drift for
       5.25 ns after the close and passed, yet Q reached the new value 84 ns later (73 ns in the runs made
       here)
     - medium
     - a constraint probe is decided only once the latch's own storage pair has resolved beyond
       ``PAIR_RESOLVED`` of VDD and agrees with its output
     - tests/test_latch_rules.py: ``test_hold_fall_on_a_flipping_pair_fails`` (183.6 ps at 11.81 by
       11.81 ns) and ``test_hold_fall_on_a_metastable_pair_fails`` (-359.4 ps at 0.03 by 0.5956 ns), both
       at sensor_sleep on the extracted dlxtp_1
   * - DR25
     - the kit's ss_n40C_1v28 tables match neither model set, and no single change of set, process section,
       supply, temperature or netlist reproduces them
     - medium
     - the anchor is left out at that corner by name, the corner stays for every other cell, and a drift
       study across the kit's ss_n40C files gives the measured reason, never a gate
     - reports/kit_drift_ss.md (``piqrit drift``) and the row
       ``piqrit_sky130:liberty:sky130_fd_sc_hd__dlxtp_1/ss_n40C_1v28/present`` in signoff/pending
   * - DR26
     - constraint and pulse-width points measure no output transition, so the second point of dlxtp_1's
       setup_rise table at sensor_sleep has no neighbour to take its step from, and a fall back to the
       corner step saves nothing on 5.18 M of dlxtp_1's 9.37 M steps; a neighbour's transition can also be
       too long when a table is walked toward smaller loads
     - high
     - an arc point guesses its output edge from the points of its table already measured, and a run
       whose measured edges ask for a shorter step is run once more at that step; a constraint or
       pulse-width point runs its relaxed reference at the step of the point before (a table's first point
       at the corner's step) and again where its own output edge asks for a shorter step, or at a first
       point for a longer one, and its probes take the reference's step
     - tests/test_step.py: ``test_switch_cell_guess_too_long_is_run_again``,
       ``test_guess_that_was_too_long_is_run_again_at_the_measured_step``,
       ``test_first_probe_point_runs_its_reference_again_at_the_longer_step``,
       ``test_probe_guess_that_was_too_long_is_run_again_shorter``; tests/test_constraints.py:
       ``test_switch_latch_probe_step_follows_the_relaxed_output_edge``; the step study
   * - DR27
     - a bracket started from the neighbour's result on a 3 by 3 constraint table took 16 to 18 probes
       against 12 cold (dlxtp_1 setup_rise at sensor_sleep, neighbouring results 99 to 241 resolutions
       apart), and a wait inherited from a probe that needed a 168 ns tail doubles the hold_rise table's
       simulated time
     - high
     - bisections start cold, and constraint and pulse probes start every tail from the corner's wait;
       only arc and input-power points start from the neighbour's wait; the relaxed run is reused where
       the bisection asks for the same transient
     - tests/test_constraints.py: ``test_setup_passing_end_reuses_the_relaxed_run``,
       ``test_pulse_passing_end_reuses_the_relaxed_run``; ``make bench`` transients per table kind
   * - DR28
     - the closing enable and the data edges at the fastest slew sit in 20 of 36 constraint points, every
       pulse-width probe and every GATE to Q run, so a rule over all input ramps keeps the corner step
       there and saves little
     - medium
     - the steep edges that only set the state of a GATE to Q run, the closing enable of a constraint
       probe and the steep data edge of a pulse-width probe are carried by ngspice's breakpoints and do not
       set the step; the timed data or enable ramp and the relaxed run's output edge do
     - the step study's constraint part, which runs both ends of every final bracket again at a tenth of
       the corner's step and bisects a point decided otherwise again at both steps; the CI sample's step
       count
   * - DR29
     - an input-power run switches no output, so its step follows the slow ramp alone: dlxtp_1, GATE when
       D&Q, sensor_sleep, slew 11.81 ns gave rise_power 2.97516 fJ at 4 ps and 3.09915 fJ at 1.64 ns
     - high
     - the charge drawn from the supply and from each input is integrated inside ngspice
       (``CHARGE_SCALE`` in piqrit/characterize/testbench.py) instead of by a trapezoid over the sampled
       current, which read clock_buffer's rise_power at sensor_sleep and the slowest point 2.4 % low at a
       716 ps step (a probe run on an uncommitted tree over commit 2720bfa); input-power runs then take the step of their ramp, and every energy is held within 1 %
       of a tenth of the corner's step at the slowest slew
     - tests/test_energy.py: ``test_integrated_supply_charge_starts_at_zero_and_agrees_with_the_sampled_current``,
       ``test_integrated_supply_energy_holds_at_a_long_step``; the step study's arc and input-power parts
   * - DR30
     - a probe deck replayed alone has no neighbour, so it runs at the corner's step and wait and can reach
       another verdict than the failing run
     - low
     - the probe deck repeats the last transient with the step and tail that the run used, and each job's
       result.json records the step of every point and the wait of every arc and input-power point
     - tests/test_step.py: ``test_replayed_probe_deck_gives_the_same_figures``
   * - 1
     - a latch hold probe in which D rises, Q follows, and D falls back before GATE closes passes a rule
       that only asks whether Q reached a new value, and a removal probe that correctly keeps Q reset
       fails it
     - high
     - the pass rule is set for each constraint: latch setup measures D-to-Q push-out and needs the new
       value held after GATE closes, hold needs the old value held with Q never further than
       ``HOLD_EXCURSION`` of VDD from it, pulse width needs the new value loaded, and removal will need Q
       to stay reset
     - tests/test_latch_rules.py runs the case on dlxtp_1 at tt_025C_1v80 (D falling 200 ps before
       GATE closes fails hold, and D arriving 1 ns before the close on a long-open GATE passes setup);
       tests/test_constraints.py holds the push-out, excursion and decision limits; removal on dfrtp_1
       is pending (``piqrit:cell:sky130_fd_sc_hd__dfrtp_1``)
   * - 2
     - the 40 ns Qcrit window at sensor_coldstart is shorter than the latch's 50 ns time constant, so a
       mismatched instance that recovers is recorded as a flip
     - high
     - a strike is decided only once it has resolved, when v(node) minus v(complement) exceeds 80 % of VDD
       in magnitude; an unresolved strike runs on for another window at most three times. The windows
       (20 ns at sensor_sleep, 11 ns at ss_n40C_1v28, 60 ns at sensor_coldstart) stand in the locked
       limits file and in corners/sky130.toml
     - tests/test_corners.py holds the corner file equal to the lock; the resolve rule is not built:
       ``piqrit:qcrit``
   * - 3
     - storage_6t setup and WL pulse width measured with light outputs fail a write into the permitted
       10 fF sense load
     - medium
     - setup and minimum WL width with ``SENSE_LOAD_PF`` (10 fF) on Q and Q_N, hold unloaded,
       max_capacitance ``SENSE_LOAD_PF``, and a load index that stops there
     - tests/test_storage_cell.py (the ideal-switch 6T case), tests/test_sense_load.py (a second
       simulation of setup, hold and the WL pulse width at these loads), tests/test_storage_write.py
       (``test_storage_probes_take_the_sense_load_or_none``) and tests/test_cells.py (a load index past
       10 fF is refused); signoff probes these constraints at 0.5 fF, so its findings stand on the
       pending list as ``tool:`` rows
   * - 4
     - the storage_6t view times BL only, so a late BL_N passes OpenSTA while the write fails
     - medium
     - setup, hold and delay arcs for BL_N as well as BL, each timed with the pair switching together as
       signoff drives a legal pair; the other bit line settled first gives a write about 40 % faster,
       outside signoff's 5 %, so the joint write bounds a skewed pair from above
     - signoff's arcs check on every BL_N arc at every corner, tests/test_liberty_golden.py
       (``test_storage_cell_writes_its_own_load_index_and_both_bit_lines``) and
       tests/test_storage_write.py (``test_bit_line_settled_first_gives_a_faster_write``)
   * - 5
     - two runs of clock_buffer at sensor_burst started together shared build/runs/CELL/CORNER/TABLE
       whatever ``--out`` said, and one exited 0 with a wrong library (cell_rise 0.1615 ns instead of
       0.1138 ns); a repeated ``--corner`` started two jobs in one folder
     - high
     - every run makes a run folder of its own, repeated names are merged, and the run summary is written
       beside the libraries of that run
     - tests/test_run_safety.py: ``test_concurrent_runs_equal_a_lone_run`` (two concurrent runs at
       sensor_sleep, one with repeated names, each byte-identical to a lone run); it fails on a copy whose
       runs share one folder
   * - 6
     - Ctrl-C still started the queued jobs, SIGINT to the main process ran them all and discarded them,
       and after SIGKILL or SIGTERM a surviving worker started a queued job
     - medium
     - SIGINT and SIGTERM cancel the queue, kill every running job's process group and exit with 128 plus
       the signal number; each job and each ngspice process is killed by the kernel when its parent dies
     - tests/test_run_safety.py: ``test_interrupt_ends_every_process_and_starts_no_job`` for SIGINT,
       SIGTERM and SIGKILL, counting job folders and tagged processes; tests/test_pool.py
   * - 7
     - a plain file in ``--out`` where a corner folder belongs was found only after the whole simulation,
       after the first corner's library had been replaced, and the run ended in a traceback
     - medium
     - ``--out`` is checked before simulating; each cell-corner library is written to a temporary file
       and renamed once all of its own jobs succeed; a run with a stopped cell-corner writes the others and
       exits 1 with the list
     - tests/test_run_safety.py: ``test_file_where_a_corner_folder_belongs_stops_before_simulating``,
       ``test_folder_where_a_library_belongs_stops_before_simulating``,
       ``test_stopped_cell_corner_keeps_its_earlier_library``
   * - 8
     - vdd of nan, -1 or 0, a temperature or time step of nan and nan in a slew list were accepted, and
       ``temp = "hot"`` ended in a traceback
     - medium
     - every number of a corner file must be finite and numeric, and vdd positive; the message names the
       file, corner, key and value; ``piqrit characterize`` prints the temperature flag, and the Liberty
       header names the corner file
     - tests/test_corners.py: ``test_bad_corner_value_is_refused``,
       ``test_corner_value_just_past_limit_is_refused``, ``test_corner_value_just_inside_limit_is_accepted``;
       tests/test_run_safety.py: ``test_characterize_prints_the_temperature_flag``
   * - 9
     - the TOML port order was never compared with the ``.subckt`` line, so with VPB and VNB swapped the
       leakage job ran at the wrong bulk bias; an unknown ``side`` pin was ignored and ``leakage = []``
       crashed the writer after the whole simulation
     - medium
     - the port order is compared by name before simulating, and side pins, side levels and leakage states
       are checked when the description is read
     - tests/test_cells.py: ``test_swapped_bulk_ports_are_refused``, ``test_unknown_side_pin_is_refused``,
       ``test_empty_leakage_is_refused`` and their neighbours
   * - 10
     - a settle or measurement failure named the cell, corner and table but not the run folder, and left
       nothing to replay
     - low
     - every failure names its job folder and leaves probe.sp there, which ``ngspice probe.sp`` replays
     - tests/test_run_safety.py: ``test_stopped_cell_corner_keeps_its_earlier_library`` replays the probe
       of a stuck cell and compares its waveform with the judged one; tests/test_spice.py:
       ``test_probe_deck_replays_the_last_transient``
   * - 11
     - ``piqrit pending --help`` read ``--help`` as a file name, and ``piqrit --help`` printed no options
     - low
     - every subcommand parses its options with a help text, and ``piqrit --help`` lists the subcommands
     - tests/test_run_safety.py: ``test_top_level_help_lists_commands``,
       ``test_each_command_prints_its_options``, ``test_pending_does_not_read_help_as_a_file``
   * - 12
     - at the fastest slew and 0.1602 pF the written internal energy was negative (dlxtp_1 D to Q at
       sensor_sleep -0.00560 and -0.00133 pJ, GATE to Q rise -0.00242 pJ) or low (clock_buffer at
       tt_025C_1v80 0.009712 and 0.01429 pJ against 0.01167 and 0.01585 pJ with both window ends
       settled), because the current at the window's end, still the load's tail, was taken as leakage
       and the full load C VDD\ :sup:`2` was subtracted
     - high
     - windows close by the energy itself, leakage comes from the leakage table on either side of the
       input's midpoint, and the load's share is C VDD times the output's rise
     - tests/test_energy.py: ``test_heavy_load_energy_matches_a_long_window`` at the three points, and
       ``test_slow_rc_tail_against_hand_calculation`` on tests/cases/tail_cell.spice (C VDD\ :sup:`2` of
       a 20 fF branch behind 50 kOhm)
   * - 13
     - a hold probe at sensor_sleep was judged one wait after the close, with Q at 0.071 V and still
       rising toward the new value, so hold_rise[0][0] of dlxtp_1 was written as -2287.7 ps; at
       tt_025C_1v80 the rule accepted a 42 % excursion of Q
     - high
     - a probe is decided only once Q lies within ``SETTLED`` of a rail and moves by no more than
       ``DRIFT`` over the second half of its tail, run on with the tail doubled in at most ``RETRIES``
       runs, and a probe still undecided fails; hold also fails when Q moves further than
       ``HOLD_EXCURSION`` of VDD from the old rail
     - tests/test_latch_rules.py: ``test_slow_resolution_at_sleep_fails_hold`` (-2287.7 ps at
       sensor_sleep), ``test_output_passing_through_the_band_fails_hold``,
       ``test_glitch_past_the_excursion_fails_hold``; tests/test_constraints.py:
       ``test_switch_latch_glitch_past_the_excursion_fails_hold``
   * - 14
     - dlxtp_1 Q at sensor_sleep reached a 19.58 ns rise transition at its max_capacitance of 0.1602 pF,
       past the last slew index of 11.81 ns (1.695 ns against 1.5 ns at tt_025C_1v80), so OpenSTA
       extrapolated the next pin's delay and setup
     - medium
     - each output's max_capacitance is capped at the load where its slowest transition reaches the last
       slew index, outputs carry max_transition, and ``piqrit limits`` holds every written library to it
     - tests/test_limits.py, and ``piqrit limits`` over the committed and the rebuilt libraries in
       ``make test``
   * - 15
     - the energy of input edges that switch no output (GATE closing on dlxtp_1) was booked nowhere, so
       the GATE arc's rise plus fall energy was 1.63 times the kit's at tt_025C_1v80
     - medium
     - ``[[input_power]]`` entries in the cell description, measured by their own bench and written as
       internal_power on the input pin with a when condition that holds the outputs still
     - tests/test_energy.py: ``test_input_power_of_a_known_capacitor`` on tests/cases/input_power_cell.spice
       (C VDD\ :sup:`2` of 30 fF on A's rise, nothing on its fall) and
       ``test_input_power_stops_when_the_output_switches``
   * - 16
     - no bench had a known answer for setup, hold or pulse width, and a change of the Liberty writer
       showed only as a changed library
     - medium
     - an ideal-switch latch whose constraints follow by hand, and a golden library written from fixed
       results
     - tests/test_constraints.py: ``test_switch_latch_constraints``, ``test_switch_latch_pulse_width`` on
       tests/cases/switch_latch.spice; tests/test_liberty_golden.py against
       tests/cases/golden_dlxtp_1.lib
   * - 17
     - dlxtp_1 Q at sensor_coldstart rises in 71.4 ns at 0.1602 pF against a last slew index of 11.81 ns,
       so its max_capacitance was 25 fF, two or three gate loads
     - medium
     - the sensor_coldstart slew index gains two points at the same ratio, to 86.55 ns, and a grid may hold
       more than seven points
     - tests/test_corners.py: ``test_grid_with_added_points_is_accepted``; ``piqrit limits`` and
       tests/test_sta_limits.py on the rebuilt sensor_coldstart libraries
   * - 18
     - driving dlxtp_1 at exactly its written max_capacitance with the last slew index at its inputs, the
       review's OpenSTA read 1.5000001 ns against max_transition 1.5 ns at tt_025C_1v80 and ff_n40C_1v95.
       The OpenSTA here read exactly 1.5 ns at ff_n40C_1v95, where the tables as printed lie 1.2e-7 ns
       past the limit, because the limit was taken from unprinted values and ``piqrit limits`` allowed a
       relative slack; at tt_025C_1v80 no cause was found
     - medium
     - max_capacitance is computed from the tables as printed, with room for single-precision lookup, and
       ``piqrit limits`` applies the same rule with no slack
     - tests/test_sta_limits.py (OpenSTA at exactly max_capacitance on every committed library, and one
       part per million past the crossing flagged); tests/test_limits.py
   * - 19
     - two runs with the same ``--out``, started a second apart with different corner files, both exited
       0 and printed the same library path, and only the last finisher's library and summary remained
     - high
     - a run holds an advisory lock on its ``--out``, and a second run stops at once naming the holder's
       pid, start time, command and run folder; the kernel drops the lock when the holder dies
     - tests/test_run_safety.py: ``test_second_run_on_a_held_folder_stops_at_once``; tests/test_output.py:
       ``test_second_lock_names_the_holder``, ``test_lock_of_a_killed_run_is_free``
   * - 20
     - every written library and run summary was mode 0600 whatever the umask, and rewriting a 0644
       library made it 0600
     - medium
     - a new file takes the mode that the umask gives and a rewritten file keeps its earlier mode
     - tests/test_output.py: ``test_new_file_takes_the_umask``, ``test_rewritten_file_keeps_its_mode``
   * - 21
     - after an interrupt, a full disk while writing a library or a closed output pipe the run summary
       said ``written {}`` and ``stopped {}``
     - medium
     - the summary is written at every end and gives the cause, the stopped cell-corners with their
       unfinished tables, and the tables every other cell-corner left unfinished
     - tests/test_run_safety.py: ``test_interrupt_ends_every_process_and_starts_no_job``,
       ``test_full_file_system_names_the_library_and_its_cell_corner``,
       ``test_closed_output_pipe_stops_the_run_and_the_summary_says_so``,
       ``test_stopped_cell_corner_lists_its_unfinished_tables_after_a_signal``
   * - 22
     - ``--out`` on a full file system gave only "[Errno 28] No space left on device", naming no file
     - medium
     - the run stops with a message that names the library, its cell-corner and the cause, and says
       where the summary is or why it could not be written
     - tests/test_run_safety.py: ``test_full_file_system_names_the_library_and_its_cell_corner`` (a
       tmpfs of two pages and of one page)
   * - 23
     - SIGKILL while a library was written left a .CELL-XXXX.tmp beside it, never removed and not
       ignored by git
     - low
     - holding the lock, a run removes such leftovers from the folders it writes, and .gitignore covers
       them
     - tests/test_output.py: ``test_leftovers_are_removed_and_nothing_else``,
       ``test_open_output_removes_leftovers_of_the_folders_it_writes``,
       ``test_git_ignores_leftovers_and_the_lock``
   * - 24
     - SIGHUP (a closed terminal) ended the run with status 129, no message and no summary
     - medium
     - SIGHUP is handled as SIGTERM, except that a SIGHUP ignored at the start, as under nohup, stays
       ignored
     - tests/test_run_safety.py: ``test_interrupt_ends_every_process_and_starts_no_job``;
       tests/test_pool.py
   * - 25
     - Ctrl-C while piqrit was still starting gave a Python traceback
     - low
     - the modules of a command load after the signal handlers are in place, and an interrupt there
       gives "interrupted by SIGINT while starting" with status 130
     - tests/test_run_safety.py: ``test_interrupt_while_starting_gives_the_message``
   * - 26
     - Ctrl-C at 1.6 s reported "0 queued jobs not started" although the arc job never ran
     - low
     - the message counts every job not started, of both phases
     - tests/test_run_safety.py: ``test_interrupt_ends_every_process_and_starts_no_job``,
       ``test_signal_between_the_phases_counts_every_later_job``
   * - 27
     - Ctrl-Z in a terminal stopped piqrit while its ngspice jobs kept running
     - medium
     - SIGTSTP stops every running job's process group before piqrit stops itself, and continuing piqrit
       continues them
     - tests/test_run_safety.py: ``test_stop_reaches_the_jobs_and_continue_resumes_them``;
       tests/test_pool.py
   * - 28
     - pyproject.toml named its dependencies without versions, so a fresh machine could install other
       versions than those that wrote the committed libraries and reports
     - medium
     - constraints.txt pins every package of the virtual environment, both README commands install
       through it, and the README says how it is refreshed
     - tests/test_pinned.py
   * - 29
     - between grid points, dlxtp_1 hold at sensor_burst lay 98 ps optimistic and clock_buffer
       fall_transition at sensor_coldstart 13 % pessimistic
     - high
     - indices gain midpoints where tables miss, and setup and hold that still miss are left out and listed
     - ``piqrit between`` (``make between``, ``make between-sample``); tests/test_between.py
   * - 30
     - at sensor_sleep a clock_buffer driving BL and BL_N puts storage_6t's write off its tables by more
       than 10 %, because the write current flows back into the driver
     - medium
     - the tables are stated for ideal bit-line ramps
     - signoff/pending: ``piqrit:mapping``
   * - 31
     - storage_6t's setup for a write of 0 was timed on Q, which the pass gate pulls down at any offset, so
       the tables lay 22 to 29 % low at the steepest slews
     - high
     - a write of a cell whose outputs are its storage nodes is timed to the later of Q and Q_N
     - tests/test_sense_load.py, tests/test_storage_write.py, tests/test_constraints.py
   * - 32
     - setup, hold and pulse-width tables were left out, bisected to 0.5 % of the relaxed delay, wider than
       their 2 ps bound
     - high
     - bisection within a quarter of the bound; denser indices; passing tables written back
     - tests/test_constraints.py, tests/test_left_out_points.py

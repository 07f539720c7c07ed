Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirement and the plan and who worked concrete cases through it by hand.
A second set of cases came from a later reading of the plan and the
specification. Each finding below keeps its failing case, its severity, the
fix that went into the design, and the run or test that covers it. A cover
marked *open* names work that has not been done yet; such items are also on
the pending list (``signoff/pending``).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the clock held, Cs blocks the DC loop in hold, so ``.op`` puts vout
       at the op-amp's gain times its offset (a rail for most mismatch seeds).
       In track the bootstrap capacitor floats and ``.op`` can leave Ms off.
     - high
     - The clock-held benches close the DC loop from x to vout through a
       1 GH inductor and a source at the held level, hold the boosted gate at
       the level a short transient in the same deck finds, print their
       operating point and fail when vout is more than 10 mV off target or Ms
       has less than 2 V of Vgs.
     - ``pm_hold`` (three held levels), ``pm_track`` and ``noise`` print and
       check their operating points at every run.
   * - R2
     - The noise sum left out the second stage and the bias line and reached
       168 to 189 uV against 150 uV.
     - high
     - RC filter on vbp at the op-amp, Cs of 2.5 pF and I5 of 300 uA. The
       first cut still read 198.7 uV, so Cc went to 3.75 pF, Rz*gm6 to 1.86,
       and a 2.65 pF capacitor was placed on the op-amp output.
     - ``noise`` at tt, 110 C, with the bias block in the deck, prints each
       device's contribution.
   * - R3
     - M7's gate-drain overlap kicks vbp during slewing and leaves a 30 ns
       settling tail.
     - high
     - The vbp filter of R2 (rppd and cap_cmim to vdd).
     - ``settling`` at every corner. ``make vbp_filter`` at ss_cold: 33.8 ns
       with the filter, 128.4 ns without it (corner runs, vbp filter).
   * - R4
     - A bottom-plate TG sized only for pedestal (2.6 kohm) puts a 26 MHz pole
       in the track loop and leaves 31 to 40 degrees of margin.
     - medium
     - TG at or below 300 ohm at vcm at ss_cold, its two devices sized so
       that their charge cancels on the extracted layout, where the held error
       is centred over the four corners (XMBN 24 um, XMBP 70 um).
     - ``pm_track`` at every corner; ``offset`` at tt with 30 mismatch seeds.
   * - R5
     - With phi2 opening before phi1e closes, the top plate floats at the
       start of track and is kicked beyond the rails.
     - medium
     - phi1e rises while phi2 is still high, then phi2 falls, then phi1
       rises.
     - ``function`` measures the phase order, the clk-to-phase delay and the
       complement skew at the top level's phase nets at every corner, and the
       own row ``sampling_junctions`` holds top and x within 0.3 V of the
       rails. ``make overrange`` records the overrange run at ss_cold and
       ff_cold. A clamp on n1 brings the first hold after an overrange
       input to 14.50 mV at ss_cold, inside the function row's 20 mV
       (corner runs, overrange input).
   * - R6
     - Device stress was held to vdd rather than the kit's 3.3 V rating.
     - medium
     - Cb/(Cb + Cp) near 0.9, two stacked protection devices on the boosted
       gate, rated gate lengths; the clock generator's 3.6 V at ff_cold is a
       rating exception.
     - ``function`` prints ``stress_v`` and every device above 3.3 V at every
       corner. The clock generator's stack nodes were fixed, and the figure
       at ff_cold (3.795 V on the extracted layout) is still above 3.6 V, so a stress row is *open*
       (corner runs, device stress).
   * - R7
     - Slewing and headroom were budgeted at the wrong corners.
     - medium
     - Slewing is budgeted at ss_cold and output headroom at ss_hot.
     - ``settling`` at ss_cold; ``function`` at ss_hot reaches 2.45 V.
   * - R8
     - A start-up that never releases passes both start-up rows.
     - low
     - The row ``startup_release`` holds the start-up current at the end to
       1 % of the reference, from three ramps including the zero-current state
       at full supply.
     - ``startup`` at every corner and ramp. Two planted faults run in the
       bias block's own configuration, on its bench ``bias_startup`` at every
       corner and ramp: a start-up held on fails ``bias_startup_release`` and
       a start-up that never injects fails ``bias_startup_current``.
   * - R9
     - The replica formula left out the slope factors, so Rz*gm6 landed at
       1.38 instead of 1.7.
     - low
     - Size with the slope factors and with C1 in the target, about 1.9.
     - ``make zero_tracking`` reads Rz*gm6 and the zero from device probes
       on the schematic at the four corners (1.854 to 1.860). The extracted
       netlist renumbers its devices, so ``pm_hold`` no longer prints them.
   * - C1
     - Only the five leaves are listed for layout, so an assembly that swaps
       phi2 and phi2b, or couples 5 fF from phi2 onto x (6.6 mV of pedestal),
       passes every row.
     - high
     - The track-and-hold gets its own drawn configuration with DRC and LVS,
       and the extracted rows run on the assembly's extraction.
     - ``signoff/daetrackhold_core.toml``: DRC and LVS of the drawn
       track-and-hold and its held error at common mode at every corner.
       The planted fault ``phases_crossed`` swaps phi2 and phi2b between the
       clock generator and the sampling switches and fails LVS. Every bench
       of the models configuration runs on the assembly's extraction.
   * - C2
     - No output-valid window was stated. A SAR that samples on the rising
       clk edge sees vout slewing towards vcm once phi1e closes.
     - medium
     - vout is valid from 40 ns after clk falls until clk rises, and the
       SAR's sampling switch must be open before clk rises.
     - The README's timing table states the window. The own row
       ``output_valid_window`` holds the largest change of vout inside the
       window in ``function`` to 0.78 mV at every corner.
   * - C3
     - The model has only a cubic hold term, so it can't show the tracking
       error's second harmonic that the linearity budget expects.
     - medium
     - An even-order tracking-error term that depends on the input slope,
       fitted at 4.84 MHz. signoff's netlist offers the bootstrap switch
       alone only as its schematic, so the term is read across Cs (top
       minus x) of the extracted track-and-hold held in track.
     - The model bench fits ``slope_square`` at every run and compares the
       model's SFDR with the transistors' (``model_sfdr_agreement``, -0.34 dB
       at tt). ``tests/test_model.py`` checks that the term gives its second
       harmonic to 0.1 dB. The planted fault ``input_switch_narrow`` narrows
       Ms tenfold and fails ``model_sfdr``.

Differential mode
-----------------

The plan of the differential mode was reviewed in the same way before its first
cut, by one reviewer who saw the specification, both plans and the
single-ended netlists. Its five findings went into the plan. The figures in
the last column come from the clean-clone CI run of commit 47f3aaa, with the
op-amp and the final clock drivers as schematics and the drawn leaves from
their extractions.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With current-source loads each side's Cc draws at most I5/2, so with
       the single-ended I5 (243 uA at ss_cold) each side slews at 32 V/us and
       the 1.6 V differential step settles in about 46 ns.
     - high
     - I5 is 600 uA (30 bias units), and the pair keeps gm1 near the
       single-ended one at more overdrive (125 um at 300 uA).
     - ``diff_settling`` at every corner prints the slewing time of each
       step, 10.0 ns at ff_cold to 16.2 ns at ss_cold from the clock edge.
       Worst settling 31.1 ns at ss_cold.
   * - D2
     - Sense capacitors on the op-amp's own outputs leave the
       switched-capacitor loop closed when the outputs are broken in phase,
       and the first-stage common-mode loop (0.33 to 1 Mohm elements, 0.2 pF
       on the mid-point) has 35 to 52 deg and no row.
     - high
     - Sense pins joined to voutp and voutn in the core, 0.5 pF across each
       500 kohm element, and the mid-point and the load gates on their own
       pins.
     - ``diff_pm_hold`` and ``diff_pm_track`` break both outputs in phase
       (118.7 and 113.9 deg worst). ``diff_stage1`` breaks the first-stage
       loop (120.8 deg worst at tt, ss_cold and ff_cold, *open* at ss_hot,
       where the design notes give the cause). ``diff_cm_step`` gives 34.1 ns
       worst at ss_hot.
   * - D3
     - The control node has no DC path while the clock is held, so ``.op``
       puts it at a rail and every clock-held figure is read from a dead
       op-amp.
     - high
     - The control node is on a pin. The clock-held testbenches tie it
       through 1 Gohm (an inductor stopped the transients) to the refresh's
       steady state, trimmed to a short clocked run, and check it.
     - ``diff_pm_hold``, ``diff_stage1``, ``diff_pm_track`` and
       ``diff_noise`` print each operating point with its trim and fail when
       the output common mode is more than 10 mV from the clocked run's.
   * - D4
     - Two halves, the common-mode feedback's switches and equal routes add
       about 0.2 pF to each phase net, and clk to the last phase grows from
       1.85 ns to about 2.1 ns at ss_hot.
     - high
     - One inverter for each phase net, fed from the generator's
       complementary phase. It does not meet the row, because the drawn
       generator alone takes 1.88 ns to its phi1 at ss_hot.
     - The phase rows at the differential top (``diff_function``). With
       these drivers the gap (0.379 ns at ff_cold) and the skew (0.080 ns)
       were met and the delay read 2.093 ns at ss_hot. D16 below closes
       the delay, on the drawn track-and-hold too.
   * - D5
     - An input at 2.55 V lifts the boosted gate, and the protection device
       of the bootstrapped switch reaches about 3.37 V against its 3.3 V
       rating at ff_cold.
     - high
     - Each input stays within 0.85 to 2.45 V, so the differential span
       shrinks to 2.8 Vpp at the ends of the common-mode range (the plan's
       3.0 Vpp would take one input to 0.80 V).
     - ``make diff_stress`` at ff_cold (circuits of commit 47f3aaa) with each input at
       2.45 V and the common mode at 1.75 V: 3.23 V on the protection device.

Review of the first cut
~~~~~~~~~~~~~~~~~~~~~~~

The first cut changed the plan in seven places: pins for the first-stage
loop's break, one final inverter for each phase net, the output capacitor
across the outputs, a short controlled half of each second-stage source, a
narrower input pair and a 28-finger M6, two sets of refresh capacitors, and
the testbench ties. One reviewer who had no part in it saw only the
specification, the plan, those changes and the netlists, and worked cases on
the schematic with the kit's corner models. Its findings follow, with what was
done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D6
     - A 10 us supply ramp with vcm and the inputs present (tt and ss_cold),
       an input common mode dipping to 1.05 V for 300 ns at ss_hot, or an
       operating point from the wrong side leaves both outputs at vdd for
       good: the pair is cut off, n1 sits at its clamp, and the fixed half of
       M7 holds the outputs up while the feedback can only turn off M8. x then
       sits up to 0.44 V above vdd in every hold.
     - high
     - The gates of M7 move to cmfb, so the whole source is under
       common-mode control (the reviewer's fix, run again here).
     - ``diff_recovery`` at every corner starts with both outputs, both x
       nodes and cmfb at vdd (rows ``diff_recovery_error`` and
       ``diff_recovery_common_mode``). It failed before the fix (0.80 V of
       error at tt). ``make diff_powerup`` runs the 10 us ramp at the four
       corners outside CI.
   * - D7
     - The start-up rows check the bias, which settles normally with a dead
       core, and the clocked benches start from a steered operating point,
       so no row would see D6.
     - medium
     - The recovery bench of D6, with no tie or fixture.
     - As D6.
   * - D8
     - The noise budget's 65 uV for track is kT/C alone. The op-amp's noise
       sampled in track adds to it, and the total is 181 uV, not 160 uV.
     - medium
     - None needed. ``diff_noise`` already integrates .noise across both Cs
       in track and at the outputs in hold.
     - ``diff_output_noise``, 181.4 uV at tt and 110 C against 200 uV.
   * - D9
     - The output common-mode error was -13 mV at ss, 0 C and +17 mV at ff,
       110 C, two to three times the plan's estimate, because the short M8
       tracks the 1 um bias unit poorly.
     - medium
     - The fix of D6 halves it, since M7 then shares the control.
     - ``diff_output_common_mode`` at every corner (5.6 mV worst at ss_cold
       in the runs after the fix).
   * - D10
     - Through the 1 Gohm tie the clock-held output common mode was 12 mV
       from the clocked run's at 27 C and 1 mV at 110 C. The cause is the
       1 Tohm shunt that the simulator options put on every node, not the
       refresh switches' charge, so a trim fitted to the clocked run makes the
       10 mV check pass by construction.
     - low
     - The configuration keeps the single-ended options. The trim stays,
       is printed, and the post refuses one above 20 mV, so a dead or
       latched op-amp still fails.
     - ``tests/test_differential.py`` (trim bound), and every clock-held
       bench at every corner.
   * - D11
     - At ss_hot the first-stage loop's break reads about -70 at 10 kHz: with
       the loop open, the common-mode path through x and the pair's tail is
       positive feedback with gain above one. A reading of 180 deg plus the
       phase at crossover would report 120 deg and pass.
     - low
     - The loop reader refuses a loop gain that is not positive at the
       lowest frequency. Holding x's common mode in that bench gave readings
       above 300 deg, so the bench was left as it is.
     - ``diff_stage1_margin``, met at every corner since the bench change
       of D14.
   * - D12
     - The differential hold margin is 64.7 deg at ff, 110 C and 65.5 deg at
       ss_hot, 5 deg above the row before extraction.
     - low
     - None needed once drawn. On the extraction of the drawn track-and-hold
       the margin is 64.7 deg at ss_hot, 0.8 deg below the schematic, so
       Rz*gm6 is left as it is.
     - ``diff_phase_margin_hold`` and its mismatch row at every corner on the
       extraction: 64.7 deg at ss_hot and 63.5 deg worst over the ten seeds
       (``signoff run`` of the differential configuration on commit
       1021c98).
   * - D13
     - At ff_cold the gaps between phi1 and phi2 are 0.347 and 0.323 ns at
       vdd/2, but only 0.24 and 0.21 ns between 10 % points.
     - low
     - The row is meant at vdd/2, as in the single-ended design, and says so.
     - ``diff_clock_phase_order``, 0.379 ns at ff_cold.

The reviewer found no fault in the headroom at ss_cold (0.32 V across M5 with
x at 1.75 V), the track and common-mode loop margins, settling, the
common-mode step at ss_cold, power, SFDR and the device ratings in normal
operation. It did not run mismatch, supply rejection or slow ramps at ff and
ss_hot.

Second review of the differential cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut with the fixes above was read again by one reviewer who saw the
specification, both plans, the table above and the netlists, and who worked
cases by hand with the kit's corner figures. Three findings were serious.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D14
     - ``diff_stage1`` broke the first-stage loop at the load gates but tied
       x only through 1 Gohm, so the path from the outputs through Cs, x,
       the pair's source and the tail back through n1 and M6 stayed closed.
       The bench read the loop divided by one less that path's gain, which
       passed one at ss_hot and gave -90 at 1 kHz.
     - high
     - After the clocked run the bench takes the x ties to 2 ohm, so x's
       common mode is held at every frequency. The outer path is read by
       its own row with the first stage closed.
     - ``diff_stage1_margin``, 126 to 129 deg at every corner with a loop
       gain of 77 to 85 at 1 kHz (``signoff run`` of the differential
       configuration on commit db961aa).
   * - D15
     - With the input common mode at 1.55 V, x sits at 1.75 V in hold and
       the tail has 0.31 V across it at ss_hot, 3.0 V. The tail was sized at
       the bias unit's density, and no bench moved the common mode down in
       hold at that corner.
     - high
     - Testbenches first: held error and settling at an input common mode
       of 1.55 V, the common-mode step down as well as up, and the tail's
       Vsd - Vdsat and output resistance printed by the clock-held
       operating-point check. On the first cut the tail kept 66 mV above
       the model's Vdsat but only 8.5 kohm of output resistance at ss_hot.
       Then a low-saturation tail: three times the width at 1 um, its gate
       on a diode of its own fed by a copy of the replica's 20 uA, and
       16.8 pF on that gate against the phase-edge kicks.
     - ``diff_function_low_cm``, ``diff_settling_low_cm``, ``diff_cm_step``
       and ``tail_headroom_mv`` at every corner. On commit db961aa the tail
       keeps 129 mV and 23.5 kohm at ss_hot, and power is 7.01 mW at tt.
       The figures before and after are in the design notes (tail
       headroom).
   * - D16
     - The differential top reached its phase nets through the generator's
       output inverters and then the final drivers, seven stages from clk,
       and read 2.093 ns from clk to the last phase at ss_hot.
     - high
     - A generator of its own for the differential top
       (``clock_gen_diff``), whose output inverters drive the phase nets
       directly, with its input stage, delay pair and gates widened. The
       final drivers are gone, and the single-ended generator is unchanged.
     - ``diff_clock_delay``, ``diff_clock_phase_order`` and
       ``diff_clock_complement_skew`` at every corner on the extraction of
       the drawn generator and assembly: 1.872 ns at ss_hot, 0.393 ns at
       ff_cold and 0.046 ns (``signoff run`` of the differential
       configuration on commit 1021c98). The drawing first read 1.993 ns,
       until the complementary phases were moved apart (design notes,
       differential layout).

The drawing of the differential track-and-hold closes the repairs that
waited for a layout: D12 (the hold margin read on the extraction) and D16
(the differential generator drawn and its delay met on the extraction), and
with them the layout parts of the plan's own remarks, the two halves
mirrored about the op-amp and phi1e reaching both bottom-plate switches by
routes of equal length. Every differential row is now read on the joined
extraction of the drawn core at every corner.

Of the lesser remarks, the one on mismatch led to ``diff_sfdr_mismatch``:
the SFDR record with three fixed mismatch seeds at ss_hot, with the second and
third harmonics printed. The one on the short warm-up of ``diff_sfdr`` (a
slow common-mode settle could sit in its record) was not run.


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

Design notes
============

These notes keep the failures met while the circuits and testbenches were
built, each with its cause and its fix. Figures are from the schematic.

Bias
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first operating point settled with 165 uA injected by the start-up.
     - XM2 and the XMREF diode drained into a node that was not vbp.
     - Both drains moved onto vbp.
   * - The reference reached 2 % only 4.8 us after the ramp, with chatter.
     - A full-unit XMS1 released the start-up at about 1.3 uA while the vbp
       filter was still charged, and the core then regenerated slowly.
     - XRF cut to 10 kohm, XMS1 made a quarter unit and XMS2 weaker, so the
       start-up holds on until about 6 uA.

Op-amp
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Settling took 89 ns at tt.
     - With 3.75 pF and 50 kohm on vbp the slewing kick moved the filtered
       bias by 11 mV, so I5 and I7 drifted for hundreds of nanoseconds.
     - Filter capacitance raised to 16.9 pF (two 75 um units). The kick is
       now 2.9 to 4.2 mV.
   * - The hold-loop crossover was 68 MHz at ss_hot.
     - gm1 falls by 11 % at 110 C and the 200 um pair was too small.
     - A 250 um pair and Rz*gm6 of 2.5, which also keeps the ff_cold track
       margin above 45 degrees.
   * - Rz*gm6 spread from 1.93 to 2.17 over the corners.
     - XMZ had 5.5 um fingers against 2 um in XM10, and XM6 8 um fingers
       against 2.67 um in XM11, so narrow-width effects did not cancel.
     - Equal finger widths (XMZ with XM10, XM6 with XM11). The spread is now
       under 0.3 %.
   * - The output noise at tt, 3.3 V and 110 C was 198.7 uV against 150 uV
       (track 99.1 uV, hold 172.2 uV).
     - The second stage and the nulling transistor set the hold phase (XM7
       85.8, XMZ 69.6, XM6 67.0 uV). Their noise reaches the second pole, so
       it goes as kT/C2 times about (1 + gm7/gm6 + Rz*gm6), and Rz*gm6 was 2.5.
     - A 2.65 pF cap_cmim on the output, Cc of 3.75 pF, Rz*gm6 of 1.86, and
       I7 raised to 600 uA to keep the second pole and the slew rate. The
       noise is now 136.0 uV and the power 3.36 mW.
   * - After a hold at 0.2 V, the first hold at 0.85 V was 31.97 mV off at
       ss_cold in ``make overrange`` on the extracted layout, against 20 mV.
     - At the start of track x and vout sit near 0.62 V. XM6 is cut off
       while XM7 lifts vout to vcm, and the first stage winds n1 down to
       0.46 V (schematic), so vout overshoots before XM6 conducts again.
     - Clamp added on n1 (XM13 to XM16). XM13 feeds one 20 uA bias unit
       into XM14 over XM15, and XM16 follows XM14 from vdd onto n1. First
       sizing: XM14 one 2 um finger, XM15 eight 2.67 um fingers, XM16 four
       2 um fingers. It held n1 at 0.77 V and gave 3.58 mV at ss_cold on
       the schematic.
   * - With the first clamp sizing the op-amp gain at ss_hot fell to
       56.65 dB on the extracted op-amp (73.3 dB before, at least 66 dB),
       and the op-amp DRC found one V2.a error. The sizing was dropped.
     - XM15 set XM14's source only 0.23 V below XM11's gate (schematic,
       ss_cold), so at 110 C XM16 conducted in hold and loaded n1. The V2.a
       error was a substrate via stack placed on a drain drop.
     - XM14 made four 2 um fingers, XM15 eight 5.34 um fingers (16 XM11
       widths) and XM16 two 2 um fingers, and the stack moved. The gain at
       ss_hot is 73.26 dB, and ``make overrange`` on the extracted layout
       gives 15.47 mV at ss_cold and 17.70 mV at ff_cold.
   * - With the second sizing, the track-loop bench (pm_track) at ss_hot on
       the extracted layout stopped at 2 ps with "timestep too small", so
       the margin was not measured. The other rows held. The sizing was
       dropped.
     - Not found. The netlist of that run completed when only XM16 was
       removed, and with method=gear it gave 53.24 deg, both by hand in
       ngspice. The bench itself was left unchanged.
     - XM16 reduced to one 2 um finger, a quarter of XM14. n1 now stops at
       0.55 V (schematic). On the extracted layout the recovery is 14.50 mV
       at ss_cold and 17.72 mV at ff_cold, and pm_track at ss_hot reads
       53.26 deg.

Op-amp layout
-------------

The op-amp is drawn by ``layout/opamp.py`` and signed off alone by
``signoff run signoff/opamp.toml``, which ends in SIGNOFF PASS. Its own row,
the smallest open-loop DC gain over the output range, reads 73.3 dB at ss_hot
with a 0.85 V output on the extracted layout, the same as on the schematic,
against at least 66 dB. Each failure below was met in that run, on the drawn
layout.

The n1 clamp (XM13 to XM16) is placed above the output stage, with XM13 in a
well of its own. It reaches n1 through a Metal4 line beside XM7 and vss
through a second one at the right edge.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - DRC reported 9 NW.e1 errors at the well ties.
     - Ties inside the thick-gate-oxide marker need 0.62 um of NWell around
       them, and the wells left 0.5 to 0.6 um.
     - Both wells widened to leave at least 0.7 um.
   * - DRC reported 35 minimum-area errors (19 M2.d, 5 M3.d, 11 M4.d).
     - Single-cut via stacks and the inner-strip pads of the dummies left
       0.29 um squares on the metals between the ends, under 0.144 um2.
     - Stacks draw 0.6 um pads on their inner metals, and every dummy gets a
       0.6 um Metal2 pad.
   * - DRC reported M2.b and V2.b on the mirror trunk.
     - The drain drop of the lower-row XM1 unit left of centre landed 0.38 um
       from a mirror gate drop coming up from the NMOS row.
     - That unit drains from its first inner strip.

The rows that judge the op-amp were also run on the whole track-and-hold with
the drawn op-amp in place, by giving opamp its GDS as ``layout`` in a
``[[cell]]`` entry of the models configuration and running ``signoff sim`` on
each bench at the corner below. The other blocks stayed schematic. The
schematic column comes from the same command without that entry.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - limit
     - schematic
     - extracted op-amp
   * - hold-loop phase margin
     - ff_cold
     - at least 60 deg
     - 68.9 deg
     - 68.2 deg
   * - hold-loop phase margin, 10 mismatch samples
     - ff_cold
     - at least 60 deg
     - 67.7 deg
     - 66.5 deg
   * - settling of the 0.8 V hold step
     - ss_hot
     - at most 40 ns
     - 34.4 ns
     - 34.1 ns
   * - track-loop phase margin
     - ss_hot
     - at least 45 deg
     - 53.7 deg
     - 53.2 deg
   * - output noise, .noise estimate plus kT/C
     - tt, 110 C
     - at most 150 uV
     - 136.0 uV
     - 128.1 uV

The hold-loop bench prints Rz*gm6 from device probes, which the extracted
netlist does not have, so it stops there. The extracted figures above come from
a copy of that bench without the print. The extracted noise is lower. A run of
the same netlist without its 635 fF of wiring, made by hand in ngspice, gave
127.3 uV, so the wiring does not lower it. The extraction writes every finger
as its own transistor with its drawn junctions, and a hand check of XM6 and XM7
alone at one bias point gave about 4 % less integrated drain noise for separate
fingers than for one instance with the same fingers.

Bootstrapped switch and sampling switches
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The pedestal was +6.8 mV at tt and +13.6 mV at ff_cold.
     - XMBP had the same W*L as XMBN, but the NMOS has the larger overdrive at
       vcm, so its channel charge dominated.
     - XMBP widened to 56 um (1.5 times the W*L of XMBN) from a sweep. The tt
       pedestal was then +0.26 mV on the schematic. Both devices were later
       resized on the extraction (Drawn switches, Pedestal of the
       extraction).
   * - vin was pulled down by 0.28 V and the bootstrap capacitor's bottom
       plate reached -0.74 V at each falling phi1.
     - The XMPASS gate floated low after XMON turned off, so the discharge
       stack drained Cb through XMPASS.
     - XMPU pulls the XMPASS gate to vdd when phi1 falls.
   * - The bottom plate reached -0.56 V and XMON saw 4.0 V at each rising
       phi1.
     - The boosted gate charged from Cb while the bottom plate still floated.
     - XMPRE precharges the boosted gate from vdd, and a small XMLIFT holds
       the bottom plate.
   * - XMPROT saw 3.74 V drain to source at ff_cold.
     - The stack node collapsed before the boosted gate fell.
     - XMPROT widened to 120 um. It now sees 3.27 V at ff_cold, with a short
       overshoot to 3.44 V at the ss corners.
   * - x and top were kicked to -0.28 V when Ms turned off.
     - The channel charge of a 120 um Ms was dumped on the floating top
       plate.
     - Ms reduced to 96 um, still 43 ohm at ss_hot.

Drawn switches
--------------

The bootstrapped switch and the sampling switches passed DRC, LVS and their
own rows at the first drawing, so neither layout needed a circuit change.
The figures below come from ``signoff sim signoff/daetrackhold.toml`` with
both drawn blocks in place (extracted layout) and the other blocks as
schematics.

The dummy ring around Cs was drawn with both plates of every dummy on vss and,
once, on top. Top would shield x, but the dummies' bottom plates then load the
op-amp output through the feedback switch in hold. The ring stays on vss.

.. list-table::
   :header-rows: 1

   * - dummy plates on
     - x wiring, top excluded
     - top to vss
     - settle_ns at ss_hot
     - sfdr_db at ss_cold
   * - vss (kept)
     - 22.4 fF
     - 26 fF
     - 34.92
     - 71.63
   * - top
     - 13.7 fF
     - 90 fF
     - 35.54
     - 71.52

With the sizes chosen on the schematic (XMBN 32 um, XMBP 56 um), the pedestal
of the bottom-plate switch was larger on the extracted layout. The mean held
error of the function bench at ff_cold rose from +8.7 mV (schematic) to
+15.9 mV (max_error_mv 17.16), and the mean offset of the offset bench at tt,
three mismatch samples, from +1.8 mV to +8.1 mV. Magic's netlist sets
``pre_layout=0`` on every transistor. The kit's hv models then shorten the
overlap length by 24 nm on the PMOS and by 10 nm on the NMOS, drop the NMOS
fringe term and move the PMOS charge length, so XMBP no longer cancelled the
charge of XMBN. The ff_cold function deck, rerun with ngspice on the
schematic switches with only ``pre_layout=0`` added, gave +16.3 to +16.9 mV,
so the wiring is not the cause. The wiring adds 4.5 fF from x to out inside
the switches (a gain error of -0.18 %) and a net -0.4 mV of clock coupling.
Scaling the four extracted fingers of XMBP from 56 to 80 um in total, in the
same decks, moved the held error by -4.4 mV at ff_cold and -4.1 mV at
ss_hot. The switch has since been resized on the extraction, as described
below.

Pedestal of the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bottom-plate switch is sized on the extracted layout. XMBN is 24 um in
four fingers of 6 um and XMBP is 70 um in ten fingers of 7 um. The held error
of the function bench now lies between -7.47 mV (ss_hot) and +6.87 mV
(ff_cold), where the schematic sizes gave +2.79 mV and +17.75 mV.

Widening XMBP alone shifts every corner by about the same amount, so it
cannot narrow the 15 mV spread between the corners. That spread comes mostly
from XMBN, whose overdrive at vcm (vdd - 1.65 V - Vth) grows by 0.6 V from the
3.0 V corners to ff_cold, while the overdrive of XMBP (1.65 V - abs(Vth)) does
not depend on vdd. XMBN was therefore cut to 24 um and XMBP set to centre
what remains. By the slopes below, a 22 um XMBN centred the same way would
reach about 290 ohm at ss_hot, too close to the 300 ohm row. The slopes come
from copies of the extracted function decks of runs ``ped/base_ss_hot`` and
``ped/base_ff_cold`` in which the eight extracted fingers of the switch were
rewritten to other widths and run by hand in ngspice. The unchanged widths
gave the same 17.76 mV at ff_cold as the run itself. The resistance of each
candidate was read by hand on the two devices alone with pre_layout=0, within
0.1 ohm of the sign-off run for attempt 1 (259.9 ohm).

.. list-table::
   :header-rows: 1

   * - mean held error over the eight levels
     - ss_hot
     - ff_cold
   * - per um of XMBN
     - +0.37 mV
     - +0.90 mV
   * - per um of XMBP
     - -0.17 mV
     - -0.19 mV

Each attempt was drawn in ``layout/sampling_switches.py`` and the schematic
together, rebuilt with ``make layout`` and run with ``signoff sim
signoff/daetrackhold.toml function --corner C --out build/ped/NAME -j 1`` at
the four corners on the extracted layout. The run folders are
``ped/base_C``, ``ped/a1_C`` and ``ped/a2_C``, with C the corner. Each held
error is the level of largest magnitude (max_error_mv, at most 20 mV) with its
sign, and the mean over the eight levels follows in parentheses. The
resistance is the own row of the sampling switches (at most 300 ohm at
ss_hot). Attempt 0 is the state before the change.

.. list-table::
   :header-rows: 1

   * - attempt
     - XMBN, XMBP
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - resistance, ss_hot
     - outcome
   * - 0
     - 32 um (4 fingers), 56 um (4 fingers)
     - +9.57 mV (+8.19)
     - +2.79 mV (+1.22)
     - +3.33 mV (+1.84)
     - +17.75 mV (+16.22)
     - 273 ohm
     - ff_cold within 2.3 mV of the limit
   * - 1
     - 24 um (4), 76 um (8)
     - -2.97 mV (-1.38)
     - -8.52 mV (-6.26)
     - -7.66 mV (-5.23)
     - +5.75 mV (+3.95)
     - 259.9 ohm
     - met, but ss_hot 2.8 mV beyond ff_cold, so XMBP was narrowed
   * - 2
     - 24 um (4), 70 um (10)
     - -1.79 mV (-0.27)
     - -7.47 mV (-5.21)
     - -6.70 mV (-4.27)
     - +6.87 mV (+5.16)
     - 272.5 ohm
     - kept

Within each corner the held error falls by 3.1 to 4.0 mV from the 0.85 V
level to the 2.45 V level. That slope is gain error, and it grew by 0.3 to
0.5 mV with the resize, because the wiring from x to out rose from 4.5 fF to
5.0 fF. It now sets what is left beyond the pedestal. In every run of the
table the output-valid window stayed at or below 0.118 mV (ss_cold, limit
0.78 mV), top and x stayed inside the rails (sampling_junctions 0 V), and the
clock rows moved by less than 0.001 ns.

The resistance figures come from ``signoff run
signoff/sampling_switches.toml -j 1`` on the extracted switch, run folder
``ped/a1_signoff_sampling_switches`` for attempt 1 and
``ped/k_signoff_sampling_switches`` for attempt 2. The other rows of the kept
sizes were read on the extracted layout with ``signoff sim
signoff/daetrackhold.toml BENCH --corner C -j 1`` (``--samples 30`` for the
offset), run folder ``ped/k_BENCH_C``. The assembly's own row comes from
``signoff run signoff/daetrackhold_core.toml -j 1`` (run folder
``ped/k_signoff_daetrackhold_core``), and the overrange rows from ``signoff
sim sweeps/overrange.toml overrange --corner C -j 1`` (run folder
``ped/k_overrange_C``).

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - limit
     - before
     - kept sizes
   * - phase_margin_track
     - ss_hot
     - at least 45 deg
     - 53.3 deg
     - 53.3 deg
   * - phase_margin_track
     - ff_cold
     - at least 45 deg
     - not read
     - 55.6 deg
   * - settling
     - ss_hot
     - at most 40 ns
     - 34.0 ns
     - 33.9 ns
   * - sfdr
     - ss_cold
     - at least 64 dB
     - 71.5 dB
     - 72.0 dB
   * - hold_offset, mean minus and plus three sigma of 30 seeds
     - tt
     - within 15 mV
     - up to +8.34 mV
     - -0.41 to -0.12 mV
   * - bottom_plate_switch_resistance
     - ss_hot
     - at most 300 ohm
     - 273 ohm
     - 272.5 ohm
   * - assembly_held_error
     - ff_cold
     - within 20 mV
     - +15.9 mV
     - +5.15 mV
   * - overrange_recovery
     - ss_cold
     - at most 20 mV
     - 14.50 mV
     - 7.87 mV
   * - overrange_recovery
     - ff_cold
     - at most 20 mV
     - 17.72 mV
     - 6.94 mV

The before column is the clean-clone CI run of commit 2cfb920 quoted under
Bias layout and assembly, and for the overrange rows the runs in the corner
runs (Overrange input). The track-loop margin at ff_cold was not read before
the change. Both whole-configuration runs ended in SIGNOFF PASS, with LVS
matching and no DRC violation in the sampling switches and in every block of
the assembly. On the overrange input the top plate now reaches -0.353 V at
ss_cold on a 0.2 V sample, against -0.312 V before, and 4.053 V at ff_cold,
against 4.095 V. Neither figure has a row.

The schematic keeps the same sizes as the layout, so its switch is no longer
balanced. ``signoff sim signoff/daetrackhold.toml function --schematic -j 1``
gives -8.83 mV at tt and -4.91 mV at ff_cold (run folders
``ped/k_schematic_function_C``), against +9.50 mV at ff_cold for the old sizes
(the same command on an export of commit acd7643). Both schematic runs at
ff_cold miss the clock phase gap with 0.245 ns, whichever the switch sizes,
while the extracted layout gives 0.354 ns.

Bias layout and assembly
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first bias layout passed the kit's DRC, but the tie distance
       measured by ``measure/kitrules.py`` was 23.95 um against 20 um.
     - The far end of the 100 um start-up pull-down XMS2 had no substrate tie
       within 20 um. The kit's deck only flags an N+ area that has no tie
       within 20 um at all, and the near end of the same area had one.
     - A fourth tie at the far end. The distance is now 12.9 um in the bias
       block and 18.6 um at worst over every drawn GDS. The planted fault
       ``bias_tie_missing`` takes that tie out again.
   * - The first assembly had four Metal4 area errors and one Metal4 space
       error.
     - The via stacks from Metal3 to Metal5 had 0.29 um pads on Metal4, and
       the stack on the op-amp output sat 0.2 um from the op-amp's own
       output rail.
     - Pads of 0.4 um on every metal of a stack, and the output stack placed
       on the rail itself.
   * - On the extracted track-and-hold the start-up run from the
       zero-current state (tramp 0) read 0 us at tt and stopped at ss_cold
       with a time step too small.
     - The operating point with the bias lines held at vdd did not converge
       on the extracted netlist. At tt it fell back to the running state
       unnoticed, and at ss_cold the fallback failed.
     - The initial conditions also hold the output, the start-up sense node
       and the op-amp's inner nodes in the zero-current state. The start-up
       post now refuses a run whose reference current starts above 5 % of its
       final value.
   * - After the assembly, the planted start-up faults no longer ran: every
       run of the faulted copy stopped on its initial conditions.
     - The faults changed only the schematic of the bias block. The drawn
       block then failed LVS in the faulted copy, so its extraction kept
       Magic's net names and the benches' node names were gone.
     - Each start-up fault now opens the same connection in the schematic
       and in ``layout/bias.py``, and rebuilds the layout.
   * - In a sign-off run the rebuild of one faulted copy stopped with the
       kit's PCells missing, while the other faulted copies built.
     - The kit's PCell library writes each preprocessed PCell module to a
       file of a fixed name in the temporary folder and deletes it after
       loading, so KLayout runs that start together remove each other's files.
     - Every KLayout run of the Makefile gets a temporary folder of its own.
   * - From the switch to the drawn track-and-hold until this entry, every
       run of the models configuration used the simulator's defaults (trap,
       reltol 1e-3, no rshunt) instead of gear and reltol 1e-4.
     - The edit that replaced the block list with the assembly also removed
       the configuration's spice section.
     - The spice section is back. The figures in the README come from the
       clean-clone CI run after it, and the corner runs name the runs that
       were made without it.

The extracted figures of the whole track-and-hold against the schematic with
estimated wire loads, each at its worst corner. The schematic column is the
last CI run before the layout, and the extracted column is the clean-clone CI
run of commit 2cfb920, with the n1 clamp of the op-amp in place:

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted layout
   * - held error, function, ff_cold
     - 9.00 mV
     - 17.75 mV
   * - SFDR, worst corner
     - 71.7 dB (ss_cold)
     - 71.5 dB (ss_cold)
   * - settling, ss_hot
     - 34.4 ns
     - 34.0 ns
   * - hold-loop margin, ff_cold
     - 68.9 deg
     - 68.2 deg
   * - track-loop margin, ss_hot
     - 53.7 deg
     - 53.3 deg
   * - output noise, tt, 110 C
     - 136.0 uV
     - 128.0 uV
   * - supply power, tt
     - 3.34 mW
     - 3.46 mW
   * - hold offset, mean plus 3 sigma, tt
     - 2.16 mV
     - 8.34 mV

The held error and the hold offset in this table predate the resize of the
bottom-plate switch. Drawn switches (Pedestal of the extraction) gives them
for the present sizes.

Clock generator
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The last phase came 4.8 ns after clk at ss_hot.
     - An input inverter, a long-channel delay chain and a split stage before
       each driver put too many stages in the path.
     - The early split is fed straight from the clk pin and the delay chain
       is one inverter for each polarity.
   * - With split stages behind a NAND latch the delay was still 2.5 ns.
     - Each split added a stage to each gap.
     - Each split replaced by a NAND and NOR pair that gives both polarities
       in one stage.
   * - Larger delay inverters pushed the phi1e lead below 0.3 ns at ff_cold.
     - The gap stages scale differently from the lead stage over the corners.
     - Delay inverters held at 1.7 times the first size.
   * - At the top level phi2 rose 0.215 ns after phi1 fell at ff_cold, and
       phi1 rose 0.248 ns after phi2 fell, against 0.3 ns.
     - The series devices of each gap gate were as wide as the parallel ones,
       so each gap was one fast gate and one driver.
     - Series NMOS of the NANDs cut to 1.6 um and series PMOS of the NORs to
       4 um. The lighter gate nodes also shortened the phi1e lead, so the delay
       inverters were cut to 0.7 and 1.75 um. The smallest gap is now
       0.345 ns at ff_cold and the longest delay 1.76 ns at ss_hot.
   * - At ff_cold the function bench showed 3.98 V drain to source on
       XNAND1_NA and XNAND2_NA, and 3.68 V at tt on a 3.3 V supply.
     - The late input of each NAND (phi2b, phi1b) drove the device next to
       ground. At the end of track late had already turned the upper device
       off, so the falling phi2b edge coupled through the gate-drain overlap
       of XNAND1_NB into the floating stack node and pulled it to -0.38 V.
     - The series inputs were swapped, so the late input drives the device
       next to the output. The stack node now follows the output through the
       upper device and is grounded before the output falls. The stress fell
       to 3.79 V at ff_cold and 3.48 V at tt.
   * - The keepers XKEEP1 still saw 3.79 V gate to drain at ff_cold.
     - At the start of track start1_n rose 0.11 V above vdd while start1_p
       fell 0.08 V below ground. The rising phi2b couples into start1_n
       through the 5.4 um XNAND1_PB, and the falling phi2 into start1_p
       through XNOR1_NB, before either gate switches.
     - XNAND1_PB and XNAND2_PB were cut to 1.5 um and XNOR1_NB and XNOR2_NB
       to 0.6 um. They only hold the output between the late clock and the
       feedback phase. The stress fell to 3.74 V at ff_cold, and the smallest
       phase gap to 0.327 ns.
   * - At the crossing ss_cold_high (ss, 3.6 V, 0 C) XNOR1_PA saw 3.91 V
       drain to source on the first clock edge.
     - The PMOS stack node of each NOR floats while both of its inputs are
       high. Its start level comes from leakage, and the first falling
       late_b edge coupled it to -0.31 V.
     - A small holding device on each stack node (XSTACK1_N, XSTACK1_P,
       XSTACK2_N, XSTACK2_P), gated by the feedback phase, keeps the node on
       its rail while the series pair is off. The stress is now 3.73 V at
       ss_cold_high and ff_cold, set by edge overshoot on the phase nets.
   * - With the drawn clock generator in the track-and-hold the delay from
       clk to the last phase was 2.53 ns at ss_hot against 2 ns (function
       bench, other blocks schematic).
     - The first layout joined each net's trunks beyond the right edge, 540 fF
       of wiring in all. Local joins cut it to 280 fF, but the weak delay
       inverters and the 1.6 um series pairs still carried the extra load.
     - Delay inverters doubled to 1.4 and 3.5 um, the NAND release PMOS to
       8 um, the NOR release NMOS to 3.2 um, the NAND series NMOS to 2.4 um
       and the NOR series PMOS to 6 um. On the extracted clock generator the
       delay is 1.92 ns at ss_hot and the smallest gap 0.356 ns at ff_cold.
   * - On the extracted track-and-hold the delay was 1.984 ns at ss_hot,
       0.016 ns inside its 2 ns.
     - The phase routes of the assembly add load, and the clk input stage
       and the phi1 drivers were still sized for the estimated wire loads.
     - The clk input inverter and pass gate doubled to 6 and 15 um and the
       phi1 drivers widened to 5 and 12 um. On the extracted track-and-hold
       the delay is 1.851 ns at ss_hot and the smallest gap 0.353 ns at
       ff_cold (function bench).

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The rising settling step read 50 ns at tt.
     - The input was stepped by 1.6 V in 200 ps during the hold being
       measured, and the step coupled through the open input switch as a
       0.46 mV glitch.
     - The input now moves only at the start of a track phase.
   * - One mismatch sample of the offset bench stopped with no operating
       point.
     - At t = 0 the clock is low, so node x floats at DC behind Cs and the
       off switches.
     - ``rshunt=1e12`` in the simulator options. At 1.65 V it leaks 1.65 pA,
       33 nV of droop over a 50 ns hold.
   * - The start-up run from the zero-current state stopped with a time step
       too small.
     - With ``uic`` the supply node and the filtered bias line started at 0 V
       while the supply source stood at vdd.
     - The initial conditions set the supply and both PMOS gate lines to the
       supply level.
   * - The hold-phase noise read 6.5 mV.
     - The 1 GH fixture inductor resonates with Cs near 3 Hz, and the leakage
       noise of the off bottom-plate switch into x peaks there.
     - Noise is integrated from 1 MHz. Below that the track-to-hold sequence
       cancels the op-amp's noise within the 50 ns between sampling and
       reading, and x is reset every cycle.

   * - The first op-amp gain bench read 84.8 dB at a 1.65 V output (tt,
       schematic), against 78.3 dB with x held at AC ground.
     - The stimulus sat on inp while the inductor closed the loop, so both
       inputs moved together and the common-mode gain added to the reading.
     - The stimulus is in series with the loop's inductor, so x moves and inp
       stays still, as in hold. Both ways of reading now agree within
       0.001 dB.
   * - The fixed-resistor op-amp of ``make zero_compare`` had no n1 clamp,
       so its settling could not be set against that of the IP.
     - The fixture was copied from the op-amp before the clamp was added,
       and the comparison then read only steady-state figures.
     - The fixture carries XM13 to XM16 as the IP does. Its 1 pF margins at
       the four sign-off corners moved by under 0.1 degree.

Simulator accuracy
------------------

Every run uses ``method=gear reltol=1e-4``. The settling bench at ss_cold and
the sfdr bench at ss_hot were run once more with ``reltol=1e-5``, outside CI,
on the first cut's schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - reltol 1e-4
     - reltol 1e-5
   * - settle_ns at ss_cold
     - 28.215
     - 28.213
   * - sfdr_db at ss_hot
     - 71.539
     - 71.515

Output noise attempts
---------------------

The row output_noise (at most 150 uV at tt, 3.3 V and 110 C) was missed by the
first cut and met by the second attempt. Each figure below is from
``signoff sim signoff/daetrackhold.toml noise --corner tt --at temp=110`` on
the schematic. For the kept design every other bench was run with
``signoff sim`` at all four corners, and the hold-loop margin with ten
mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 10 50 20 20

   * - attempt
     - design
     - noise_uv (track, hold)
     - outcome
   * - 1
     - First cut: Cc 2.5 pF, I7 480 uA, Rz*gm6 2.5, no output capacitor.
     - 198.7 (99.1, 172.2)
     - missed
   * - 2
     - Output capacitor 2.65 pF, Cc 3.75 pF, I7 600 uA, Rz*gm6 1.86.
     - 136.0 (88.2, 103.5)
     - met, every other row met at every corner

Within the second attempt some variants were ruled out by other rows. PMOS
current sources of 2 um length removed about 7 uV of XM7 noise, but the bias
start-up then took 5.67 us at ss_hot against 5 us. A larger Cc (seven or eight
units) or an output capacitor of 2.9 pF or more reached 127 to 131 uV, but the
settling at ss_cold rose to 38 to 44 ns, because the step to 2.45 V slews and
then overshoots. A wider input pair or a smaller XM3 and XM4 gave no gain.

Device stress attempts
----------------------

The function bench at ff_cold (3.6 V) showed 3.98 V on the clock generator,
above the 3.6 V that its rating exception covers. Each figure below is from
``signoff sim signoff/daetrackhold.toml function`` on the schematic. The phase
rows were read in the same runs.

.. list-table::
   :header-rows: 1
   :widths: 8 36 22 24 10

   * - attempt
     - design
     - stress_v, ff_cold (tt)
     - phase rows
     - outcome
   * - 0
     - First cut.
     - 3.980 (3.681)
     - gap 0.345 ns at ff_cold, delay 1.757 ns at ss_hot
     -
   * - 1
     - Late input of each NAND on the device next to the output.
     - 3.793 (3.484)
     - gap 0.351 ns at ff_cold, delay 1.802 ns at ss_hot
     - kept
   * - 2
     - Attempt 1 with XNAND1_PB and XNAND2_PB of 1.5 um, XNOR1_NB and
       XNOR2_NB of 0.6 um.
     - 3.736 (3.428)
     - gap 0.327 ns at ff_cold, delay 1.738 ns at ss_hot
     - kept
   * - 3
     - Attempt 2 without the keepers XKEEP1 and XKEEP2.
     - 3.737
     - gap 0.280 ns at ff_cold (missed), skew 0.124 ns at ss_cold
     - dropped
   * - 4
     - Attempt 2 with a holding device on each stack node.
     - 3.729 (3.423), 3.734 at ss_cold_high
     - gap 0.329 ns at ff_cold, delay 1.741 ns at ss_hot
     - kept

Removing the keepers moved the largest stress onto the phi1 driver at the
same 3.74 V and cost the phase order, so they stay. After attempt 4 no stack
node leaves the rails. What remains is the overshoot of every fast edge through
gate-drain overlap, 0.06 to 0.12 V beyond a rail. The first inverter on clk
reaches 3.69 V at ff_cold from the 200 ps clock edge alone, and phi1 is lifted
to 3.72 V by XMPRE of the bootstrap switch as the boosted gate rises. At a
3.6 V supply any such overshoot exceeds 3.6 V, so the figure at ff_cold can't
reach 3.6 V with static CMOS and these edges, and slower edges on every phase
net would cost the 0.3 ns phase gap, which is 0.329 ns at ff_cold. The stress
row is therefore not written, and ``stress_overshoot`` stays on the pending
list. The 3.0 V corners are at 3.363 V (ss_hot) and 3.396 V (ss_cold), where
the largest device is XMPROT of the bootstrap switch.

Model
-----

The real-number model ``model/daetrackhold_model.sv`` samples vin when clk
falls and holds it through a single pole with slewing, starting each hold step
from vcm. The sample is

    vin + slope_delay s + slope_square (vin - vcm) s

with s the input slope, and the held target is

    vcm + pedestal + (1 + gain_error) u + square u^2 + cube u^3 + noise,

with u the sample minus vcm. The model bench (``python3 -m model.bench``)
fits every coefficient on the extracted track-and-hold at the corner it is
given and runs the model in Verilator. It runs five decks through signoff's
header and netlist, at most three at a time: the sfdr bench's own record,
nine held levels (``benches/model_levels.sp``), the settling bench, a
continuous track at 4.84375 MHz (``benches/model_tracking.sp``) and the noise
bench. The fit never reads the sfdr record. The 64-sample model record leaves
the noise out, since the transistor transient has none. SNDR comes from a
4096-sample record of 1985 cycles with the noise in.

signoff's netlist holds the listed cell alone. With ``cell =
"daetrackhold_core"`` it is the flat extraction of the core, and with ``cell =
"bootstrap_switch"`` it is that block's schematic, because the core's layout
hides the layouts of its children. A bootstrap-switch deck would therefore
run on the schematic switch. The tracking terms are read instead across Cs
(top minus x) of the extracted core with clk held high after one hold, against
the source voltage, over the last two whole input periods.

The fitted coefficients at tt, from ``signoff sim signoff/daetrackhold.toml
model --corner tt`` on the extracted layout (run ``model_tt_3``):

.. list-table::
   :header-rows: 1

   * - coefficient
     - fitted from
     - tt
   * - pedestal
     - held error at 1.65 V
     - +8.18 mV
   * - gain_error, square, cube
     - the other eight held levels, least squares
     - -0.175 %, 2.7e-5 /V, 5.1e-5 /V^2
   * - slope_delay, slope_square
     - error across Cs against s and (vin - vcm) s
     - -0.221 ns, -9.92 ps/V
   * - latency, time_constant
     - the two steps of the settling bench, the worse of each
     - 2.46 ns, 1.76 ns
   * - slew_rise, slew_fall
     - 10 % to 40 % of the rising and the falling step
     - 52.8 V/us, 80.2 V/us
   * - noise_rms
     - noise bench, track and hold phases, root sum of squares
     - 112.3 uV

.. list-table::
   :header-rows: 1

   * - figure, tt, run model_tt_3
     - extracted transistors
     - model
   * - SFDR, 64-sample sfdr record
     - 78.66 dB (bin 2, second harmonic)
     - 78.32 dB (bin 2)
   * - model minus transistors (model_sfdr_agreement, within 3 dB)
     -
     - -0.34 dB
   * - SNDR, 4096 samples, noise included (stretch, at least 61 dB)
     -
     - 72.59 dB

The model's second harmonic is almost all tracking error (-78.3 dBc from
slope_square, -99 dBc from square). Its third harmonic from cube is
-101.7 dBc. The next transistor bins are -89.4 dBc (bin 25) and -89.6 dBc
(bin 14).

The model bench took 303 s of wall time and 8.8 CPU minutes at tt, with
other runs on the machine. The sfdr record alone took 298 s, so the other
four decks run in its shadow.

Agreement attempts
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 50 20 20

   * - run
     - fit
     - model, transistors
     - sfdr_delta_db
   * - model_tt_2
     - Every deck at ngspice's default tolerances.
     - 78.04, 78.66 dB
     - -0.62
   * - model_tt_3
     - Held levels and tracking run at method=gear, reltol=1e-4 (kept).
     - 78.32, 78.66 dB
     - -0.34

The models configuration sets no ``[spice]`` options, so its decks, the sfdr
record included, run at ngspice's default tolerances. At those tolerances the
nine held errors scattered by up to 72 uV about the fitted cubic, and square
and cube read 8.0e-5 /V and -1.43e-4 /V^2. The two own decks of the fit now
set method=gear and reltol=1e-4, which brings the scatter to 7.7 uV and
leaves slope_square within 0.1 %. The sfdr record's deck from run
``model_tt_2`` was also rerun by hand in ngspice with the same two options
added: 77.82 dB, with the next bins at -100.9 dBc (bin 29) and -107.4 dBc
(bin 4). The transistor figure at the defaults therefore carries about 0.8 dB
of numerical error, and the model lies within 0.5 dB of both readings.

Failures
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A 64-sample model record with only a cubic term was 1.4 mV off its
       expected samples, and then 22 mV off once the model read vin on its
       own grid.
     - Verilator 5.046 rounds ``$realtime`` to whole nanoseconds inside an
       expression, so the input sine moved once every nanosecond and the
       slope read zero between moves.
     - Every use of time copies ``$realtime`` to a variable first. The record
       is now within 2.8 uV of the expected samples, with a fixed lag of
       half the model's 0.1 ns step.
   * - The tracking fit left 1.42 mV rms of error.
     - The input network is of second order, which at 4.84 MHz adds an error
       in phase with the input (+0.25 % of vin - vcm).
     - The fit takes that term as ``track_gain`` and the model leaves it out,
       since it is linear and only scales the tone. The residual is 4.7 uV
       rms, and slope_square moved by 0.1 %.
   * - The first model run (``model_tt_1``) stopped in the settling fit.
     - The settling window began exactly at the clock edge, where the
       record has no point.
     - The window begins 10 ns before the edge.

Planted fault
~~~~~~~~~~~~~

The fault ``input_switch_narrow`` draws and netlists Ms 9.6 um wide instead
of 96 um and rebuilds the layout. It was checked by hand on a copy of the
project: LVS of the core and of the switch still match, and ``signoff sim
signoff/daetrackhold.toml model --corner tt`` on the copy (run ``fault_tt``,
with the fit of run model_tt_3) gave the figures below.

.. list-table::
   :header-rows: 1

   * - figure, tt
     - as designed (model_tt_3)
     - Ms at 9.6 um (fault_tt)
   * - slope_square
     - -9.92 ps/V
     - -55.2 ps/V
   * - transistor SFDR
     - 78.66 dB
     - 63.23 dB
   * - model SFDR (model_sfdr, at least 64 dB)
     - 78.32 dB
     - 63.45 dB, missed
   * - model minus transistors
     - -0.34 dB
     - +0.22 dB

The model follows the transistors into the fault as well. A first candidate,
XMIN's gate on phi instead of the boosted gate, was tried the same way and
left the model SFDR at 78.61 dB (run ``fault_xmin_tt``), so it was dropped.
Its cause was not looked into.

Run time
--------

Most of the sign-off time goes into transients of the extracted track-and-hold,
whose netlist carries every finger as its own transistor. Each transient deck
takes its largest time step from the parameter ``max_step``, and ``make steps``
(``sweeps/steps.sh`` with the list ``sweeps/steps.list``) runs each long bench
at tt and at its row's worst corner at several steps, with ``--at
max_step=...``, and times each run. The tolerances were set before the runs:
SFDR 0.1 dB, settling 0.2 ns, held error and offset 0.05 mV, start-up time
2 %, power 0.01 mW. A step is adopted only where it and every smaller step
stay within the tolerance of the finest run at both corners. The smallest
step of each bench is the print step that the deck used before, when ngspice
took it as the largest step. The finest sfdr, settling and function runs come
from ``signoff sim`` of the same decks before the parameter was added.
Every figure below is from the extracted layout. The times are wall seconds
of single-thread runs on a machine that ran about eight such runs at once.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - largest step
     - figure
     - time steps
     - wall s
   * - sfdr, tt
     - 0.1, **0.25**, 0.5, 1, 2 ns
     - 77.818, **77.885**, 77.934, 77.787, 76.188 dB
     - 81156, 43556, 31202, 25378, 22871
     - 423, **297**, 231, 207, 198
   * - sfdr, ss_cold
     - 0.1, **0.25**, 0.5, 1, 2 ns
     - 71.540, **71.546**, 71.540, 71.760, 75.521 dB
     - 80922, 43540, 31282, 25430, 23054
     - 428, **290**, 231, 211, 226
   * - settling, tt
     - 0.05, 0.1, **0.25**, 0.5, 1 ns
     - 29.287, 29.298, **29.375**, 29.657, 30.537 ns
     - 16598, 8722, 4019, 2465, 1707
     - 67, 45, **32**, 23, 19
   * - settling, ss_hot
     - 0.05, 0.1, **0.25**, 0.5, 1 ns
     - 34.003, 34.014, **34.091**, 34.361, 35.305 ns
     - 16464, 8637, 3966, 2412, 1657
     - 66, 43, **23**, 17, 17
   * - function, tt, first switch sizes
     - 0.1, 0.25, 0.5, 1, 2 ns
     - 9.5736, 9.5724, 9.5732, 9.5601, 9.5069 mV
     - 13152, 7153, 5187, 4226, 3838
     - 71, 64, 56, 40, 37
   * - function, ff_cold, first switch sizes
     - 0.1, 0.25, 0.5, 1, 2 ns
     - 17.755, 17.750, 17.753, 17.750, 17.767 mV
     - 13307, 7252, 5263, 4353, 3934
     - 72, 48, 40, 37, 35
   * - function, tt
     - 0.1, **0.25**, 1 ns
     - 1.7868, **1.7881**, 1.7034 mV
     - 13135, 7119, 4185
     -
   * - function, ss_hot
     - 0.1, **0.25**, 0.5, 1 ns
     - 7.4672, **7.4947**, 7.5651, 7.9149 mV
     - 12833, 6940, 4986, 4084
     -
   * - function, ss_cold
     - 0.1, **0.25**, 1 ns
     - 6.6970, **6.7251**, 7.1793 mV
     - 13107, 7141, 4231
     -
   * - function, ff_cold
     - 0.1, **0.25**, 1 ns
     - 6.8702, **6.8701**, 6.8705 mV
     - 13305, 7253, 4338
     -
   * - startup, tt, three ramps
     - 2, 10, **50**, 200 ns
     - 2.7649, 2.7644, **2.7603**, 2.7134 us (ramp 0)
     - 5061 (ramp 0)
     - 245, 61, **25**, 17
   * - startup, ss_hot, three ramps
     - 2, 10, **50**, 200 ns
     - 3.8043, 3.8038, **3.7999**, 3.7738 us (ramp 0)
     - 5055 (ramp 0)
     - 245, 55, **20**, 12
   * - power, tt
     - 0.1, 0.25, 0.5, **1** ns
     - 3.4642, 3.4642, 3.4641, **3.4639** mW
     -
     - 83, 54, 43, **39**
   * - offset, tt, no mismatch, first switch sizes
     - 0.1, 0.5, **1** ns
     - 8.1786, 8.1819, **8.1805** mV
     -
     - 42, 24, **21**
   * - offset, ss_hot, no mismatch
     - 0.1, 0.25, **1** ns
     - -5.1290, -5.1283, **-5.1269** mV
     -
     -
   * - offset, ss_cold, no mismatch
     - 0.1, 0.25, **1** ns
     - -4.1453, -4.1458, **-4.1447** mV
     -
     -

The adopted step is in bold. The function rows without a note and the
offset rows at ss_hot and ss_cold were run after the bottom-plate switch was
resized (pedestal of the extraction), at every corner, without timing; the
others before it. The function bench first adopted 1 ns from its runs at tt
and ff_cold, the worst corner of the first sizes. After the resize the worst
corner moved to ss_hot, and the clean-clone CI run of commit 461b99b read
7.9149 mV there at 1 ns, 0.45 mV above the 0.1 ns run, because the slow
corners' held error moves more with the step. Every corner of the function
bench was then run at each step, and 0.25 ns is adopted. The figures of that
CI run are otherwise unaffected, since no other bench's step changed. The sfdr record stayed at 0.25 ns then, because the
0.5 ns run at tt moved SFDR by 0.116 dB. The 1 ns run at tt lay within 0.1 dB
again, which shows that at this level the figure scatters with the step
rather than drifting. The clock-phase figures of the function bench (gap,
delay and skew) moved by at most 0.0001 ns at every step, and its window
figure by at most 0.06 mV at 2 ns. At ramp 1 us the start-up time moved by
the same fractions as at ramp 0, and the 100 us ramp reads 0 us at every
step, since the bias settles before the ramp ends. The 100 us ramp took
55,000 time steps at 2 ns and about 2,200 at 50 ns.

Most of the remaining time of the sfdr record is spent at the clock edges,
where the truncation error sets the step whatever its largest value: at 2 ns
the record still takes about 350 time steps a period. KLU in place of the
default sparse solver saved 8 % on the function bench at tt (34.6 against
37.7 s, run by hand in ngspice), which was not worth a second solver.

The model bench runs the sfdr and settling decks with their adopted steps.
At tt (``signoff sim signoff/daetrackhold.toml model --corner tt``, on the
extracted layout) it gave a model SFDR of 78.31 dB, an SNDR of 72.586 dB and
an agreement of +0.425 dB, against 78.31 dB, 72.586 dB and +0.493 dB with the
decks' earlier steps. The agreement moved by the transistor record's own
change (77.885 against 77.818 dB). The bench took 296 s of wall time and
494 s of CPU time, against 457 s and 704 s.
Its held-level and tracking decks (``benches/model_levels.sp`` and
``benches/model_tracking.sp``) kept their steps then, since they run beside
the sfdr record and finish before it. Every step of the model bench was
cut later for CPU time (sign-off on a slower machine, below).

The start-up faults were aimed at the bias block's own configuration, whose
bench ``bias_startup`` ramps the bias block alone with the op-amp's bias line
as its load. Its rows ``bias_startup_current`` and ``bias_startup_release``
hold the same limits as the track-and-hold's start-up rows at the same three
ramps. In a copy of the project with each fault's patch applied and the
layout rebuilt, ``signoff sim signoff/bias.toml bias_startup`` at the four
corners and three ramps left 121.8 to 218 % of the reference in the start-up
device under ``startup_held_on`` and no reference current under
``startup_removed``, at all twelve runs of each. ``signoff run
signoff/bias.toml`` then reported both faults caught, where each had rerun the
twelve start-up runs of the whole track-and-hold before.
The fault ``input_switch_narrow`` stays on the model bench at tt, since it is
the circuit fault that must move a figure of the model, and
``bias_tie_missing`` stays on the kit-rule script, which takes seconds.

Sign-off on a slower machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - On another 8-core machine of this kind the clean-clone CI run of
       commit dd7ca0a stopped after 2578 s with SIGNOFF FAIL on the
       differential configuration, because three diff_sfdr runs were still
       running at their 30-minute time-out.
     - The differential configuration ran at niceness 10 beside the
       single-ended one, each offered every core, so its runs waited behind
       the single-ended runs. That machine also took about twice this one's
       time for the same run (570 to 650 s for diff_sfdr alone).
     - ``scripts/signoff_all.sh`` gives each large configuration its own
       share of the cores, in proportion to its CPU time (3 and 4 of 8), and
       the small configurations one core in turn, all at normal priority.
       The costliest benches were cut (below), and diff_sfdr and the model
       bench have 45 minutes each.

The same commit ran here in a clean clone with an empty HOME in 1472 s, and
passed. Its single-ended configuration took 4239 s of CPU time (user plus
system) and the differential one 5072 s. The bench table of that run showed
how the niced runs waited: its differential runs spanned 10,525 s in all for
about 5072 s of CPU.

The CPU time of each changed bench was measured on single runs at tt, each
``signoff sim CONFIG BENCH --corner tt -j 1`` with its own ``--out``, three
to eight at once on the 8 cores, so that no run shared a core. The same deck
took up to 40 % more CPU time when other work shared the machine (pm_hold
took 11.6 s with five other runs beside it and 16.4 s beside the baseline CI
run), so each before and after pair below was run under a similar load. The ``trtol`` and ``noopiter`` decks were copies of
the benches with the option added, which the repository does not keep.

.. list-table::
   :header-rows: 1
   :widths: 16 8 46 15 15

   * - bench
     - runs
     - cut
     - CPU s a run before
     - after
   * - sfdr
     - 4
     - largest step 1 ns instead of 0.25 ns
     - 327
     - 225
   * - model, and its fault
     - 2
     - the sfdr record at 1 ns, the held-level run at 0.25 ns instead of
       0.1 ns, the tracking run at 0.1 ns instead of 0.05 ns, the noise
       run's track transient at 1 ns
     - 574
     - 346
   * - offset
     - 30
     - a record of 360 ns instead of 660 ns, which reads the two holds after
       the first instead of four holds after the first two
     - 25.4
     - 15.0
   * - pm_hold
     - 44
     - gmin stepping from the start of every operating point
       (``.options noopiter``)
     - 12.5
     - 9.5
   * - pm_track
     - 4
     - track transient at a largest step of 1 ns instead of 0.1 ns
     - 39.8
     - 20.5
   * - noise
     - 1
     - the same
     - 39.0
     - 23.8
   * - diff_sfdr
     - 4
     - largest step 0.5 ns instead of 0.25 ns
     - 310
     - 264
   * - diff_psrr
     - 4
     - twice the default truncation tolerance (``trtol=14``)
     - 232
     - 182
   * - diff_offset
     - 30
     - as offset
     - 24.4
     - 14.7
   * - diff_pm_hold
     - 44
     - gmin stepping from the start, and the common-mode target read in
       the first clocked hold (150 ns) instead of the second (250 ns)
     - 25.9
     - 17.8

Plain Newton failed at every operating point of the clock-held benches and
gmin stepping followed, so ``noopiter`` saves the failed attempt:
3468 against 2172 iterations for pm_hold at tt and 13,210 against 10,572 for
diff_pm_hold. In diff_pm_hold the first clocked hold reads a common mode
4.2 mV above the second (1.6558 against 1.6516 V at tt). The tie is trimmed
onto it, and no margin moved by more than 0.005 deg. In the offset records the
hold after the start reads -0.043 mV at tt and the following four -0.290,
-0.288, -0.286 and -0.285 mV, so the first hold is still left out.

These were tried and not kept:

- diff_sfdr at 1 ns with ``trtol=14``: 186 to 208 s a run, but 79.675 dB at
  ss_hot (82.860 before) and 85.019 dB at ss_cold (88.978), more than a tenth
  of their margins (1.29 and 1.90 dB). At 1 ns alone it took 248 s at tt.
  A likely reason is that the even harmonics cancel only as far as both
  halves are solved alike, which a looser step control can upset. This was
  not looked into further.
- sfdr at 1 ns with ``trtol=14``: 195 s, 77.570 dB at tt. The model agreement
  would have moved by 0.26 dB of the transistor record against its tenth of
  0.245 dB.
- For pm_hold, ``itl1=400`` took 6168 iterations, ``gminfactor=100`` 1947
  (diff_pm_hold 10,208 against 8523 without it), and source
  stepping alone (``gminsteps=0``) failed to find the operating point after
  218,230 iterations.
- ``trtol=14`` on the offset records and ``reltol=1e-3`` on the operating
  points of pm_hold and diff_pm_hold saved no more than the scatter between
  repeated runs of one deck. The offset record took 14.7 s with
  ``trtol=14`` and 18.3 s without it in one batch, and 15.0 s without it in
  another. pm_hold took 9.97 s with ``reltol=1e-3`` and 9.85 s without.
- diff_recovery at 1 ns: 37 to 48 s a run against 48 s, too little to be
  worth the change.

The clean-clone CI run of commit 822863c (empty HOME, 1210 s) is compared with
that of dd7ca0a, with ``python3 -m measure.compare_runs CONFIG BEFORE AFTER``
on the two runs' ``spec/values.csv``, which lists every figure and a tenth of
its margin before. Every figure not listed below is identical. No figure
moved by more than a tenth of its margin. diff_clock_delay is unchanged at
2.0927 ns and still misses its limit.

.. list-table::
   :header-rows: 1
   :widths: 34 22 12 12 10 10

   * - row
     - where
     - before
     - after
     - change
     - tenth of margin
   * - sfdr (dB)
     - tt
     - 77.834
     - 77.711
     - -0.123
     - 1.383
   * - sfdr (dB)
     - ss_hot
     - 72.032
     - 72.681
     - +0.649
     - 0.803
   * - sfdr (dB)
     - ss_cold
     - 71.954
     - 72.180
     - +0.226
     - 0.795
   * - sfdr (dB)
     - ff_cold
     - 83.655
     - 83.433
     - -0.222
     - 1.966
   * - sfdr_typical_stretch (dB)
     - tt
     - 77.834
     - 77.711
     - -0.123
     - 0.783
   * - hold_offset (mV)
     - tt, mean - 3 sigma
     - -0.4107
     - -0.4012
     - +0.0096
     - 1.459
   * - hold_offset (mV)
     - tt, mean + 3 sigma
     - -0.1198
     - -0.1299
     - -0.0101
     - 1.488
   * - model_sfdr_agreement (dB)
     - tt
     - 0.546
     - 0.638
     - +0.092
     - 0.245
   * - model_sndr_stretch (dB)
     - tt
     - 72.596
     - 72.580
     - -0.016
     - 1.160
   * - model_sfdr (dB)
     - tt
     - 78.380
     - 78.349
     - -0.031
     - 1.438
   * - diff_sfdr (dB)
     - tt
     - 100.008
     - 100.089
     - +0.081
     - 3.001
   * - diff_sfdr (dB)
     - ss_hot
     - 82.860
     - 82.116
     - -0.744
     - 1.286
   * - diff_sfdr (dB)
     - ss_cold
     - 88.978
     - 88.184
     - -0.794
     - 1.898
   * - diff_sfdr (dB)
     - ff_cold
     - 109.546
     - 110.622
     - +1.076
     - 3.955
   * - diff_sfdr_typical_stretch (dB)
     - tt
     - 100.008
     - 100.089
     - +0.081
     - 2.001
   * - diff_supply_rejection (dB)
     - tt, 7 cycles
     - 71.675
     - 71.433
     - -0.242
     - 2.167
   * - diff_supply_rejection (dB)
     - tt, 26 cycles
     - 62.835
     - 62.713
     - -0.122
     - 1.284
   * - diff_supply_rejection (dB)
     - ss_hot, 7 cycles
     - 57.100
     - 56.777
     - -0.323
     - 0.710
   * - diff_supply_rejection (dB)
     - ss_hot, 26 cycles
     - 57.873
     - 57.383
     - -0.490
     - 0.787
   * - diff_hold_offset (mV)
     - tt, mean - 3 sigma
     - -0.3022
     - -0.3008
     - +0.0015
     - 0.470
   * - diff_hold_offset (mV)
     - tt, mean + 3 sigma
     - 0.3243
     - 0.3225
     - -0.0018
     - 0.468
   * - diff_phase_margin_hold (deg)
     - tt, ss_cold, ff_cold
     - 68.399, 69.716, 68.518
     - 68.400, 69.713, 68.522
     - at most 0.004
     - 0.840 or more
   * - diff_phase_margin_hold_mismatch (deg)
     - 40 seeds
     -
     -
     - at most 0.004
     - 0.479 or more
   * - diff_cm_margin_hold (deg)
     - tt, ss_cold, ff_cold
     - 119.701, 120.261, 118.727
     - 119.699, 120.256, 118.726
     - at most 0.005
     - 5.873 or more

The single-ended pm_hold, pm_track and noise rows read the same figures to
the last printed digit, and so did every seed of phase_margin_hold_mismatch.
In the model bench the held-level run at 0.25 ns moved the fitted square and
cube terms by 30 and 22 % (2.9e-5 to 3.8e-5 1/V and 8.1e-5 to 9.9e-5 1/V^2,
about 6 uV of held level at the ends of the span), the tracking terms by
less than 0.001 % and the noise by less than 1e-7 of itself. The model's
SFDR moved by -0.031 dB.

The two large configurations took 2850 s (single-ended) and 3631 s
(differential) of CPU time in that run, 6481 s against 9311 s, or 69.6 %
of dd7ca0a's. The clean-clone run of commit e23ff48, whose benches are
those of 822863c, gave every figure the same and took 2792 and 3620 s,
6412 s or 68.9 %. Two more clean-clone runs of the same benches (commits
2f1e979 and 1a59e3f) took 6231 s (66.9 %) and 7012 s (75.3 %) with the same
figures. The CPU time of the same work moves by about 12 % from run to run on
this machine (the README's run of commit 47f3aaa, whose circuits and decks
are those of dd7ca0a, took 8154 s against this page's 9311 s), so the ratio
lies around the 70 % aim rather than safely below it, and the aim was missed
in one of the four runs. Every run's
waiting time in a run queue was under 10 s, against the thousands of
seconds that the niced configuration waited before.

Supply rejection
----------------

The specification gives no supply rejection, so nothing below misses a limit.
The figures are from the corner runs page (supply rejection), on the extracted
layout for ``make psrr`` and on the schematic at tt for the path runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A 20 mV ripple on vdd leaves a spur of -54.2 dBc at 4.0625 MHz (22.2 dB
       of rejection, tt, ``make psrr`` of commit 143179b, extracted layout),
       so under that ripple the SFDR is below the specification's 64 dB.
     - In hold x floats behind Cs, and vdd reaches it through the op-amp's
       input pair, whose well is on vdd and whose tail follows vdd by
       0.27 V/V. The charge on x is fixed at the sampling instant, so the
       change of vdd over the 47 ns to the read reaches the held output.
       The channel charge of the bottom-plate switch, whose phases swing
       from vdd, adds a second part at the sampling edge.
     - None yet. A repair would have to act on x in hold (for example the
       input pair's well on a quieter node) and on the bottom-plate switch's
       drive. Neither was tried.
   * - The first AC estimate of the held ripple gave 23.3 dB at both ripple
       frequencies, against 29.8 and 21.0 dB in the transient (tt,
       schematic).
     - It added the hold-phase gain at vout to the ripple stored across Cs in
       track, but the charge that the hold-phase coupling moves sits on x's
       parasitic capacitance, not across Cs, and is frozen at the sampling
       instant. Only the change of vdd between sample and read reaches the
       output.
     - The AC testbench prints the two phases apart. The hold-phase gain
       times 2 sin(pi f 47 ns) predicts the op-amp's part within 0.3 dB of
       the transient.

Differential mode
-----------------

The figures below come from ``signoff sim`` runs of the differential
configuration (``signoff/daetrackhold_diff.toml``) made while the first cut was
built. They simulate the schematics of ``opamp_fd`` and of the final clock
drivers of that cut with the drawn leaves (bias, clock generator, bootstrapped
switches and sampling switches) from their extractions. The repairs that
followed the second review (tail headroom and the differential clock
generator) have subsections of their own below. The figures of the current
design are in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The output common mode sat 21.5 mV below vcm at tt, close to the
       25 mV row.
     - XM6 with 30 fingers at Vgs3 carried more than the 600 uA of XM7 and
       XM8, because its drain sits at 1.65 V against 1.0 V on XM3.
     - XM6 has 28 fingers of the replica's XM11 finger. The output common
       mode is 2.2 mV from vcm at tt and 12.8 mV at ss_cold.
   * - The output common mode took 44.6 ns to come back within 1 mV after
       the input common-mode step (tt), against 40 ns.
     - Every phase edge with a large differential step kicks the output
       common mode by 70 to 110 mV, because slewing steers the pair and
       moves the first stage's common mode. The common-mode loop crossed
       over at only 8.4 MHz, since the 1.5 pF of sense and refresh
       capacitors drive about 3.5 pF of XM8 gates.
     - XM8 at L = 0.5 um, which gives the same gm for a quarter of the gate
       charge, and the output capacitor moved across the two outputs, where
       it loads the difference only. Crossover 19.9 MHz, step 35.2 ns at tt
       and 38.5 ns at ss_hot. XM8 at 150 um put the output common mode
       37 mV high, so it is 112.5 um. The whole of M7 under control at
       L = 0.5 um stopped its transients at the first step and was dropped.
   * - The track-phase margin was 47.0 deg at tt with the single-ended pair
       (250 um) at 300 uA.
     - Twice the current raised gm1 and the unity-gain crossover.
     - The pair is 125 um, which keeps gm1 near the single-ended pair's:
       52.9 deg at tt and 48.7 deg at ss_hot. With 250 um and the final
       output stage, ss_hot read 43.0 deg.
   * - Every transient with a 1 GH inductor from the common-mode tie to cmfb
       stopped with "timestep too small" within its first picoseconds.
     - At the first time steps the inductor's branch equation carries
       coefficients near 1e18 and leaves the matrix ill-conditioned.
     - The tie is a noiseless 1 Gohm resistor. Its time constant of
       milliseconds leaves the running circuit to the refresh.
   * - The clock-held operating points of the loop-gain and noise benches
       put both outputs at 3.29 V with the input pair cut off, also with
       nodesets at the running state.
     - With each x tied to its own output (through a fixture in hold, by the
       bottom-plate switch in track), the input pair closes a common-mode
       loop with a second solution, whose tail sits at vdd.
     - The fixtures hold each x at vcm plus its half of the output
       difference, which fixes x's common mode and leaves the differential
       loop to the circuit.
   * - The held operating point's output common mode was 10 to 11 mV from the
       clocked run's, just beyond the 10 mV check.
     - The 1 Tohm shunt that the simulator options (``rshunt``) put on every
       node pulls the nodes behind the 1 Gohm ties by 0.1 %. Without the
       shunt the two agree within 0.3 mV (design review, D10). The first
       reading blamed the refresh switches' charge.
     - A trim source in the tie moves it onto the clocked run's common mode
       before the clock is held. The trim is printed with the operating point
       and the post refuses one above 20 mV, so a tie cannot trim a dead
       op-amp into the check.
   * - Short transients of the clock-held benches stopped at their first
       steps at some corners and not at others.
     - The operating point of those benches is hard, and the clock
       generator's keeper pairs could settle midway and flip at the first
       step. A print step of 0.1 ns also started the run with very small
       steps.
     - The keeper nodes start in their hold state (``.ic``), and the short
       transients use a 1 ns print step.
   * - The slewing time read 1.6 ns at tt and then 2.45 ns at ss_hot, far
       shorter than the 8 ns ramp of the differential output.
     - The feedback switches' connection kick is steeper than slewing and
       was taken as the peak slope. A fixed 2 ns skip from the clk edge did
       not clear it at ss_hot, where the phases arrive 2.1 ns after clk.
     - The peak slope is searched from 1.5 ns after the output first moves
       by 5 % of its step. The slewing times now read 10.0 to 16.2 ns.
   * - The whole hold-loop bench gave no figure at ss_hot, so its
       differential and common-mode rows went unmeasured there too.
     - Its post stopped at the first-stage loop, whose reading is refused
       at ss_hot.
     - The first-stage loop has its own bench, ``diff_stage1``.
   * - The noise bench wrote the wrong plots.
     - The extra operating points shifted ngspice's plot numbers.
     - It writes ``setplot previous`` after each noise analysis.
   * - A 10 us supply ramp with vcm and the inputs present, and an input
       common mode dipping to 1.05 V at ss_hot, left both outputs at vdd for
       good (design review, D6).
     - With x's common mode near vdd the input pair is cut off, n1 falls to
       its clamp and the fixed half of each second-stage source (XM7, gate on
       vbpf) holds the output at vdd. In track each x joins its output, which
       keeps the pair off, and the common-mode feedback can only turn off XM8.
     - XM7's gates move to cmfb, so the whole source is under common-mode
       control. The bench ``diff_recovery`` starts with both outputs, both x
       nodes and cmfb at vdd. Before the fix it held 0.80 V of error and the
       common mode 1.64 V high at tt; after it, 2.05 mV and 15.7 mV worst in
       the tenth hold. The output common mode of the function bench fell
       from 12.8 to 5.6 mV worst.
   * - clk to the last phase reads 2.13 ns at ss_hot at the differential top,
       against 2 ns.
     - The drawn clock generator reaches its own phi1 1.88 ns after clk at
       ss_hot even with the light load of the final drivers, and one
       inverter adds the rest.
     - Six attempts at ss_hot did not meet it, with the gap at ff_cold
       beside them: phi1 and phi2 inverters of 12/30 um 2.130 ns
       (0.417 ns), 24/60 um 2.337 ns (0.464 ns), 6/15 um 2.100 ns
       (0.354 ns), 4/10 um 2.162 ns (0.318 ns), 8/20 um 2.093 ns
       (0.379 ns), and phi1 and phi2 straight from the generator with no
       driver 2.225 ns (0.390 ns). The differential clock generator below
       replaces the generator and the drivers.
   * - At ss_hot the first-stage loop bench reads a return ratio of -70 at
       1 kHz, so no margin is read.
     - At 3.0 V the tail device XM5 is at the edge of saturation (0.41 V
       across it, tail at 2.59 V). The output common mode reaches x through
       Cs in hold and moves the tail, which changes the load current and the
       second stage's current in the direction that moves the output further.
       The break between the sense mid-point and the load gates sees that
       positive path together with its own loop. A 250 um pair did not
       change the sign.
     - The reading was the bench's, not the loop's (design review, D14).
       The ties from the fixtures to x were 1 Gohm, so the path from the
       outputs through Cs, x, the pair's source, the tail, n1 and M6 back to
       the outputs stayed closed behind the break, and the bench read the
       first-stage loop divided by one less that path's gain. At ss_hot that
       gain passed one. After the clocked run the bench now takes the ties to
       2 ohm, which holds x's common mode at every frequency, and the outer
       path keeps its own row with the first stage closed
       (``diff_cm_margin_hold``). With the weak ties, holding x's common mode
       below 100 kHz only had given readings above 300 deg. The margin is
       now 126 to 129 deg at every corner, with a loop gain of 77 to 85 at
       1 kHz, before and after the tail change below.

The stress run of the review's case D5 (``make diff_stress`` on commit
59cbce3, ff_cold, each input at 2.45 V in turn with the input common mode at
1.75 V, then at 1.55 V) put the boosted gates at 5.62 V and the protection
device's Vds at 3.23 V against its 3.3 V rating. The largest device voltage,
3.77 V, is the clock generator's keeper overshoot already listed for the
single-ended design (``stress_overshoot``). The power-up case of the design
review (D6) was run with ``make diff_powerup`` on the circuits of commit
47f3aaa: a 10 us supply ramp from 0 V with vcm, both inputs (0.8 V
differential) and the clock present from the start, judged in the tenth hold
after the ramp. tt, ss_hot and ss_cold ran with a largest time step of 1 ns
and read 1.85, 1.93 and 1.70 mV of differential error with the output common
mode 3.06, 2.59 and 2.42 mV from vcm. At ff_cold that step stopped the run at
4.65 us, inside the ramp, with "timestep too small", so the testbench now
takes 0.5 ns, with which ff_cold read 2.05 mV and 5.23 mV. Before the fix of
D6 the reviewer's own runs of this case stayed with both outputs at vdd at tt
and ss_cold.
Tail headroom
~~~~~~~~~~~~~

With the input common mode 0.1 V below vcm, each x sits 0.1 V above vcm in
hold, and the pair's source rises with it (design review, D15). Before any
change the testbenches were extended to show it: ``diff_function`` and
``diff_settling`` run a second time with the input common mode at 1.55 V and
the span cut to 1.4 V (rows ``diff_function_low_cm`` and
``diff_settling_low_cm``), ``diff_cm_step`` steps the input common mode down
as well as up, and ``diff_pm_hold`` prints the tail's Vsd - Vdsat and output
resistance at each operating point, with a fourth point at the low input
common mode (figure ``tail_headroom_mv``). Vdsat is the kit model's own
(``vdss``). The first table holds the figures of the first-cut op-amp, from
``signoff sim`` runs of each bench at each corner on the circuits of commit
8485591 with these testbenches (schematic op-amp, extracted leaves).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - first-cut op-amp
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tail Vsd - Vdsat, input common mode 1.65 / 1.55 V (mV)
     - 583 / 484
     - 159 / 66
     - 251 / 152
     - 926 / 828
   * - tail output resistance at 1.55 V (kohm)
     - 102
     - 8.5
     - 33.7
     - 133
   * - held error at 1.55 V (mV)
     - 3.27
     - 2.93
     - 2.90
     - 3.59
   * - settling at 1.55 V (ns)
     - 22.7
     - 27.2
     - 29.6
     - 17.9
   * - common-mode step, worst of up, back, down, back (ns)
     - 33.6
     - 37.3 (down)
     - 33.8
     - 33.5

By the model's Vdsat (0.25 V at ss_hot, against the review's square-law
0.36 V) the tail stayed in saturation, with 66 mV to spare at ss_hot, and
every row was met. The output resistance tells the rest: 8.5 kohm at ss_hot
with 0.31 V across the tail, against 102 kohm at tt, so the tail sat in the
knee of its curve, where its current and the pair's common-mode rejection
move with x. The pair therefore has the low-saturation tail that the review
proposed: XM5 three times as wide at its 1 um length (1800 um, Vdsat 0.17 V
at ss_hot by the model), with its gate on a diode of its own (XM17, 60 um)
that a cascoded copy of the replica stack (XM18, XM19) feeds with 20 uA. The
wider pair, a move of x's common mode and an NMOS pair were not tried, since
the review had rejected them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - With the new tail alone, the common-mode step took 43.1 to 46.0 ns at
       every corner and the output common mode read up to 17.2 mV from vcm
       at the low input common mode (``signoff sim`` at each corner).
     - Every phase edge moves the tail node, and the 1800 um device couples
       that step into its gate through its overlap. The diode alone holds
       the gate with about 6.7 kohm against 6 pF, so the tail current took
       about 40 ns to recover.
     - 16.8 pF from the tail gate to vdd (two 8.4 pF units, as on the bias
       line), so the kicks of the two phases average out over a period.
       8.4 pF gave 37.3 ns and 38.8 ns at ss_hot and tt, 16.8 pF 34.2 ns
       and 35.3 ns.

The second table holds the figures of the new tail from ``signoff run`` of
the differential configuration on the circuits of commit db961aa (schematic
op-amp and final clock drivers, extracted leaves).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - low-saturation tail
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tail Vsd - Vdsat, input common mode 1.65 / 1.55 V (mV)
     - 637 / 538
     - 223 / 129
     - 299 / 200
     - 979 / 881
   * - tail output resistance at 1.55 V (kohm)
     - 99.7
     - 23.5
     - 56.7
     - 113
   * - held error at 1.55 V (mV)
     - 3.26
     - 2.92
     - 2.90
     - 3.59
   * - settling at 1.55 V (ns)
     - 22.8
     - 27.3
     - 29.7
     - 17.9
   * - common-mode step, worst of the four (ns)
     - 35.3
     - 34.2
     - 32.3
     - 37.5 (up)
   * - output common-mode loop margin in hold (deg)
     - 118.5
     - 118.8
     - 118.9
     - 117.5

The larger tail capacitance took 1 to 1.5 deg off the output common-mode loop
in hold. Power at tt rose from 6.92 to 7.01 mW against 7.2 mW. The diode
branch accounts for 66 uW of the rise, and the rest was not broken down. Supply rejection at ss_hot moved from 56.8 to
60.1 dB at 1.09 MHz and from 57.4 to 53.8 dB at 4.06 MHz, against 50 dB (the
earlier figures from the clean-clone CI run of commit 1a59e3f). The
first-stage loop reads 126 to 128 deg.

Differential clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut reached its phase nets through the drawn generator's own output
inverters and then one driver for each net, seven stages from clk, and read
2.093 ns from clk to the last phase at ss_hot (design review, D16). The
differential top now has a generator of its own, ``clock_gen_diff``, whose
output inverters drive the phase nets of both halves directly. It is the
single-ended circuit with some stages widened, in a file of its own, because
LVS judges a cell at its own sizes: ``signoff extract`` of the single-ended
configuration on a copy of ``clock_gen`` whose output widths were
subcircuit parameters matched the drawn generator with today's sizes as the
defaults, and failed as soon as one default changed (XINVP1_N at 7 um against
5 um drawn). A parametrised cell would also have been simulated from the
single-ended extraction wherever the differential configuration names
``clock_gen``, whatever widths an instance passed.

The generator is simulated from its schematic until it is drawn, and the
schematic is much faster than a drawing. The single-ended generator alone
reads 1.795 ns at ss_hot on its schematic and 2.278 ns on its extraction
(``signoff sim signoff/clock_gen.toml clock_gen``). Each attempt was therefore
read twice with ``diff_function``: on the schematic, and as a drawn estimate,
the single-ended generator's extracted netlist with only the resized devices
changed, which leaves out the longer wires of a differential drawing. A
chain fast enough for the drawn estimate leaves thin phase gaps on the
schematic, so both were balanced. Each cell gives clk to the last phase at
ss_hot and the smallest phase gap at ff_cold, in ns. Widths are NMOS/PMOS, and
each attempt changes the one named.

.. list-table::
   :header-rows: 1
   :widths: 6 54 20 20

   * - #
     - change
     - schematic
     - drawn estimate
   * - 1
     - output inverters only: phi1 8/20, phi1e 18/45, phi2 8/20 um
     - 1.839 / 0.353
     - 2.209 / 0.435
   * - 2
     - 1 with phi1 and phi2 at 12/30 um
     - 1.934 / 0.371
     - 2.229 / 0.453
   * - 3
     - 1 with phi1 and phi2 at 6/15 um
     - 1.847 / 0.353
     - 2.271 / 0.446
   * - 4
     - 1 with phi1e at 24/60 um
     - 1.910 / 0.363
     - 2.264 / 0.432
   * - 5
     - 1 with the input stage at 9/22.5 um
     - 1.769 / 0.356
     - 2.140 / 0.439
   * - 6
     - 5 with the delay pair at 2.1/5.25 um
     - 1.677 / 0.299
     - 1.990 / 0.400
   * - 7
     - 5 with NAND 3.6 um (release 12 um), NOR 4.8/9 um
     - 1.699 / 0.289
     - 1.943 / 0.328
   * - 8
     - 5 with the delay pair at 2.1/5.25 um, NAND 3.2 um (release 11 um), NOR 4.4/8 um
     - 1.591 / 0.308
     - 1.815 / 0.364
   * - 9
     - 8 with NAND 3.0 um (release 10 um), NOR 4.0/7.5 um
     - 1.606 / 0.306
     - 1.849 / 0.381
   * - 10
     - 8 with the input stage at 12/30 um
     - 1.552 / 0.312
     - 1.780 / 0.368
   * - 11
     - 10 with the delay pair at 1.75/4.4 um
     - 1.598 / 0.315
     - 1.843 / 0.363
   * - 12
     - 8 with the delay pair at 1.75/4.4 um
     - 1.637 / 0.311
     - 1.878 / 0.360
   * - 13
     - 11 with phi1e at 24/60 um
     - 1.635 / 0.313
     - 1.871 / 0.362
   * - 14
     - 11 with XNAND1_PA at 14 um
     - 1.630 / 0.322
     - 1.865 / 0.377
   * - 15
     - 11 with XINVP1_N at 10 um
     - 1.627 / 0.329
     - 1.869 / 0.380
   * - 16
     - 14 and 15 together
     - 1.659 / 0.330
     - 1.892 / 0.393
   * - 17
     - 15 with the XNAND1 series pair at 3.6 um
     - 1.593 / 0.324
     - 1.826 / 0.375
   * - 18
     - 15 with XINVP2B_P at 24 um (kept)
     - 1.605 / 0.330
     - 1.838 / 0.381

Attempts 6 and 7 closed the gap at ff_cold below 0.3 ns on the schematic.
Attempt 18 is kept: input stage 12/30 um, phi1e inverters 18/45 um, delay
pair 1.75/4.4 um, NAND series pair 3.2 um with an 11 um release device, NOR
4.4/8 um, phi1 10/20 um, phi1b 8/20 um, phi2 8/20 um and phi2b 8/24 um. The
keeper overshoot at ff_cold rose from 3.719 V (attempt 1) to 3.760 V, within
the 3.77 V that ``stress_overshoot`` already lists. The drawn estimate leaves
about 0.16 ns at ss_hot for the wires of the differential drawing, and the
finger counts differ from the single-ended generator's, so one width factor
in the layout script will not reproduce them.

The generator with the low-saturation tail gave these figures in ``signoff
run`` of the differential configuration on commit 611ffcb (schematic op-amp
and generator, extracted leaves).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - differential generator
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - clk to the last phase (ns)
     - 1.092
     - 1.605
     - 1.238
     - 0.864
   * - smallest phase gap at vdd/2 (ns)
     - 0.423
     - 0.608
     - 0.467
     - 0.330
   * - complement skew (ns)
     - 0.057
     - 0.073
     - 0.070
     - 0.047
   * - held error, eight levels (mV)
     - 3.64
     - 3.59
     - 3.38
     - 4.02

Power at tt fell from 7.01 to 6.94 mW with the final drivers gone.

Mismatch and SFDR
~~~~~~~~~~~~~~~~~

The difference cancels the even harmonics only to the matching of the halves,
so ``diff_sfdr_mismatch`` runs the SFDR record with three fixed mismatch seeds
at ss_hot, the corner with the least SFDR, and the post prints the second and
third harmonics beside it. In the run of commit 611ffcb the three seeds read
82.1 to 83.5 dB against 81.5 dB without mismatch. The third harmonic sets
every figure, and the second stays 105 dB or more below the tone. The run of
commit db961aa, with the final drivers, read 77.9 to 81.0 dB.

Planted fault
~~~~~~~~~~~~~

``cmfb_sign_turned`` joins the output common-mode sense capacitors to the
first stage's load gates in place of cmfb, in a copy of the op-amp. The output
common mode then runs to a rail: at tt ``diff_function`` read 1631 mV from
vcm against the 25 mV of ``diff_output_common_mode``, which catches it at
every corner. The clock-held testbenches refuse such a run at their
operating-point check, so the fault aims at the function testbench, which
measures it.

Differential layout
~~~~~~~~~~~~~~~~~~~

The differential track-and-hold is drawn as three views of its own beside the
single-ended leaves that it reuses. ``layout/opamp_fd.py`` draws the op-amp,
``layout/clock_gen.py`` draws the differential clock generator when it is run
with ``-rd cell=clock_gen_diff``, and ``layout/daetrackhold_diff_core.py``
places the blocks and routes between them. The placing and routing steps that
both assemblies use are in ``layout/assembly.py``. Each view has a
configuration of kind analog with DRC, LVS and one row
(``signoff/opamp_fd.toml``, ``signoff/clock_gen_diff.toml`` and
``signoff/daetrackhold_diff_core.toml``).

The op-amp is 348 by 242 um, drawn about one vertical axis. The input pair is
in common centroid on two rows (``DABCBAD`` and ``DABBCAABD``, with end and
centre dummies), the tail as six 300 um units beside the pair's centroid, and
the second-stage row holds the halves of XM6P, XM6N, XM4 and XM3 as
``PN4334NP`` between the two XMZ, which are mirrored. The two halves' Cc units
form one array, ``PPP NNN``, with XCOD in its centre gap. The sense, refresh
and first-stage sense capacitors are mirrored above the refresh switches. The
left edge carries inn, outp and sensep, the right edge their mirror images,
and every other port is on the top edge near the axis. Each device keeps the
schematic's length and finger width, and LVS joins the pieces of a device that
is split into units.

The clock generator script reads each device's width and finger count from
the cell's own netlist and fails when a netlist's nets disagree with its
column table. ``clock_gen_diff`` shares Metal3 tracks between nets whose
trunks do not overlap, at a 1.4 um pitch. ``clock_gen`` keeps one track a
net at 0.7 um, and its GDS is unchanged: the records are identical apart from
the time stamps that KLayout writes, and an XOR of the two layouts is empty.

The assembly places the op-amp on the axis with its inputs level with the x
pins of the sampling switches. Half p (sampling switches, then the
bootstrapped switch further out) is left of the op-amp and half n is its
mirror image. The clock generator is flipped above a band of Metal5 tracks,
with the bias block beside it. Every phase leaves the generator on a feed
track to the axis and meets its main track there, so both halves hang on one
tee. The routes from the generator's pin to each half are mirror images, and
the script prints their lengths and stops when they differ: 551.17 um for
phi1e and 546.58 um for phi1eb to either half. Note that the extraction is of
capacitance only, so no simulation shows a skew from unequal lengths.

Attempts on the differential generator's delay
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The generator's own bench (``clock_gen_diff``) first loaded each phase with
twice the single-ended bench's cmim stand-ins for the switch gates. With those
loads no track order met 2 ns at ss_hot on the extraction. The table gives the
delay at ss_hot and the smallest gap at ff_cold of each drawing, with
``clock_gen_diff.wiring_fF``, on that first bench.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - drawing
     - delay, ns
     - gap, ns
     - wiring, fF
   * - column table order, one track a net, 0.7 um pitch
     - 2.516
     - 0.414
     - 360.6
   * - columns regrouped (phi1e inverters, phi1 gates, input stage and delay
       pair, phi2 gates)
     - 2.499
     - 0.408
     - 362.0
   * - regrouped, 1.0 um pitch
     - 2.453
     - 0.391
     - 356.8
   * - regrouped, shared tracks, 1.0 um
     - 2.375
     - 0.374
     - 344.4
   * - ring order, shared tracks, 1.0 um
     - 2.386
     - 0.390
     - 365.0
   * - regrouped, shared tracks, 1.4 um
     - 2.360
     - 0.371
     - 351.9
   * - column table order, shared tracks, 1.4 um (kept)
     - 2.352
     - 0.370
     - 316.2
   * - column table order, shared tracks, 2.0 um
     - 2.359
     - 0.371
     - 342.5

The same bench read 2.176 ns on the generator's schematic, and 1.779 ns with
the single-ended stand-ins, while the differential top had read 1.605 ns on
that schematic. The stand-ins carried more charge than the switches that they
stood for, so the bench now loads the generator with both halves' bootstrapped
and sampling switches themselves, their inputs and outputs at vcm, beside the
refresh switches' gates and 60 fF of route on each phase. On the kept drawing
it reads 1.682 ns at ss_hot and a gap of 0.328 ns at ff_cold (``signoff run``
of ``signoff/clock_gen_diff.toml`` on commit 1021c98).

At the differential top the assembly's first routing read 1.993 ns from clk
to phi1 at ss_hot (``signoff run`` of the differential configuration on
commit 2b343a6). The gap columns between each bootstrapped switch and its
sampling switches were 0.8 um apart, as in the single-ended core, with phi1e
beside phi1eb, phi2 beside phi2b and phi1 beside phi1b, and the main tracks
were in the same order. Each complementary pair coupled 58 fF, which counts
twice since the two edges move in opposite directions. The columns are now
1.6 um apart with another net between complementary phases, and the main
tracks are 3 um apart in the order phi1e, phi2, phi1, phi1eb, phi2b, phi1b.
The complementary couplings fell to 11 to 25 fF and the delay to 1.872 ns.

Joined fingers
^^^^^^^^^^^^^^

Magic writes every finger as a transistor of its own, 796 of them in the
differential core against 148 devices in its schematic. With every multi-finger
device of the op-amp and the generator split into single fingers,
``diff_function`` at tt took 287 s against 95 s on the schematic, and the
whole differential configuration would have taken three times its CPU time.
``scripts/merge_fingers.py`` joins the fingers of each transistor back into
one device with the fingers' widths, areas and perimeters summed and a
finger count, and keeps every wiring capacitor. It names each joined device
after the one schematic device with the same model, nets and length, so the
testbenches can probe the tail as ``xamp_xm5``. ``make`` runs ``signoff
extract`` on the assembly and then the script, and the differential
configuration simulates that netlist (``extracted``), which signoff holds to
the schematic. The assembly's own configuration simulates Magic's netlist
unchanged.

On the single-ended core the joined netlist read ``function`` at tt as
1.707 mV of held error against 1.788 mV on Magic's netlist, with the phase
gap 0.4654 against 0.4659 ns and clk to the last phase 1.2339 against
1.2346 ns, in 17.8 s against 62.0 s. The single-ended configuration keeps
Magic's netlist. The held error at zero input of the drawn differential
track-and-hold reads 0.006 to 0.013 mV on Magic's netlist (assembly row) and
the mean of the 30 mismatch seeds of the differential hold offset -0.02 mV on
the joined one.

Extracted against schematic
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The schematic column is the ``signoff run`` of commit 611ffcb, with the op-amp
and the generator as schematics and estimated wire loads in the core. The
extracted column is the ``signoff run`` of the differential configuration on
commit 1021c98, on the joined extraction of the drawn track-and-hold. Each
figure is the worst over the row's corners.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - row
     - limit
     - schematic
     - extracted
     - share of the margin
   * - ``diff_function``
     - 20 mV
     - 4.02
     - 4.05
     - 0.2 %
   * - ``diff_function_low_cm``
     - 20 mV
     - 3.51
     - 3.56
     - 0.3 %
   * - ``diff_output_common_mode``
     - 25 mV
     - 5.54
     - 9.67
     - 21 %
   * - ``diff_sfdr``
     - 70 dB
     - 81.5
     - 80.7
     - 7 %
   * - ``diff_sfdr_mismatch``
     - 70 dB
     - 82.1
     - 78.5
     - 30 %
   * - ``diff_settling``
     - 40 ns
     - 30.7
     - 30.8
     - 0.6 %
   * - ``diff_settling_low_cm``
     - 40 ns
     - 29.3
     - 29.4
     - 0.6 %
   * - ``diff_cm_step``
     - 40 ns
     - 37.5
     - 29.5
     - gained
   * - ``diff_cm_rejection``
     - 1 mV
     - 0.022
     - 0.040
     - 1.8 %
   * - ``diff_phase_margin_hold``
     - 60 deg
     - 65.5
     - 64.7
     - 15 %
   * - ``diff_phase_margin_hold_mismatch``
     - 60 deg
     - 64.9
     - 63.5
     - 29 %
   * - ``diff_cm_margin_hold``
     - 60 deg
     - 117.5
     - 116.7
     - 1.4 %
   * - ``diff_stage1_margin``
     - 60 deg
     - 126.1
     - 122.7
     - 5 %
   * - ``diff_phase_margin_track``
     - 45 deg
     - 48.7
     - 48.0
     - 19 %
   * - ``diff_cm_margin_track``
     - 45 deg
     - 113.0
     - 112.1
     - 1.3 %
   * - ``diff_hold_offset``
     - 5 mV
     - -0.28, +0.23
     - -0.41, +0.37
     - 3 %
   * - ``diff_output_noise``
     - 200 uV
     - 181.5
     - 181.8
     - 2 %
   * - ``diff_supply_power``
     - 7.2 mW
     - 6.94
     - 6.98
     - 17 %
   * - ``diff_supply_rejection``
     - 50 dB
     - 53.4
     - 51.0
     - 69 %
   * - ``diff_recovery_error``
     - 20 mV
     - 2.00
     - 2.01
     - 0.1 %
   * - ``diff_recovery_common_mode``
     - 25 mV
     - 13.8
     - 18.7
     - 44 %
   * - ``diff_clock_phase_order``
     - 0.3 ns
     - 0.330
     - 0.393
     - gained
   * - ``diff_clock_delay``
     - 2 ns
     - 1.605
     - 1.872
     - 68 %
   * - ``diff_clock_complement_skew``
     - 0.2 ns
     - 0.073
     - 0.046
     - gained
   * - ``diff_opamp_gain``
     - 66 dB
     - 69.2
     - 69.3
     - gained

The start-up rows read the same on both (3.47 us, 16.2 uA and 3.2e-5 %). The
drawn track-and-hold carries 3746 fF of wiring
(``daetrackhold_diff_core.wiring_fF``): 2124 fF in the op-amp, 316 fF in the
generator, 432 and 282 fF in the two bootstrapped and two sampling switches,
110 fF in the bias block, and about 480 fF in the assembly's own routes.

Three rows lose more than a third of their margin. The delay is clk rise to
phi1 rise at ss_hot. In the extraction phi1 carries 199 fF of wiring: 54 fF
on the assembly's routes (the schematic estimated 60 fF), 56 fF on the
op-amp's refresh switch lines, 69 fF inside the two bootstrapped switches
(which the schematic run already had) and 21 fF at the generator's output.
The generator's inner nets carry the rest of its 316 fF, 21 to 37 fF each on
early_a, early_b, late, late_b and the four start nets. The other phases
carry 109 to 185 fF, of which 54 to 67 fF is route.

The supply rejection at 4.06 MHz and ss_hot falls from 53.4 to 51.0 dB because
of the op-amp's first-stage wiring, which is not symmetric: n1p couples
15.0 fF to clampg and 14.9 fF to tailg, two nodes that follow vdd, and n1n has
neither, while n1n couples 10.4 fF to the other half's output ampp. With the
391 fF on the first-stage nets (n1p, n1n, cmmid, cmgate, zcp, zcn, clampg and
clampmid) taken out of the joined netlist, the run reads 56.9 dB. Without the
wiring of cmfb it reads 51.5 dB, and without that of tail and tailg 51.4 dB
(``signoff sim`` of ``diff_psrr`` at ss_hot and 26 cycles on copies of the
netlist of commit 1021c98). A later drawing of the op-amp can mirror its
first-stage tracks as well as its devices.

The output common mode in the tenth hold after the start with both outputs,
both x nodes and cmfb at vdd rises from 13.8 to 18.7 mV at ss_cold because of
cmfb's 289 fF of wiring, 282 fF of it in the op-amp: 121 fF to vdd, 47 fF to
the two outputs, 44 fF to phi2 and phi2b and 23 fF to vbpf. The refresh shares
its 0.25 pF steps with that node as well as with the 1 pF of sense capacitance.
With cmfb's wiring taken out the row reads 13.4 mV, and without its 121 fF to
vdd alone 18.0 mV (``signoff sim`` of ``diff_recovery`` at ss_cold, as above).

Planted layout fault
^^^^^^^^^^^^^^^^^^^^

``xn_stub_beside_phi1e`` leaves a spare stub of half n's x node in the
assembly, on Metal5 160 um along the phi1e trunk, in a copy of the layout
script. LVS still passes. The stub couples 19.2 fF from phi1e onto xn, whose
falling edge then adds a pedestal to half n alone, and the assembly's row
(held differential error at zero input, within 5 mV) reads -19.8 to -28.2 mV
at the four corners against 0.006 to 0.013 mV for the drawn core
(``signoff run`` of ``signoff/daetrackhold_diff_core.toml`` on commit
1021c98). A skew between the halves' phi1e routes, the other case that the
plan's budget names, cannot be planted this way: the extraction holds no
resistance, so a longer route only adds capacitance to the one phi1e net.
``cmfb_sign_turned`` is now netlisted and drawn, and reads 1505 to 1943 mV
of output common mode at the four corners on the joined extraction.

Layout failures
^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - ``opamp_fd``: TGO.e, a notch in the thick gate oxide of the upper pair
       row.
     - The script's oxide box stopped 0.4 um above the active, and the
       PCell's own reaches 0.62 um.
     - The box reaches 0.7 um.
   * - ``opamp_fd``: M4.b and V3.b.
     - The link to XCSP's plate came 0.15 um from XM16P's own join to n1p.
     - The sense capacitor links moved to 92.5 um from the axis. The
       script's own check of nets meeting on a routing layer then caught a
       similar clash of n1n and the replica.
   * - ``opamp_fd``: V2.a between the refresh switches.
     - Each PMOS switch's drain drop and its NMOS twin's were 0.12 um apart,
       so their Via2 cuts overlapped.
     - The NMOS switches moved by 0.88 um, so both drops share one column.
   * - ``opamp_fd``: TM1.b, and XCF2's top plate open in LVS.
     - The TopMetal1 strip between XCF1 and XCF2 reached only the plates'
       edges, because a 75 um cmim insets its TopMetal1 more than the small
       units do.
     - The strip overlaps each plate by 3 um.
   * - ``opamp_fd``: LVS, port vbp lacks one rppd end.
     - XRF's pad offset was estimated and sat 0.6 um off the pin's column.
     - The offset is measured from the PCell.
   * - ``opamp_fd``: LVS, a floating net on the one-finger pair dummies.
     - Their tie bar across all strips was missing.
     - The bar is drawn.
   * - ``opamp_fd``: LVS, the lower pair row's sources reach tail only through
       the well.
     - The tail join at 22 um from the axis missed that row's tap strip,
       which ends at 19.4 um.
     - The join is at 12 um.
   * - ``opamp_fd``: the top pins ended 0.15 um short of the outline.
     - The end cap of a 0.3 um Metal4 wire set the bounding box.
     - The pin boxes end at the measured top of the outline.
   * - ``clock_gen_diff``: the md5 of a rebuilt ``clock_gen.gds`` never
       matched, with the script unchanged too.
     - KLayout writes a time stamp into each library and cell header.
     - The GDS records are compared with the time stamps masked, and with an
       XOR of the layouts.
   * - ``clock_gen_diff``: the generator's bench missed 2 ns at ss_hot on
       every drawing (2.352 ns at best).
     - Twice the single-ended cmim stand-ins carried more charge than the
       switches of both halves (attempts above).
     - The bench is loaded with the switches themselves, 1.682 ns.
   * - ``daetrackhold_diff_core``: LVS, vdd and vss shorted.
     - The generator's vdd and vss routes went down one column.
     - vdd takes the next column.
   * - ``daetrackhold_diff_core``: LVS, phi2b on vss.
     - The bias block's vss column ran down the op-amp's phi2b column at
       8 um from the axis.
     - The bias supply columns are at 14 and 15 um, clear of the op-amp's
       top pins.
   * - ``daetrackhold_diff_core``: clk to phi1 1.993 ns at ss_hot.
     - Complementary phases side by side in the gap columns and the band
       (attempts above).
     - Columns 1.6 um apart with a net between complementary phases, and
       main tracks 3 um apart, 1.872 ns.
   * - ``cmfb_sign_turned``: every run of the fault gave no value once the
       core was drawn.
     - The fault changed the op-amp's schematic only, and the simulated
       netlist is the layout's, which signoff holds to the schematic.
     - The fault is netlisted and drawn, and its build makes the layout and
       the joined extraction.
   * - ``diff_opamp_gain`` gave no value at ff_cold once the op-amp's
       bench took its bias block and sampling switches from their
       extractions as well.
     - The operating point at -1.6 V did not converge (gmin and source
       stepping failed) and stopped with both outputs 0.38 V high, which
       the bench refuses. A first operating point at zero difference did
       not help, since each one starts again.
     - The bench keeps the schematics of those two blocks, and the op-amp
       under test is extracted (clean-clone CI run of commit 61daed5).
   * - Planted layout fault: a 4 um phi1e strap under half n's sampling
       capacitor coupled only 1.2 fF onto xn in the extraction, and a stub of
       xn under the phi1e trunk coupled 4.0 fF from phi1e and 2.8 fF from
       phi1eb.
     - The extraction does not see wiring under a MIM's bottom plate, and a
       Metal4 line under the trunk couples to the next track about as much as
       to the trunk. phi1eb moves the other way, so the two cancel in part.
     - The stub runs on Metal5 beside the phi1e trunk, 19.2 fF from phi1e
       and 2.5 fF from phi1eb.

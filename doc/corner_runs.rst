Corner runs
===========

The sign-off configuration judges the design at four corners (tt, ss_hot,
ss_cold and ff_cold). The runs on this page go beyond them and are made outside
CI by make targets. Each target runs one bench at one corner on one core, at
most ``SWEEP_JOBS`` at once (3 by default), and leaves every run's folder and a
``summary.txt`` under ``build/sweeps/``. A target fails when a run fails or a
row that its configuration holds is missed.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - target
     - configuration
     - runs
   * - ``make crossings``
     - ``sweeps/crossings.toml``
     - function, startup and pm_hold at four crossing corners, pm_track and
       sfdr at ss_bcs, settling at ff_wcs
   * - ``make overrange``
     - ``sweeps/overrange.toml``
     - overrange at ss_cold and ff_cold
   * - ``make vbp_filter``
     - ``sweeps/vbp_filter.toml``
     - vbp_filter at ss_cold and tt, with the op-amp as drawn and with a copy
       in ``build/`` that has no vbp filter
   * - ``make stress``
     - ``signoff/daetrackhold.toml``
     - function at tt, ss_hot, ss_cold and ff_cold, listing every device above
       3.3 V
   * - ``make zero_compare``
     - ``sweeps/zero_compare.toml``
     - settling and pm_hold at tt, ss_hot, ss_cold, ff_cold, ff_wcs and ss_bcs
       with the 1 pF and a 2 pF load, and zero_compare at the same corners,
       with the op-amp as drawn and with a bench fixture that has a fixed
       nulling resistor
   * - ``make psrr``
     - ``sweeps/psrr.toml``
     - psrr at tt and ss_hot, each with a 1.09375 MHz and then a 4.0625 MHz
       ripple on vdd

The configurations live in ``sweeps/``, outside ``signoff/``, so that CI never
runs them. Unless a table says otherwise, every figure below is from the
extracted layout of the drawn track-and-hold, from the runs of the design as
committed with this page. ``make vbp_filter`` and ``make zero_compare`` run on
the schematic, because they read device values through probes. Note that the
crossings, the overrange runs and the stress runs on the extracted layout were
made while the models configuration had lost its simulator options, so they
ran with ngspice's defaults (trap integration, reltol 1e-3) rather than gear
and reltol 1e-4 (design notes, bias layout and assembly). The clean-clone CI
run of the same commit covers the four locked corners with the options in
place.

Crossings
---------

The specification allows any supply from 3.0 to 3.6 V at any temperature from
0 to 110 C, and the kit's passives vary apart from its transistors.
``sweeps/crossings.toml`` includes the sign-off configuration and adds four
corners that the locked ones do not cover. The two crossings of passives
against transistors, ff_wcs and ss_bcs, stand in ``sweeps/passives.toml``,
which ``make zero_compare`` uses as well.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - vdd
     - temp
     - res, cap
     - what it crosses
   * - ss_cold_high
     - ss
     - 3.6 V
     - 0 C
     - wcs
     - slow and cold at the high supply
   * - ff_hot_low
     - ff
     - 3.0 V
     - 110 C
     - bcs
     - fast and hot at the low supply
   * - ff_wcs
     - ff
     - 3.6 V
     - 0 C
     - wcs
     - fast devices with slow passives, at the ff_cold supply and temperature
   * - ss_bcs
     - ss
     - 3.0 V
     - 110 C
     - bcs
     - slow devices with fast passives, at the ss_hot supply and temperature

Each block's shortest bench is run once at each crossing. The function bench is
the shortest that exercises the bootstrapped switch, the sampling switches and
the clock generator, and it also checks the whole track-and-hold. The startup
bench (three ramps) covers the bias and pm_hold covers the op-amp's loop,
without mismatch samples (``--samples 0``). Three more runs cover the rows
whose margin the crossings can move most. Settling runs at ff_wcs, where the
constant-gm bias gives its lowest reference current (15.9 uA) while the
capacitors are largest. pm_track and sfdr run at ss_bcs, where the smaller
Cc raises the track loop's crossover and the smaller bootstrap capacitor
lowers the switch drive at the slow hot corner.

Every row was met at every crossing, on the extracted layout of the drawn
track-and-hold as committed with this page (``make crossings``, run once after
the layout was drawn).

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - function, max_error_mv (at most 20)
     - 13.96
     - 2.61
     - 14.58
     - 3.14
   * - output_valid_window, window_mv (at most 0.78)
     - 0.079
     - 0.006
     - 0.091
     - 0.004
   * - sampling_junctions, rail_excursion_v (at most 0.3)
     - 0
     - 0
     - 0
     - 0
   * - clock_phase_order, clock_gap_ns (at least 0.3)
     - 0.465
     - 0.575
     - 0.355
     - 0.724
   * - clock_delay, clock_delay_ns (at most 2)
     - 1.227
     - 1.502
     - 0.968
     - 1.852
   * - clock_complement_skew, clock_skew_ns (at most 0.2)
     - 0.052
     - 0.061
     - 0.044
     - 0.049
   * - startup_time, settle_us, worst ramp (at most 5)
     - 3.06
     - 2.57
     - 2.87
     - 2.77
   * - startup_current, iref_ua (at least 5)
     - 16.6
     - 28.3
     - 15.8
     - 30.1
   * - startup_release, startup_pct (at most 1)
     - 0.164
     - 0.033
     - 0.183
     - 0.0052
   * - phase_margin_hold, phase_margin_deg (at least 60)
     - 71.1
     - 67.3
     - 71.2
     - 66.7
   * - phase_margin_track, phase_margin_deg (at least 45)
     -
     -
     -
     - 49.5
   * - settling, settle_ns (at most 40)
     -
     -
     - 32.1
     -
   * - sfdr, sfdr_db (at least 64)
     -
     -
     -
     - 75.5
   * - stress_v, no row (see below)
     - 3.733
     - 3.108
     - 3.718
     - 3.165

The track-loop margin at ss_bcs (49.5 degrees) is the lowest found so far, 3.8
degrees under the 53.3 degrees of ss_hot. The held error at ss_cold_high and
ff_wcs (14.0 and 14.6 mV) is the bottom-plate switch's pedestal at the high
supply, as at ff_cold.

Two earlier passes ran on the schematic with estimated wire loads. The
first, on the first cut's
clock generator, met the same rows and showed 4.01 V of device stress at
ss_cold_high. A later pass, after the
clock generator's NAND inputs were reordered, showed 3.91 V there on the first
clock edge, from a NOR stack node that floated. Both were mended in the clock
generator (design notes, clock generator).

Overrange input
---------------

``benches/overrange.sp`` steps the input between 0.2 V and vdd - 0.3 V and
follows each overrange hold with an in-span level (0.85, 1.65 or 2.45 V), 14
holds in all. Each level is changed 20 ns into the hold before it is tracked,
as in the function bench. The post reads the held error of the first in-span
hold after each overrange hold and the extremes of the sampling network. The
own row ``overrange_recovery`` of ``sweeps/overrange.toml`` holds that error to
the function row's 20 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold (3.0 V)
     - ff_cold (3.6 V)
   * - top, lowest and highest
     - -0.312 V, 3.299 V
     - -0.288 V, 4.095 V
   * - x, lowest and highest
     - 0.281 V, 2.908 V
     - 0.169 V, 3.234 V
   * - cbbot, lowest and highest
     - -0.265 V, 2.707 V
     - -0.281 V, 3.309 V
   * - boost, lowest and highest
     - -0.037 V, 5.426 V
     - -0.039 V, 6.463 V
   * - largest excursion of top or x beyond a rail
     - 0.312 V
     - 0.495 V
   * - recovery_error_mv (at most 20)
     - 14.50, met
     - 17.72, met

The figures above come from ``make overrange`` on the extracted layout of the
drawn track-and-hold, with the n1 clamp of the op-amp in place and the
bottom-plate switch as first drawn (XMBN 32 um, XMBP 56 um). After the switch
was resized to centre its pedestal (design notes, pedestal of the
extraction), ``signoff sim sweeps/overrange.toml overrange`` was run again at
both corners on the extracted layout. The recovery error fell to 7.87 mV at
ss_cold and 6.94 mV at ff_cold. The top plate now dips to -0.353 V at ss_cold
(was -0.312 V) and reaches 4.053 V at ff_cold (was 4.095 V), so the largest
excursion beyond a rail is 0.353 V at ss_cold and 0.453 V at ff_cold. No row
holds the top plate for an input outside the span. The first
pass, on the schematic with estimated wire loads, gave 50.06 mV at ss_cold and
9.03 mV at ff_cold. The ff_cold figure rose with the pedestal of the
bottom-plate switch on the extracted layout (see the design notes, drawn
switches).

Before the clamp, the extracted layout gave 31.97 mV at ss_cold and 17.77 mV
at ff_cold. The worst hold at ss_cold was the first hold at 0.85 V after a
hold at 0.2 V. At the start of that track XM6 was cut off while XM7 lifted
vout to vcm, and n1 wound down far enough that vout overshot before phi1e
opened. The clamp holds n1 higher during slewing, and that hold now reads
7.80 mV. The worst hold at ss_cold is now the 1.65 V hold after a hold at
0.2 V (14.50 mV). Three clamp sizings were tried, and they are listed in the
design notes (Op-amp). The first cut the op-amp gain at ss_hot to 56.65 dB.
The second gave 15.47 mV at ss_cold and 17.70 mV at ff_cold, but its
track-loop run at ss_hot stopped on a timestep error. The third is the one
in place.

The top plate goes below ground at the start of a hold on a 0.2 V sample, and above vdd
at the start of track after an overrange hold. In the second case x, which
sits at vcm, joins vout at the held level while the feedback switch is still
closed, and the step couples through Cs into the top plate faster than the
feedback switch can hold it. At ff_cold the top plate reaches 4.10 V, which
forward biases the drain junction of XMFP by 0.50 V for about 1.5 ns.

The rest of this paragraph describes the schematic pass. At ff_cold every
first in-span hold lay within 9.1 mV of its level, as in the function bench.
At ss_cold five of the six did (worst 9.8 mV), but the hold at 0.85 V after a
hold at 0.2 V was 50.1 mV low. After that hold vout sits at
0.2 V. At the start of track x joins vout and both settle at about 0.62 V. XM6 is
then cut off, so vout rises only at the rate that the class-A XM7 current
allows into the track-phase load (about 36 V/us at ss_cold), and it reaches vcm
37 ns into the 50 ns track phase. While it slews, the first stage pulls XM6's
gate down to 0.45 V, so vout overshoots vcm by 0.29 V before XM6 conducts
again, and x is still about 47 mV above vcm when phi1e opens. The same run on the
first cut's clock generator gave 48.7 mV, so the clock generator work did not
cause it. The case is listed in ``signoff/pending`` as ``overrange_recovery``.

Over the normal span the own row ``sampling_junctions`` of
``signoff/daetrackhold.toml`` holds the excursion of top and x beyond the rails
in the function bench to 0.3 V at every corner. In ``make stress`` the figure
was 0 at all four corners. The top plate came closest to a rail at ss_cold,
10 mV inside vdd at the start of track after the 2.45 V hold, and stayed
65 mV inside at ss_hot, 108 mV at ff_cold and 180 mV at tt.

vbp filter
----------

The op-amp filters its bias line (XRF, XCF1 and XCF2) so that the kick that
XM7's gate-drain overlap couples into it during slewing does not leave a slow
tail in the second-stage current. ``make vbp_filter`` runs the settling steps
of the settling bench, and also records XM7's current and the bias line at the
bias block's output (vbp). The case without the filter is a copy of ``ip/`` in
``build/sweeps/vbp_filter/ip`` with ``sweeps/no_vbp_filter.patch`` applied,
which removes the three devices and ties XM5, XM7, XM12 and XM13 to vbp. It is
selected with ``-D ip=...`` and is never part of the product.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold, with filter
     - ss_cold, without
     - tt, with filter
     - tt, without
   * - settle_ns (at most 40)
     - 33.77
     - 128.43
     - 29.56
     - 124.58
   * - XM7 current 40 ns after the edge, from its final value
     - 1.14 %
     - 14.75 %
     - 1.20 %
     - 12.29 %
   * - largest movement of vbp in the hold
     - 2.76 mV
     - 30.16 mV
     - 3.09 mV
     - 31.52 mV

Without the filter, vbp moves by about 30 mV, XM7's current is still 12 to
15 % off 40 ns after the edge, and the settling takes more than three times the
40 ns limit. The filter is kept.

Nulling element
---------------

The op-amp's nulling element XMZ is a triode NMOS whose gate comes from a
replica of the second stage, so its resistance follows 1/gm6.
``make zero_compare`` compares it with the same op-amp in which a fixed rppd
resistor (2 um by 4.21 um, 579.0 ohm at tt) takes the place of XMZ and the
replica XM10, XM11 and XM12 is left out. The resistor was sized at tt to the
579.4 ohm that XMZ gives there. That op-amp is the bench fixture
``benches/fixtures/opamp_fixed_rz.spice``, selected with ``-D opamp=...``, and
is never part of the IP. It keeps the n1 clamp of the IP, so the two op-amps
slew alike.

The corners are the four sign-off corners and the two crossings of passives
against devices, ff_wcs and ss_bcs, which ``sweeps/passives.toml`` holds for
both this target and ``make crossings``. The settling and pm_hold benches are
run with their 1 pF load and again with ``--at load_side=36.46u``, which makes
the load's cap_cmim 36.46 um square. The kit's cmim model gives 1.5 fF/um2 and
0.04 fF/um of perimeter, so that is 2.000 pF at typical capacitance against
1.003 pF for the default 25.8 um, and an AC run of both sizes in ngspice agrees
(1.9998 and 1.0026 pF). The capacitor corners scale the load by the same 10 %
as every other cmim. A missed row of the fixed resistor or of the 2 pF load is
a result, not a failure of the target.

``benches/zero_compare.sp`` closes the op-amp in unity gain on its bias block
at 1.65 V. It reads Rz as the small-signal drop that a 1 kHz test current
makes across the element (Cc is open there, so the same reading serves the
transistor and the resistor), gm6 from XM6's device probe, and Cc from one of
its six units at the corner. The zero is 1/(2 pi Cc (Rz - 1/gm6)), positive in
the left half plane. It runs with the 1 pF load only, since Rz, gm6 and Cc are
read at the operating point and 1 kHz, and its figures stand for both loads.
The settling time is the settling bench's settle_ns, the slower of the two
0.8 V hold steps to within 0.4 mV, and the margin is the pm_hold figure, the
lowest over the three held levels. ``measure/zero_compare.py`` checks
settle_ns against the two steps that the post prints and writes every figure
into ``build/sweeps/zero_compare/table.csv``.

The tables below are that file from one ``SWEEP_JOBS=2 make zero_compare`` of
commit cb54383 on the schematic of the whole track-and-hold (run folder
``build/sweeps/zero_compare``, 60 runs, about 4 minutes). gm6 and Cc are the
same for both elements.

.. list-table::
   :header-rows: 1

   * - corner
     - gm6
     - Cc
     - Rz, XMZ
     - Rz, fixed
     - Rz*gm6, XMZ
     - Rz*gm6, fixed
     - zero, XMZ
     - zero, fixed
   * - tt
     - 3.210 mS
     - 3.765 pF
     - 579.4 ohm
     - 579.0 ohm
     - 1.860
     - 1.858
     - 157.8 MHz
     - 158.0 MHz
   * - ss_hot
     - 2.694 mS
     - 4.141 pF
     - 689.3 ohm
     - 640.8 ohm
     - 1.857
     - 1.726
     - 120.8 MHz
     - 142.6 MHz
   * - ss_cold
     - 2.950 mS
     - 4.139 pF
     - 630.6 ohm
     - 631.8 ohm
     - 1.860
     - 1.864
     - 131.9 MHz
     - 131.3 MHz
   * - ff_cold
     - 3.699 mS
     - 3.390 pF
     - 501.3 ohm
     - 523.4 ohm
     - 1.854
     - 1.936
     - 203.3 MHz
     - 185.5 MHz
   * - ff_wcs
     - 3.089 mS
     - 4.139 pF
     - 596.3 ohm
     - 631.8 ohm
     - 1.842
     - 1.951
     - 141.1 MHz
     - 124.8 MHz
   * - ss_bcs
     - 3.228 mS
     - 3.392 pF
     - 586.9 ohm
     - 530.1 ohm
     - 1.894
     - 1.711
     - 169.4 MHz
     - 213.0 MHz

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - settling, XMZ
     - settling, fixed
     - hold margin, XMZ
     - hold margin, fixed
   * - tt
     - 1 pF
     - 25.92 ns
     - 25.50 ns
     - 71.0 deg
     - 72.2 deg
   * - ss_hot
     - 1 pF
     - 29.62 ns
     - 33.27 ns
     - 71.6 deg
     - 69.2 deg
   * - ss_cold
     - 1 pF
     - 33.48 ns
     - 32.63 ns
     - 72.4 deg
     - 73.0 deg
   * - ff_cold
     - 1 pF
     - 23.89 ns
     - 21.19 ns
     - 69.4 deg
     - 72.0 deg
   * - ff_wcs
     - 1 pF
     - 33.17 ns
     - 33.33 ns
     - 72.1 deg
     - 75.5 deg
   * - ss_bcs
     - 1 pF
     - 22.83 ns
     - 22.91 ns
     - 68.2 deg
     - 65.0 deg
   * - tt
     - 2 pF
     - 33.96 ns
     - 32.78 ns
     - 66.7 deg
     - 67.8 deg
   * - ss_hot
     - 2 pF
     - 39.48 ns
     - 38.40 ns
     - 67.1 deg
     - 64.9 deg
   * - ss_cold
     - 2 pF
     - 42.64 ns
     - 40.95 ns
     - 68.0 deg
     - 68.6 deg
   * - ff_cold
     - 2 pF
     - 27.66 ns
     - 26.49 ns
     - 65.3 deg
     - 67.7 deg
   * - ff_wcs
     - 2 pF
     - 42.20 ns
     - 39.45 ns
     - 67.8 deg
     - 71.0 deg
   * - ss_bcs
     - 2 pF
     - 25.96 ns
     - 29.48 ns
     - 64.0 deg
     - 60.9 deg

XMZ holds Rz*gm6 between 1.854 and 1.860 at the sign-off corners and between
1.842 and 1.894 at the crossings. The fixed resistor spreads from 1.711 at
ss_bcs to 1.951 at ff_wcs. The constant-gm bias sets gm6 from an rppd resistor
of its own, so the kit's rppd spread cancels to first order, and swapping the
passives at fixed devices and temperature moves the resistor's Rz*gm6 by under
1 %. Its spread comes from the devices and the temperature.

Settling differs between the elements by at most 3.7 ns, and in no fixed
direction. The worst over the six corners is 33.48 ns (XMZ, ss_cold) against
33.33 ns (resistor, ff_wcs) with 1 pF, and 42.64 ns against 40.95 ns, both at
ss_cold, with 2 pF. Both elements miss the 40 ns row with 2 pF, XMZ at ss_cold
and ff_wcs and the resistor at ss_cold. The three corners with worst-case
capacitors, where Cc is 4.14 pF, are the slowest for both.

The lowest margin is at ss_bcs for both elements, where best-case capacitors
make Cc 3.39 pF while the resistor's Rz*gm6 is at its lowest: 68.2 degrees
with XMZ against 65.0 with the resistor at 1 pF, and 64.0 against 60.9 at
2 pF. At ss_hot the resistor also loses about 2.3 degrees. At ff_cold and
ff_wcs its higher Rz*gm6 moves the zero down and gains it 2.4 to 3.4 degrees,
and at tt, where Rz, gm6 and Cc agree, it gives 1.1 to 1.2 degrees more. That
last difference lies in the element itself, most likely the gate and junction
capacitance that XMZ adds at zc and n1, and was not split further. The zero
frequency follows gm6/Cc with either element, so it moves more than Rz*gm6
does. ``doc/plot_zero_tracking.png`` draws Rz*gm6, settling and margin.

The 1 pF margins at the four sign-off corners are those of the earlier run,
made before the n1 clamp was added to the fixture, within 0.1 degree. The clamp
is off in steady state, so it matters only for settling.

Device stress
-------------

The function bench lists every device whose gate-source, gate-drain or
drain-source voltage exceeds the kit's 3.3 V rating, and prints the largest as
``stress_v`` at every corner. The clock generator's rating exception covers
3.6 V, the top of the supply range.

.. list-table::
   :header-rows: 1

   * - corner
     - first cut, schematic
     - stack fix, schematic
     - drawn, extracted
     - largest on the drawn layout
   * - tt (3.3 V)
     - 3.681
     - 3.423
     - 3.422
     - keeper XKEEP1_AP, gate to drain
   * - ss_hot (3.0 V)
     - 3.357
     - 3.363
     - 3.248
     - below the 3.3 V rating
   * - ss_cold (3.0 V)
     - 3.390
     - 3.396
     - 3.297
     - below the 3.3 V rating
   * - ff_cold (3.6 V)
     - 3.980
     - 3.729
     - 3.718
     - keeper XKEEP1_AP, gate to drain
   * - ss_cold_high (3.6 V)
     - 4.014
     - 3.734
     - 3.733
     - clock generator
   * - ff_wcs (3.6 V)
     - 3.980
     - 3.730
     - 3.718
     - clock generator

The drawn column comes from ``make stress`` and ``make crossings`` on the
extracted layout, after the clock generator was resized for its wiring. The
clean-clone CI run with the simulator options in place gives 3.492 V at tt,
3.332 V at ss_hot, 3.360 V at ss_cold and 3.795 V at ff_cold.

The stack nodes of the NAND and NOR gates no longer leave the rails, and every
remaining overshoot is the usual one of a fast CMOS edge, 0.06 to 0.12 V beyond
a rail. The keepers XKEEP1 see start1_n above vdd and start1_p below ground at
the same instant, the phi1 driver sees the bootstrap switch lift phi1 through
XMPRE as the boosted gate rises, and the first inverter on clk already reaches
3.69 V at ff_cold from the 200 ps clock edge alone. With a 3.6 V supply any
overshoot takes the figure past 3.6 V, so a row of 3.6 V at every corner can't
be met at ff_cold by static CMOS with these edges. The row is not written, and
``stress_overshoot`` in ``signoff/pending`` keeps the analysis. The attempts
are recorded in the design notes (device stress attempts).

Supply rejection
----------------

``benches/psrr.sp`` is the sfdr testbench with a 20 mV (peak) sine added to
vdd. The ripple has 7 or 26 whole cycles in the 64-sample record (1.09375 or
4.0625 MHz), set with ``--at ripple_cycles=...``, and the post finds it again
in vdd at the held instants. ``make psrr`` runs both frequencies one after the
other at each corner, so each corner takes one core for two sfdr-length runs
(about 7 minutes each on the extracted layout). Its configuration
``sweeps/psrr.toml`` includes the sign-off configuration and holds no row,
since the specification gives no supply rejection.

The table comes from one ``SWEEP_JOBS=4 make psrr`` run of commit 143179b on
the extracted layout of the drawn track-and-hold, with the bottom-plate switch
resized (design notes, pedestal of the extraction). Its folders are
``build/sweeps/psrr/psrr_tt`` and ``build/sweeps/psrr/psrr_ss_hot``, with one
folder a ripple under ``spec/psrr/``. A first run of the same deck at the
sfdr record's earlier step of 0.1 ns and the switch's first sizes gave
30.5 and 22.1 dB at tt and 31.1 and 22.6 dB at ss_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - ripple
     - held component
     - spur
     - rejection
     - second harmonic
   * - tt
     - 1.09375 MHz
     - 557.2 uV
     - -63.2 dBc
     - 31.1 dB
     - -77.9 dBc
   * - tt
     - 4.0625 MHz
     - 1558.0 uV
     - -54.2 dBc
     - 22.2 dB
     - -77.9 dBc
   * - ss_hot
     - 1.09375 MHz
     - 512.8 uV
     - -63.9 dBc
     - 31.8 dB
     - -72.0 dBc
   * - ss_hot
     - 4.0625 MHz
     - 1469.6 uV
     - -54.8 dBc
     - 22.7 dB
     - -72.0 dBc

The second harmonic is the largest bin besides the tone and the ripple. It
reads as in the sign-off run of the same commit with a clean supply (SFDR
77.8 dB at tt and 72.0 dB at ss_hot), so the ripple adds no distortion of the
input that this record can show.

Supply rejection paths
~~~~~~~~~~~~~~~~~~~~~~

Two testbenches of ``sweeps/psrr.toml`` separate the paths on the schematic at
tt. ``benches/psrr_paths.sp`` wires the five blocks as the core does, gives
each group of blocks its own supply, and ripples one group. The post is that
of ``make psrr`` and reads the ripple from a reference source that feeds
nothing. ``benches/psrr_ac.sp`` holds the clock in hold and then in track with
the fixtures of the noise testbench, puts a unit AC source on the supplies,
and prints the gain to vout in hold (with the charge on x fixed) and across Cs
in track. Its post refuses a run whose fixtures miss their operating point,
as the noise testbench's does, and every AC run below read vout 1.6498 V in
both phases and 2.964 V of Vgs on Ms in track. Each run is ``signoff sim sweeps/psrr.toml BENCH --schematic
--corner tt -j 1 --out build/sweeps/psrr_paths/FOLDER`` with the options in
the tables.

.. list-table:: Transient, 20 mV ripple, rejection
   :header-rows: 1

   * - ripple on
     - bench and options
     - folders
     - 1.09375 MHz
     - 4.0625 MHz
   * - every block
     - psrr, ``--at ripple_cycles=7,26``
     - ``full_schematic``
     - 29.8 dB
     - 21.0 dB
   * - op-amp
     - psrr_paths, ``--at ripple_amp=1``
     - ``amp_7``, ``amp_26``
     - 34.0 dB
     - 24.1 dB
   * - bias
     - psrr_paths, ``--at ripple_bias=1``
     - ``bias_7``, ``bias_26``
     - 44.1 dB
     - 40.8 dB
   * - bootstrapped switch
     - psrr_paths, ``--at ripple_input=1``
     - ``input_7``, ``input_26``
     - 75.2 dB
     - 78.1 dB
   * - clock generator and sampling switches
     - psrr_paths, ``--at ripple_clock=1 --at ripple_switches=1``
     - ``clock_switches_7``, ``clock_switches_26``
     - 33.2 dB
     - 31.5 dB
   * - clock generator
     - psrr_paths, ``--at ripple_clock=1``
     - ``clock_7``, ``clock_26``
     - 35.7 dB
     - 34.4 dB
   * - sampling switches' own vdd (PMOS wells)
     - psrr_paths, ``--at ripple_switches=1``
     - ``switches_7``, ``switches_26``
     - 45.2 dB
     - 42.3 dB

The 4.0625 MHz runs add ``--at ripple_cycles=26``. The runs ``amp_7``,
``amp_26``, ``bias_7`` and ``input_7`` were made before the sampling switches
got a supply of their own in the testbench. With neither the clock generator
nor the switches rippled, the circuit is the same. A run of the whole circuit
at 4.0625 MHz with ``--at ripple_amplitude=40m`` (folder
``full_schematic_40mv``) gave a spur of -47.0 dBc against -53.0 dBc at 20 mV, 6.0 dB more for twice
the ripple, and the same 21.0 dB of rejection, so 20 mV is inside the linear
range.

.. list-table:: AC, gain from the rippled supply
   :header-rows: 1

   * - AC on
     - options
     - folder
     - hold, vout, 1.09375 / 4.0625 MHz
     - track, across Cs, 1.09375 / 4.0625 MHz
   * - every block
     - none
     - ``ac_all``
     - -23.3 / -23.2 dB
     - -72.9 / -61.2 dB
   * - op-amp
     - ``--at ac_bias=0 --at ac_clock=0 --at ac_input=0``
     - ``ac_amp``
     - -23.8 / -24.8 dB
     - -45.8 / -45.5 dB
   * - bias
     - ``--at ac_amp=0 --at ac_clock=0 --at ac_input=0``
     - ``ac_bias``
     - -34.3 / -42.0 dB
     - -45.8 / -45.5 dB
   * - clock generator and sampling switches
     - ``--at ac_amp=0 --at ac_bias=0 --at ac_input=0``
     - ``ac_clock``
     - -43.6 / -43.5 dB
     - -98.8 / -80.4 dB
   * - bootstrapped switch
     - ``--at ac_amp=0 --at ac_bias=0 --at ac_clock=0``
     - ``ac_input``
     - -161 / -139 dB
     - -98.9 / -87.5 dB

The op-amp and the bias, each rippled alone, leave a large ripple across Cs
in track (-45.8 dB), because vbp then moves against the op-amp's own supply.
Rippled together, as on the die, they cancel to -72.9 dB, so the split into
groups is read by superposition and only the groups' sum is physical. In hold
the ripple on the op-amp's tail is -11.4 dB with every block rippled, while x
itself stays at -57.7 dB, held by the loop.

The held output keeps the charge that x had at the sampling instant, about
1 ns after clk falls, and is read 47 ns later. A hold-phase gain G therefore
reaches the held samples as G times 2 sin(pi f 47 ns), which is 0.32 at
1.09375 MHz and 1.13 at 4.0625 MHz. For the op-amp alone this predicts 33.7
and 23.8 dB against the 34.0 and 24.1 dB of the transient. For the clock
generator and the sampling switches it predicts 53.5 dB at 1.09375 MHz
against the transient's 33.2 dB, so their part is set at the sampling edge.
The clock generator's supply carries most of it (35.7 dB alone, against
45.2 dB for the switches' own wells), which points to the channel charge of
the bottom-plate switch, whose phases swing from vdd. That charge was not
read apart from the rest of the sampling edge.

daetrackhold datasheet
======================

daetrackhold is a 10 MS/s single-ended flip-around track-and-hold built from
IHP SG13G2 sg13_hv devices and kit passives. It is the input stage of the
10-bit SAR ADCs that digitize column outputs on an AI accelerator die. It takes
a 1.6 Vpp input around a 1.65 V common mode from a 50 ohm source and drives the
SAR's 1 pF sampling capacitor, from one 3.0 to 3.6 V supply over 0 to 110 C.

During track (clk high) the op-amp is closed in unity gain through the
bottom-plate switch, and the bootstrapped input switch connects vin to the top
plate of the 2.5 pF sampling capacitor Cs. The bottom-plate switch opens first
at the end of track, which fixes the charge on Cs. During hold (clk low) the
feedback switch connects the top plate to vout, so vout settles to the sampled
input. The op-amp's offset is stored on Cs and cancels, so the hold offset is
the pedestal of the bottom-plate switch.

.. code-block:: text

               bootstrap_switch          sampling_switches             opamp
    vin --50R--[ Ms + Cb ]--+-- top --[ Cs 2.5 pF ]--+-- x --------(-)\
                   |        |                        |                  >--+-- vout --[ 1 pF SAR ]
                  phi1      +-----[ TG phi2 ]--------|------------------|--+
                                                     +-----[ TG phi1e ]-|--+
    vcm ------------------------------------------------------------(+)/
    clk --[ clock_gen ]--> phi1 phi1e phi2 and complements     [ bias ]--> vbp

The op-amp is a two-stage PMOS-input Miller amplifier. Its compensation
capacitor Cc (3.75 pF) is in series with a triode NMOS (XMZ) whose gate is
biased from a replica of the second stage, so the resistance of XMZ tracks
1/gm6 and the zero of the Miller loop stays in the left half plane at every
corner. The section on the nulling transistor below compares it with a fixed
resistor.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply vdd
     - 3.0 to 3.6 V
   * - temperature
     - 0 to 110 C
   * - input vin
     - 0.85 to 2.45 V (1.6 Vpp around vcm), from a 50 ohm source
   * - common mode vcm
     - 1.65 V
   * - clock clk
     - 10 MHz, 0 to vdd, 200 ps edges
   * - load on vout
     - 1 pF (the SAR's sampling capacitor)

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - input
     - signal, 0.85 to 2.45 V, from a 50 ohm source
   * - vcm
     - input
     - common mode, 1.65 V
   * - clk
     - input
     - 10 MHz, 0 to vdd, high for track and low for hold
   * - vout
     - output
     - held sample, for a 1 pF SAR sampling capacitor
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground

Timing
------

The clock generator makes three phases and their complements from clk.

.. list-table::
   :header-rows: 1

   * - phase
     - high during
     - drives
   * - phi1e, phi1eb
     - track, starting first and ending first
     - bottom-plate switch
   * - phi2, phi2b
     - hold
     - feedback switch
   * - phi1, phi1b
     - track
     - bootstrapped input switch

At the start of track phi1e rises while phi2 is still high, then phi2 falls,
then phi1 rises. At the start of hold phi1e falls first, which fixes the charge
on the sampling capacitor, then phi1 falls, then phi2 rises. phi1 and phi2
never overlap.

.. list-table::
   :header-rows: 1

   * - timing, at vdd/2
     - limit
   * - gap between edges that follow each other in the order above
     - at least 0.3 ns
   * - clk edge to the last phase it starts (phi1 in track, phi2 in hold)
     - at most 2 ns
   * - phi1e to phi1eb, and phi2 to phi2b
     - within 0.2 ns

vout is valid from 40 ns after clk falls until clk rises. Your SAR must open
its sampling switch before clk rises, because the rising edge closes the
bottom-plate switch at once and vout then slews back towards vcm. Inside the
window vout moves by at most 0.78 mV (half an LSB of a 10-bit 1.6 V span).

These figures, and the settling and held-error figures below, are for a 1 pF
that stays on vout through track and hold, so that it starts each hold at
vcm. Connect your SAR's sampling capacitor to vout by the time clk falls, at
vcm if it was switched off. A capacitor switched onto vout later in the hold,
for example at the start of the valid window, pulls vout away from the held
sample, and vout does not settle again before clk rises.

Performance
-----------

Every figure in the table below comes from the ``signoff run
signoff/daetrackhold.toml`` of a clean-clone CI run (``bash .ci/run``) of
commit 822863c, whose circuits, layout and testbenches are those of the
commit that carries this datasheet. That configuration simulates every testbench
on the extraction of the drawn track-and-hold (capacitance only), so the
circuit figures are from the extracted layout. Each is the worst over the
corners that its row names (tt, ss_hot, ss_cold, ff_cold), and the corners are
listed under the table. The kit-rule rows are measured on the drawn GDS files.
The model rows come from the model bench of the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 16 14

   * - figure
     - limit
     - worst
     - where
     - source
   * - held error, eight levels from 0.85 to 2.45 V, tt
     - at most 20 mV
     - 1.79 mV
     - tt
     - extracted layout
   * - held error, eight levels, every corner
     - at most 20 mV
     - 7.49 mV
     - ss_hot
     - extracted layout
   * - SFDR, 4.84 MHz, 1.6 Vpp, 64 samples
     - at least 64 dB
     - 72.2 dB
     - ss_cold
     - extracted layout
   * - SFDR at tt (stretch)
     - at least 70 dB
     - 77.7 dB
     - tt
     - extracted layout
   * - settling of a 0.8 V hold step to 0.4 mV
     - at most 40 ns
     - 34.0 ns
     - ss_hot
     - extracted layout
   * - hold-loop phase margin, 1 pF load
     - at least 60 deg
     - 68.2 deg
     - ff_cold
     - extracted layout
   * - hold-loop phase margin, 10 mismatch seeds a corner
     - at least 60 deg
     - 67.0 deg
     - ff_cold, seed 1
     - extracted layout
   * - track-loop phase margin
     - at least 45 deg
     - 53.3 deg
     - ss_hot
     - extracted layout
   * - bias start-up time after a 0, 1 us or 100 us supply ramp
     - at most 5 us
     - 3.80 us
     - ss_hot, 0 us ramp
     - extracted layout
   * - bias reference current after start-up
     - at least 5 uA
     - 16.2 uA
     - ss_cold, 0 us ramp
     - extracted layout
   * - start-up device current after start-up, share of the reference
     - at most 1 %
     - 3.2e-5 %
     - ss_hot, 1 us ramp
     - extracted layout
   * - hold offset with pedestal, mean minus 3 sigma of 30 seeds (the worse side), before trim
     - within 15 mV
     - -0.40 mV
     - tt
     - extracted layout
   * - output noise, .noise estimate plus kT/C
     - at most 150 uV
     - 128.0 uV
     - tt, 110 C
     - extracted layout
   * - average supply power, 10 MS/s, full-scale 4.84 MHz input
     - at most 3.6 mW
     - 3.46 mW
     - tt
     - extracted layout
   * - model SFDR against the transistors
     - within 3 dB
     - +0.64 dB
     - tt
     - model against extracted layout
   * - model SNDR, 4096 samples (stretch)
     - at least 61 dB
     - 72.6 dB
     - tt
     - model
   * - change of vout inside the valid window
     - at most 0.78 mV
     - 0.114 mV
     - ss_cold
     - extracted layout
   * - top and x beyond the rails, normal span
     - at most 0.3 V
     - 0 V
     - every corner
     - extracted layout
   * - clock phase gap
     - at least 0.3 ns
     - 0.354 ns
     - ff_cold
     - extracted layout
   * - clk edge to the last phase
     - at most 2 ns
     - 1.85 ns
     - ss_hot
     - extracted layout
   * - complement skew of the switch phases
     - at most 0.2 ns
     - 0.055 ns
     - ss_cold
     - extracted layout
   * - N+ to substrate tie (LU.b)
     - at most 20 um
     - 18.6 um
     - every drawn block
     - drawn GDS
   * - Metal1 space beside lines over 0.3 um
     - at least 0.22 um
     - 0.72 um
     - every drawn block
     - drawn GDS
   * - Metal2 to Metal5 space beside lines over 0.39 um
     - at least 0.24 um
     - 0.30 um
     - every drawn block
     - drawn GDS
   * - Metal1 to Metal5 space beside lines over 10 um
     - at least 0.6 um
     - 1.35 um
     - every drawn block
     - drawn GDS
   * - TopMetal2 space beside lines over 5 um
     - at least 5 um
     - none within 10 um
     - every drawn block
     - drawn GDS

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - vdd
     - temperature
     - resistors, capacitors
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 3.0 V
     - 110 C
     - worst case
   * - ss_cold
     - slow
     - 3.0 V
     - 0 C
     - worst case
   * - ff_cold
     - fast
     - 3.6 V
     - 0 C
     - best case

The held error is mostly pedestal of the bottom-plate switch, whose two
devices are sized so that their charge cancels on the extracted layout. It is
centred over the corners, from -1.8 mV at tt to -7.5 mV at ss_hot and +6.9 mV
at ff_cold (signed worst level), and within each corner it falls by 3 to
4 mV from the 0.85 V level to the 2.45 V level, which is gain error.

The output noise is an estimate, because ngspice has no periodic noise
analysis. It adds the integrated output noise of the
track phase (83.9 uV, which contains the kT/C of the sampling capacitor) and of
the hold phase (96.7 uV) in power.

In that run every row above was met, and all five planted faults were
caught.

Curves
------

The plots below are drawn by ``doc/plots.py`` (``make plots``) from the files
that the clean-clone CI run of commit 143179b left in its
``build/signoff/daetrackhold``. Each names that folder and its corners in its
footer, and each is from the extracted layout. That run recorded the sfdr
record at a largest step of 0.25 ns, where the table's run used 1 ns, so the
spectrum's SFDR lies up to 0.2 dB from the table's. The other plots have the
same figures in both runs.

.. figure:: plot_spectrum.png

   Output spectrum of the 64 held samples at tt and at ss_cold, the corner
   with the lowest SFDR. At both corners the largest spur is the second
   harmonic, which folds to 0.31 MHz (-77.8 dBc at tt, -72.0 dBc at ss_cold).

.. figure:: plot_settling.png

   Distance of vout from its final value after the two 0.8 V hold steps, at tt
   and at ss_hot, the corner with the slowest settling. The step to 2.45 V is
   the slower one at both corners.

.. figure:: plot_hold_loop.png

   Hold-loop gain by double injection at tt and at ff_cold, the corner with the
   lowest margin, each at the held level with the lowest margin (2.45 V).

.. figure:: plot_startup.png

   Bias reference current and start-up device current after the three supply
   ramps at ss_hot, the corner with the slowest start-up. After the 100 us
   ramp the reference is already within 2 % when the ramp ends.

.. figure:: plot_noise.png

   Largest device contributions to the output noise at tt and 110 C, for the
   track phase (across the sampling capacitor) and the hold phase (at vout),
   integrated from 1 MHz. The fingers of each device are added in power.

Nulling transistor
------------------

The right-half-plane zero of a Miller op-amp sits at gm6/Cc. A nulling
resistor Rz in series with Cc moves it to 1/(Cc (1/gm6 - Rz)), which lies in
the left half plane once Rz*gm6 exceeds 1. In daetrackhold the nulling element
is XMZ, a triode NMOS whose gate sits one replica Vgs above node n1, so its
resistance follows 1/gm6 and Rz*gm6 stays near its design value of 1.86.

``make zero_compare`` compares XMZ with a fixed rppd resistor of 579 ohm, the
value of XMZ at tt. The op-amp with the resistor is a testbench fixture that
differs from the IP only in the nulling element and in the replica that biases
XMZ, and it is not part of the IP. Both op-amps are run in the whole
track-and-hold at the four sign-off corners and at the two crossings of the
passives against the devices, ff_wcs (fast devices, worst-case passives, 3.6 V,
0 C) and ss_bcs (slow devices, best-case passives, 3.0 V, 110 C). Each corner
is run with the 1 pF load and with a 2 pF load, which is twice the load that
the specification names. The settling time is the slower of the two 0.8 V hold
steps to within 0.4 mV, and the margin is the lowest of the three held levels.

Every figure in this section comes from one ``SWEEP_JOBS=2 make
zero_compare`` of commit cb54383 (run folder ``build/sweeps/zero_compare``,
all six corners) on the schematic, because Rz*gm6 needs the device probes of
the schematic. No extracted layout was run with the fixed resistor. The
schematic figures are a little better than the extracted ones of the CI run
named under Performance (71.0 against 69.8 degrees of margin at tt, 29.6 against 34.0 ns of settling at
ss_hot).

.. figure:: plot_zero_tracking.png

   Rz*gm6, settling time and hold-loop margin at six corners, with XMZ and
   with a fixed rppd resistor of the same Rz at tt, each with the 1 pF and the
   2 pF load (schematic, ``make zero_compare`` of commit cb54383,
   ``build/sweeps/zero_compare``). The black lines are the specification's
   settling and margin limits, which apply to the 1 pF load.

.. list-table::
   :header-rows: 1

   * - corner
     - Rz*gm6, XMZ
     - Rz*gm6, fixed
     - zero, XMZ
     - zero, fixed
   * - tt
     - 1.860
     - 1.858
     - 157.8 MHz
     - 158.0 MHz
   * - ss_hot
     - 1.857
     - 1.726
     - 120.8 MHz
     - 142.6 MHz
   * - ss_cold
     - 1.860
     - 1.864
     - 131.9 MHz
     - 131.3 MHz
   * - ff_cold
     - 1.854
     - 1.936
     - 203.3 MHz
     - 185.5 MHz
   * - ff_wcs
     - 1.842
     - 1.951
     - 141.1 MHz
     - 124.8 MHz
   * - ss_bcs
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

XMZ holds Rz*gm6 between 1.854 and 1.860 at the four sign-off corners and
between 1.842 and 1.894 at the two crossings. The fixed resistor spreads from
1.711 at ss_bcs to 1.951 at ff_wcs, 8 % below and 5 % above its tt value. Its
spread follows the devices and the temperature, not the passives. The
constant-gm bias sets gm6 through an rppd resistor of its own, so swapping the
passives moves the fixed resistor's Rz*gm6 by under 1 % (ss_hot to ss_bcs,
ff_cold to ff_wcs), while XMZ moves by up to 2 %.

The tracking element does not make settling more uniform. The element changes
the settling time by at most 3.7 ns, in either direction. The fixed resistor
settles within 0.2 ns of XMZ or faster at ten of the twelve pairs of corner and
load, and XMZ is faster only at ss_hot with 1 pF (by 3.6 ns) and at ss_bcs with
2 pF (by 3.5 ns). For both elements the slowest corners are the three with
worst-case capacitors (ss_hot, ss_cold and ff_wcs), where Cc is 4.14 pF. With
the 1 pF load the slowest step takes 33.48 ns with XMZ and 33.33 ns with the
resistor. With 2 pF it takes 42.64 ns with XMZ and 40.95 ns with the resistor,
both at ss_cold, so neither element meets the 40 ns limit at twice the
specified load.

XMZ does raise the worst-case margin. The fixed resistor's Rz*gm6 falls at slow
devices and 110 C, which raises its zero and costs it 2.3 to 3.2 degrees
against XMZ at ss_hot and ss_bcs. At ss_bcs the best-case capacitors also
shrink Cc to 3.39 pF, so the crossover rises and that is the lowest margin of
the run for both elements: 68.2 against 65.0 degrees with 1 pF and 64.0
against 60.9 degrees with 2 pF. At fast devices and 0 C the fixed resistor's
Rz*gm6 rises instead, and it gives 2.4 to 3.4 degrees more margin than XMZ
(ff_cold and ff_wcs). At tt, where both elements have the same Rz, the
resistor gives about 1.1 degrees more, most likely from the gate and junction
capacitance that XMZ adds at zc and n1, which was not split further. Note that the zero frequency follows
gm6/Cc with either element, so it is Rz*gm6, not the zero, that the replica
holds.

Supply rejection
----------------

The op-amp, the bias and the switch drive all run from vdd, which on the
accelerator die carries the ripple of digital switching. ``make psrr`` adds a
20 mV (peak) sine to vdd under the sfdr testbench's full-scale 4.84 MHz input
and reads the held samples 2 ns before each hold ends, as the sfdr testbench
does. Each ripple has a whole number of cycles in the 64-sample record (7 and
26 cycles, 1.09375 and 4.0625 MHz), so its spur falls in a bin of its own,
clear of the input's harmonics. The spur is given against the input tone. The
rejection is the ripple's amplitude on vdd over the held output's component
at the ripple's frequency, both read from the same held instants.

Every figure in the table comes from one ``make psrr`` run of commit 143179b
on the extracted layout of the drawn track-and-hold, in the run folders
``build/sweeps/psrr/psrr_tt`` and ``build/sweeps/psrr/psrr_ss_hot``.

.. list-table::
   :header-rows: 1

   * - corner
     - ripple frequency
     - spur
     - rejection
   * - tt
     - 1.09375 MHz
     - -63.2 dBc
     - 31.1 dB
   * - tt
     - 4.0625 MHz
     - -54.2 dBc
     - 22.2 dB
   * - ss_hot
     - 1.09375 MHz
     - -63.9 dBc
     - 31.8 dB
   * - ss_hot
     - 4.0625 MHz
     - -54.8 dBc
     - 22.7 dB

The rejection falls by about 8.5 dB from 1.09 to 4.06 MHz and moves by less
than 1 dB between tt and ss_hot. It was not run at ss_cold or ff_cold. With
20 mV of ripple the ripple's spur is the largest in the record, so the SFDR of
these runs is the spur itself (54.2 dB at tt and 4.06 MHz), while the second
harmonic stays where the clean supply puts it (-77.8 dBc at tt). The SFDR
limit of the specification holds for a clean supply. To keep the ripple's spur
below -64 dBc you must hold the ripple on vdd under about 6 mV near 4 MHz and
under about 17 mV near 1 MHz. A 40 mV ripple at 4.06 MHz on the schematic at tt
gave a spur 6.0 dB above the 20 mV one (corner runs, supply rejection paths),
so the figures scale with the ripple at these amplitudes.

The paths were separated on the schematic at tt, with the bottom-plate switch
at its first sizes (XMBN 32 um, XMBP 56 um), by ``signoff sim`` runs of
``sweeps/psrr.toml`` into ``build/sweeps/psrr_paths/``, and the corner runs
page (supply rejection paths) gives each command. On the schematic the whole
circuit gives 29.8 and 21.0 dB (run ``full_schematic``), a little below the
extracted figures.

* The ripple that reaches x in hold sets the rejection near 4 MHz. In hold x
  floats behind Cs, and vdd reaches it through the op-amp's input pair, whose
  tail follows vdd by 0.27 V/V. The pair's well is on vdd, so body effect is
  the likely cause, but the pair's share was not split further. With the clock
  held in hold, vout follows vdd by -23.3 dB from 100 kHz to 4 MHz
  (run ``ac_all``). The charge on x is fixed at the sampling instant, so only the
  change of vdd between the sample and the read, 47 ns later, reaches the
  held output. That factor is 2 sin(pi f 47 ns), 0.32 at 1.09 MHz and 1.13 at
  4.06 MHz, which is why the rejection falls with frequency. With the ripple
  on the op-amp's supply alone the transient gives 34.0 and 24.1 dB (runs
  ``amp_7`` and ``amp_26``), and the op-amp's hold-phase gain (run
  ``ac_amp``) times that factor predicts 33.7 and 23.8 dB.
* The op-amp's own offset, stored on Cs in track and read in hold, is small.
  With the clock held in track the ripple across Cs is -72.9 dB at 1.09 MHz
  and -61.2 dB at 4.06 MHz (run ``ac_all``).
* The clock generator and the sampling switches, rippled together, give 33.2
  and 31.5 dB (runs ``clock_switches_7`` and ``clock_switches_26``). That is
  nearly flat with frequency and about 20 dB more than their hold-phase
  coupling of -43.6 dB (run ``ac_clock``) explains, so it is set at the
  sampling edge. The clock generator's supply carries most of it (35.7 dB
  alone, runs ``clock_7`` and ``clock_26``, against 45.2 dB for the switches'
  own wells, run ``switches_7``). The likely cause is the channel charge of
  the bottom-plate switch, whose phases swing from vdd.
* The bootstrapped switch's Vgs does not matter. With only that switch
  rippled the rejection is 75.2 and 78.1 dB (runs ``input_7`` and
  ``input_26``), because the bottom-plate switch fixes the sample before Ms
  opens.
* The bias block alone gives 44.1 and 40.8 dB (runs ``bias_7`` and
  ``bias_26``). When every block is rippled, vbp follows vdd and the op-amp's
  vbp filter, whose capacitors go to vdd, holds the ripple between vdd and the
  filtered bias line at -41.7 dB (run ``ac_all``).

At 4.06 MHz the op-amp path and the sampling-edge path add almost in phase
(24.1 and 31.5 dB alone, 21.0 dB together), so a repair must act on both.
The design notes (supply rejection) keep the analysis.

Rating exception
----------------

The kit rates the gate-source, gate-drain and drain-source voltage of its
sg13_hv devices at 3.3 V. The clock generator switches rail to rail, so above
a 3.3 V supply its devices see more than their rating. This is the rating
exception of the clock generator, and it covers the full supply of 3.6 V. You
accept it when you run the block above 3.3 V.

The function testbench reads the largest voltage across every device at every
corner. The run above gave these figures.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd
     - largest device voltage
     - devices above 3.3 V
   * - tt
     - 3.3 V
     - 3.492 V
     - 68 in the clock generator (up to 3.492 V), 40 in the bootstrapped
       switch (up to 3.376 V) and the bias start-up's pull-down XMS2 (3.300 V)
   * - ss_hot
     - 3.0 V
     - 3.332 V
     - 24 in the bootstrapped switch (XMPROT, drain to source)
   * - ss_cold
     - 3.0 V
     - 3.360 V
     - 24 in the bootstrapped switch (XMPROT, drain to source)
   * - ff_cold
     - 3.6 V
     - 3.795 V
     - 68 in the clock generator (up to 3.795 V), 40 in the bootstrapped switch
       (up to 3.690 V), 8 in the feedback switch (up to 3.500 V) and XMS2
       (3.600 V)

The largest figure at tt and ff_cold is the gate-drain voltage of the clock
generator's keeper XKEEP1_AP. In the bootstrapped switch the devices above
3.3 V are the fingers of the protection device XMPROT, whose gate sits on vdd,
and the devices that phi1 and phi1b drive. The feedback switch's devices carry
up to 3.49 V between their phase and the top plate of Cs, which comes within
0.1 V of a rail at ff_cold. XMS2 of the bias block has its gate on vdd, so it
carries exactly the supply (3.300 V at tt). Each of these devices sees the full
supply as the clock generator's do, but the exception as stated names only the
clock generator.

At ff_cold the largest figure is above the 3.6 V that the exception covers.
Fast edges overshoot a rail by 0.06 to 0.12 V through gate-drain overlap, so
any device that carries the full 3.6 V supply briefly exceeds 3.6 V. Slower
edges would cost the 0.3 ns phase gap (0.353 ns at ff_cold) and the 2 ns clock
delay (1.85 ns at ss_hot). No device-stress row is written yet, and the item
stays open (``stress_overshoot`` below).

Open items
----------

These items of ``signoff/pending`` are not closed.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - what is open
   * - ``stress_overshoot``
     - No device-stress row is written. At ff_cold a device sees 3.795 V,
       above the 3.6 V that the rating exception covers, from the overshoot of
       fast edges (see the rating exception above).

Layout
------

.. figure:: layout_daetrackhold_core.png

   The drawn track-and-hold (``daetrackhold_core``), assembled from the five
   drawn blocks by ``layout/daetrackhold_core.py``. The op-amp output (amp)
   has its own pin next to vout at the bottom edge, and the top level
   daetrackhold joins the two.

# daetrackhold

daetrackhold is a 10 MS/s single-ended flip-around track-and-hold for the
10-bit SAR ADCs that digitize column outputs on an AI accelerator die. It is
built from IHP SG13G2 sg13_hv devices and kit passives, runs from one 3.0 to
3.6 V supply over 0 to 110 C, takes a 1.6 Vpp input around a 1.65 V common
mode and drives the SAR's 1 pF sampling capacitor.

The op-amp is a two-stage PMOS-input Miller amplifier. Its compensation
capacitor Cc is in series with a triode NMOS (Mz) whose gate is biased from a
replica of the second stage, so Mz's resistance tracks 1/gm6 and the
right-half-plane zero stays in the left half plane at every corner.

```
            bootstrap_switch          sampling_switches             opamp
 vin --50R--[ Ms + Cb ]--+-- top --[ Cs 2.5 pF ]--+-- x --------(-)\
                |        |                        |                  >--+-- vout --[ 1 pF SAR ]
               phi1      +-----[ TG phi2 ]--------|------------------|--+
                                                  +-----[ TG phi1e ]-|--+
 vcm ------------------------------------------------------------(+)/
 clk --[ clock_gen ]--> phi1 phi1e phi2 and complements     [ bias ]--> vbp
```

## Results

Every figure below comes from the `signoff run signoff/daetrackhold.toml` of a
clean-clone CI run (`bash .ci/run` with an empty HOME) of commit 822863c.
Every bench of that configuration simulates the extraction of the drawn
track-and-hold (`layout/daetrackhold_core.py`, capacitance only), so each
transistor figure is from the extracted layout. Each is the worst over the
corners that its row names (tt, ss_hot, ss_cold, ff_cold).

| figure | limit | worst | where | source |
| --- | --- | --- | --- | --- |
| held error, eight levels (function, tt) | at most 20 mV | 1.79 mV | tt | extracted layout |
| held error, eight levels (function) | at most 20 mV | 7.49 mV | ss_hot | extracted layout |
| SFDR, 4.84 MHz, 1.6 Vpp | at least 64 dB | 72.2 dB | ss_cold | extracted layout |
| SFDR at typical (stretch) | at least 70 dB | 77.7 dB | tt | extracted layout |
| settling of a 0.8 V hold step to 0.4 mV | at most 40 ns | 34.0 ns | ss_hot | extracted layout |
| hold-loop phase margin | at least 60 deg | 68.2 deg | ff_cold | extracted layout |
| hold-loop phase margin, 10 mismatch seeds | at least 60 deg | 67.0 deg | ff_cold | extracted layout |
| track-loop phase margin | at least 45 deg | 53.3 deg | ss_hot | extracted layout |
| bias start-up time, three ramps | at most 5 us | 3.80 us | ss_hot, ramp 0 | extracted layout |
| bias reference current after start-up | at least 5 uA | 16.2 uA | ss_cold | extracted layout |
| start-up device current after start-up | at most 1 % | 3.2e-5 % | ss_hot | extracted layout |
| hold offset, mean minus and plus 3 sigma, 30 seeds | within 15 mV | -0.40 and -0.13 mV | tt | extracted layout |
| output noise, .noise estimate plus kT/C | at most 150 uV | 128.0 uV | tt, 110 C | extracted layout |
| supply power | at most 3.6 mW | 3.46 mW | tt | extracted layout |
| model SFDR minus transistor SFDR, 64 samples | within 3 dB | +0.64 dB | tt | model against extracted layout |
| model SNDR, 4096 samples (stretch) | at least 61 dB | 72.6 dB | tt | model |
| model SFDR, 64 samples | at least 64 dB | 78.3 dB | tt | model |
| change of vout inside the valid window | at most 0.78 mV | 0.11 mV | ss_cold | extracted layout |
| top and x beyond the rails | at most 0.3 V | 0 V | every corner | extracted layout |
| clock phase gap | at least 0.3 ns | 0.354 ns | ff_cold | extracted layout |
| clk to last phase | at most 2 ns | 1.85 ns | ss_hot | extracted layout |
| complement skew of the switch phases | at most 0.2 ns | 0.055 ns | ss_cold | extracted layout |
| N+ to substrate tie, every drawn GDS | at most 20 um | 18.6 um | | drawn GDS |
| Metal1 space beside lines over 0.3 um | at least 0.22 um | 0.72 um | | drawn GDS |
| Metal2 to Metal5 space beside lines over 0.39 um | at least 0.24 um | 0.30 um | | drawn GDS |
| Metal1 to Metal5 space beside lines over 10 um | at least 0.6 um | 1.35 um | | drawn GDS |
| TopMetal2 space beside lines over 5 um | at least 5 um | none within 10 um | | drawn GDS |

The model rows come from the model bench of the same run. The model is fitted
on the extracted layout at tt and compared with the extracted transistors' own
64-sample record in that bench (77.7 dB). The rows from the model's own SFDR
down are the project's own, beside the specification's. The last five are
measured on the drawn GDS files by `measure/kitrules.py`, while the kit's DRC
deck stays the check. The output noise is an estimate from `.noise` of the
track and hold phases plus kT/C, since ngspice has no periodic noise analysis.
Every open item is listed in `signoff/pending`.

The start-up time is counted from the end of the supply ramp. After the
100 us ramp it reads 0 us at every corner, because the bias has already
settled while the supply was still rising, so the figure above comes from the
run that starts at full supply from the zero-current state (ramp 0).

The held error is centred over the corners, from -1.8 mV at tt to -7.5 mV at
ss_hot and +6.9 mV at ff_cold (signed worst level). It is mostly the pedestal
of the bottom-plate switch, whose two devices are sized for the extracted
transistors (XMBN 24 um, XMBP 70 um), because the extraction runs the kit's
models in post-layout mode, which shortens the PMOS overlap more than the
NMOS one. Within each corner the error falls by 3 to 4 mV from the 0.85 V level
to the 2.45 V level, which is gain error. The design notes keep the attempts.

### Sign-off run time

The clean-clone CI run of commit 3236736 took 1540 s (26 minutes) of wall time
on 8 cores, with SIGNOFF PASS on all eleven configurations and all seven
planted faults caught. Every worst figure in the two results tables was the
same as in the runs that they name (822863c single-ended, 1021c98 differential)
but one: the Metal1 space beside wide lines, which the single-ended
configuration reads over every drawn GDS, was 0.51 um, in the differential
op-amp and assembly drawn since 822863c, against 0.72 um in the single-ended
blocks. `scripts/signoff_all.sh` gives each large configuration its own share
of the cores, in proportion to its CPU time, and runs the configurations of the
drawn blocks one after another on the remaining core. No configuration is
niced, so no run waits for a core that another configuration holds. The wall
and CPU (user plus system) times are bash's, for each `signoff run`.

| configuration | cores | wall s | CPU s |
| --- | --- | --- | --- |
| daetrackhold | 4 | 1448 | 4185 |
| daetrackhold_diff | 3 | 1252 | 3562 |
| daetrackhold_diff_core | 1 | 526 | 517 |
| bias | 1 | 220 | 216 |
| clock_gen_diff | 1 | 215 | 215 |
| daetrackhold_core | 1 | 109 | 109 |
| clock_gen | 1 | 102 | 101 |
| opamp_fd | 1 | 78 | 79 |
| opamp | 1 | 50 | 51 |
| bootstrap_switch | 1 | 49 | 48 |
| sampling_switches | 1 | 19 | 20 |

The two large configurations took 7747 s of CPU time together, against 5434 s
in the clean-clone run of commit e2c802f, whose circuits, testbenches and
configurations are the same (1042 s of wall time), and 6481 s in the run of
commit 822863c that the sign-off on a slower machine reached. Bench by bench,
this run took 1.0 to 1.75 times the CPU time of the run of e2c802f, with at
most 16 s of any bench spent waiting for a core, so the machine itself ran
slower on this day. Four earlier clean-clone runs of the single-ended benches
as they are now (commits 822863c, e23ff48, 2f1e979 and 1a59e3f) took 6231 to
7012 s with the differential configuration of that time, a spread of about
12 %. The design notes (run time) list each cut of the single-ended benches,
its CPU time a run, and every figure that it moved.

The extraction of the drawn differential track-and-hold costs no simulation
time, because the differential configuration simulates it with each
transistor's fingers joined (`scripts/merge_fingers.py`): 148 devices, as
many as the schematics, and 626 wiring capacitors. Before, the bias block and
the four switch blocks were simulated from Magic's netlists with one
transistor a finger, so the differential configuration's CPU time fell from
4426 to 2546 s (run of commit e2c802f) with every figure now from the
extraction. Split into fingers
(796 transistors), a `diff_function` run at tt took three times as long. The
extraction's cost goes instead to the three new drawn configurations (811 s
of CPU on the small configurations' core in the run of commit 3236736, of
which the assembly's own row took 278 s and its planted layout fault 247 s,
both on Magic's netlist)
and to `signoff extract` and the joining before the runs (about 10 s).

The bench times below, from the same run, are printed by `python3 -m
measure.runtime`. The wall time of a bench spans its first run's start to its
last run's end, and the run time sums the runs' spans, both from the times at
which each run's files were written. The CPU time and the time that a run
waited for a core come from `/proc/PID/schedstat` of each ngspice process,
which `measure/cpu_sampler.py` reads every second while the configurations
run, so the last second of each run and runs of less than a second are not
counted (the kit-rule script runs no simulator). The model bench runs up to
three decks at once, so its CPU time is above its run time.

| bench or fault | runs | longest run s | time-out s | run s | CPU s | waited s |
| --- | --- | --- | --- | --- | --- | --- |
| sfdr | 4 | 337 | 1800 | 1263 | 1255 | 4 |
| offset (30 mismatch seeds) | 30 | 23 | 1800 | 519 | 493 | 5 |
| pm_hold (10 seeds at 4 corners, and nominal) | 44 | 13 | 1800 | 415 | 380 | 1 |
| fault input_switch_narrow (model bench) | 1 | 328 | 2700 | 328 | 556 | 3 |
| model | 1 | 377 | 2700 | 377 | 568 | 16 |
| function | 4 | 89 | 1800 | 328 | 321 | 1 |
| startup (three ramps) | 12 | 28 | 1800 | 132 | 125 | 1 |
| settling | 4 | 42 | 1800 | 153 | 150 | 1 |
| pm_track | 4 | 19 | 1800 | 75 | 72 | 0 |
| power | 1 | 73 | 1800 | 73 | 69 | 4 |
| noise | 1 | 32 | 1800 | 32 | 24 | 4 |
| kit_rules | 4 | 5 | 1800 | 18 | not read | |
| fault bias_tie_missing (kit_rules) | 4 | 5 | 1800 | 19 | not read | |
| diff_sfdr (4 corners, and 3 mismatch seeds at ss_hot) | 7 | 193 | 2700 | 1165 | 1154 | 3 |
| diff_psrr (two ripples at tt and ss_hot) | 4 | 137 | 1800 | 494 | 487 | 2 |
| diff_pm_hold (10 seeds at 4 corners, and nominal) | 44 | 14 | 1800 | 451 | 419 | 0 |
| diff_function (input common mode 1.65 and 1.55 V) | 8 | 38 | 1800 | 259 | 251 | 1 |
| diff_offset (30 mismatch seeds) | 30 | 12 | 1800 | 338 | 314 | 0 |
| fault cmfb_sign_turned (diff_function) | 4 | 49 | 1800 | 187 | 180 | 0 |
| diff_recovery | 4 | 35 | 1800 | 132 | 128 | 1 |
| diff_cm_step | 4 | 45 | 1800 | 163 | 150 | 10 |
| diff_settling (input common mode 1.65 and 1.55 V) | 8 | 20 | 1800 | 119 | 107 | 6 |
| opamp_fd | 4 | 17 | 1800 | 60 | 57 | 2 |
| diff_startup (three ramps) | 12 | 9 | 1800 | 55 | 46 | 0 |
| diff_pm_track | 4 | 14 | 1800 | 50 | 47 | 0 |
| diff_stage1 | 4 | 12 | 1800 | 43 | 40 | 0 |
| diff_power | 1 | 28 | 1800 | 28 | 27 | 0 |
| diff_noise | 1 | 15 | 1800 | 15 | 13 | 0 |

Every bench's longest run is within a third of its time-out. diff_sfdr and
the model bench have 45 minutes of their own, and the others signoff's
default of 30 minutes. A machine of this kind has taken twice this machine's
time for the same run. On such a machine, twice as slow as in this run, the
longest runs would take about 13 minutes (the model bench, of 45) and
11 minutes (an sfdr record, of 30), inside their time-outs, while the whole
run would take about 51 minutes of wall time, beyond CI's 30-minute aim.

Each long single-ended bench takes its largest time step from a step study
whose table is in the design notes (run time). The sfdr records run at a
largest step of 1 ns (single-ended) and 0.5 ns (differential), and the
differential supply-rejection record at twice ngspice's default truncation
tolerance. The start-up faults run in the bias block's own configuration, on
a bench of the bias block alone.

### Drawn blocks

Each block has its own configuration of kind analog, which requires zero DRC
errors, an LVS match and one row on that block alone, simulated on its
extraction at the four corners.

| block | configuration | own row | limit | worst | where |
| --- | --- | --- | --- | --- | --- |
| bias | `signoff/bias.toml` | reference current into the op-amp's bias line | 15 to 27 uA | 16.2 uA | ss_cold |
| bias | `signoff/bias.toml` | reference current after a 0, 1 or 100 us ramp, bias alone | at least 5 uA | 16.2 uA | ss_cold |
| bias | `signoff/bias.toml` | start-up device current after the ramp, bias alone | at most 1 % | 3.2e-5 % | ss_hot |
| clock_gen | `signoff/clock_gen.toml` | phase gap into the switch loads | at least 0.3 ns | 0.380 ns | ff_cold |
| opamp | `signoff/opamp.toml` | open-loop DC gain over 0.85 to 2.45 V | at least 66 dB | 73.3 dB | ss_hot |
| bootstrap_switch | `signoff/bootstrap_switch.toml` | on-resistance of Ms | at most 50 ohm | 42.8 ohm | ss_hot |
| sampling_switches | `signoff/sampling_switches.toml` | bottom-plate switch resistance at 1.65 V | at most 300 ohm | 272.5 ohm | ss_hot |
| daetrackhold_core | `signoff/daetrackhold_core.toml` | held error at common mode | within 20 mV | +5.15 mV | ff_cold |
| opamp_fd | `signoff/opamp_fd.toml` | open-loop differential DC gain over -1.6 to +1.6 V | at least 66 dB | 69.3 dB | ss_hot |
| clock_gen_diff | `signoff/clock_gen_diff.toml` | clk to the last phase into both halves' switches | at most 2 ns | 1.682 ns | ss_hot |
| daetrackhold_diff_core | `signoff/daetrackhold_diff_core.toml` | held differential error at zero input | within 5 mV | +0.013 mV | ff_cold |

The rows of `opamp_fd`, `clock_gen_diff` and `daetrackhold_diff_core` are from
the `signoff run` of each configuration on commit 1021c98. The assembly `daetrackhold_core` keeps the op-amp output (`amp`) on its own
pin beside `vout`, and the top level `daetrackhold` joins the two. The
loop-gain benches instantiate the core and break the loop between the two pins,
so the extracted netlist needs no change for them. The two pins are placed
next to each other at the bottom edge. The layout plots in `doc/`
(`layout_*.png`) are generated by `layout/plot.py` from the GDS files that
`make layout` writes.

## Getting started

You need the machine's ngspice and Verilator, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with `venv`, and `signoff`, the project's sign-off
command. Two commands do
all the set-up on a fresh machine and run the work:

| command | what it does |
| --- | --- |
| `make typical` | sets up the Python environment and runs every bench at the typical corner |
| `make test` | the test command: the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |

`make BENCH` runs one bench at one corner (`make sfdr CORNER=ss_cold`),
`make diff_typical` runs every differential bench at one corner,
`make layout` draws every block and the assembly into `build/gds/`, and
`make model` builds the real-number model into `build/model/`.

The targets below run outside CI and leave their runs under `build/sweeps/`.
Each runs one bench at one corner on one core, at most `SWEEP_JOBS` at once
(3 by default).

| command | what it runs |
| --- | --- |
| `make crossings` | each block's shortest bench at four corners beyond the locked ones (`sweeps/crossings.toml`) |
| `make overrange` | the input stepped to 0.2 V and vdd - 0.3 V at ss_cold and ff_cold |
| `make vbp_filter` | settling with and without the op-amp's vbp filter at ss_cold and tt |
| `make stress` | function at the four corners, listing every device above 3.3 V |
| `make zero_tracking` | Rz*gm6 and the zero frequency of the op-amp at the four corners, on the schematic |
| `make steps` | the long benches at tt and their worst corner at several largest time steps, timed (`sweeps/steps.list`) |
| `make zero_compare` | Rz*gm6, the zero, settling and the hold-loop margin with XMZ and with a fixed rppd nulling resistor, at the four corners and at ff_wcs and ss_bcs, with the 1 pF load and with 2 pF, on the schematic, into `build/sweeps/zero_compare/table.csv` |
| `make psrr` | a 20 mV vdd ripple at 1.09 and 4.06 MHz under the sfdr record at tt and ss_hot, on the extracted layout |
| `make diff_powerup` | the differential track-and-hold from a 10 us supply ramp with vcm, the inputs and the clock present from 0 V, at the four corners, checking the tenth hold after the ramp |
| `make diff_stress` | the differential track-and-hold at ff_cold with each input at its 2.45 V limit and the input common mode at each end of its range, listing every device above 3.3 V |

`make plots` draws the datasheet's plots (`doc/plot_*.png`) from the results
of a `signoff run signoff/daetrackhold.toml` (in `build/signoff/daetrackhold`,
or the folder given as `RUN=...`) and from the table of `make zero_compare`.
It fails when any of its inputs is missing. `make zero_plot` redraws only the
nulling-element plot from that table and needs no sign-off run.

`make test` runs `signoff run signoff/daetrackhold.toml` and the differential
configuration `signoff/daetrackhold_diff.toml` side by side, each on its own
share of the cores, and the configurations of the drawn blocks one after
another on one more core (`scripts/signoff_all.sh`). With fewer than three
cores every configuration runs in turn on every core. It then prints each
configuration's log, wall and CPU time, and the times of each bench of the
two large configurations. Each configuration must end in `SIGNOFF PASS` or
`SIGNOFF OPEN`.

`bash .ci/run` is what CI runs: it installs the system packages, prints the
pending list and calls `make test`.

signoff's last line is its verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list
(`signoff/pending`), which CI prints.

## Ports

| port | direction | description |
| --- | --- | --- |
| vin | input | signal, 0.85 to 2.45 V, from a 50 ohm source |
| vcm | input | common mode, 1.65 V |
| clk | input | 10 MHz, 0 to vdd, high for track and low for hold |
| vout | output | held sample, for a 1 pF SAR sampling capacitor |
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |

## Timing

| phase | high during | drives |
| --- | --- | --- |
| phi1e, phi1eb | track, starting first and ending first | bottom-plate switch |
| phi2, phi2b | hold | feedback switch |
| phi1, phi1b | track | bootstrapped input switch |

At the start of track phi1e rises while phi2 is still high, then phi2 falls,
then phi1 rises. At the start of hold phi1e falls first, which fixes the
charge on the sampling capacitor, then phi1 falls, then phi2 rises. phi1 and
phi2 never overlap.

| timing, at vdd/2 | limit |
| --- | --- |
| gap between edges that follow each other in the order above | at least 0.3 ns |
| clk edge to the last phase it starts (phi1 in track, phi2 in hold) | at most 2 ns |
| phi1e to phi1eb, and phi2 to phi2b | within 0.2 ns |

vout is valid from 40 ns after clk falls until clk rises. The SAR's sampling
switch must be fully open before clk rises, because the rising edge closes the
bottom-plate switch at once and vout then slews back towards vcm.

The window, settling and held-error figures are for a 1 pF that stays on vout
through track and hold, so that it starts each hold at vcm. Connect the SAR's
sampling capacitor to vout by the time clk falls, at vcm if it was switched
off. A capacitor switched onto vout later in the hold, for example at the start
of the valid window, pulls vout away from the held sample, and vout does not
settle again before clk rises.

## Real-number model

`model/daetrackhold_model.sv` is a real-number SystemVerilog model of the
track-and-hold for long records. It samples vin when clk falls and settles
towards the held value from vcm through a single pole with slewing, so vout
read 48 ns into the hold (2 ns before clk rises) is the held sample.

| port | type | description |
| --- | --- | --- |
| clk | logic | high for track, low for hold |
| vin | real | input, V |
| vcm | real | common mode, V |
| vout | real | output, V, redrawn every 0.1 ns |

The coefficients are read as plusargs (`+cube=-1.43e-4`), in V and ns, and
default to an ideal track-and-hold.

| coefficient | unit | meaning |
| --- | --- | --- |
| gain_error | | held slope minus one |
| square, cube | 1/V, 1/V^2 | hold nonlinearity in (sample - vcm) |
| pedestal | V | held error at the common mode |
| slope_delay | ns | tracking error per unit of input slope |
| slope_square | ns/V | tracking error per unit of input slope and of (vin - vcm), which gives the second harmonic |
| latency | ns | clk fall to the start of the hold step |
| time_constant | ns | single pole of the hold loop |
| slew_rise, slew_fall | V/ns | slew rate of rising and falling hold steps |
| noise_rms | V | Gaussian noise added to each held sample |
| seed | | seed of the noise, nonzero |

The testbench `model/daetrackhold_model_tb.sv` clocks the model at 10 MS/s
with the sfdr bench's sine and writes one sample per hold, skipping the first.
It takes `+samples`, `+cycles`, `+amplitude`, `+level`, `+phase` (degrees),
`+read` (ns into the hold) and `+record` (file name).

```
make model
build/model/daetrackhold_model +samples=4096 +cycles=1985 +noise_rms=112e-6 +record=record.txt
```

The model bench, `signoff sim signoff/daetrackhold.toml model --corner tt`,
fits every coefficient at the corner it is given from runs of the extracted
track-and-hold, then compares the model's SFDR on the 64-sample record with the
transistors' own record at that corner and gives the model's SNDR over 4096
samples. The design notes describe the fit and its results.

## Differential mode

`daetrackhold_diff` is the fully differential version of the track-and-hold,
for differential SARs that sample each output on its own 1 pF capacitor. Each
half is the single-ended sampling network: a bootstrapped switch, a 2.5 pF Cs
with its bottom-plate and feedback switches, and one side of a fully
differential op-amp (`ip/opamp_fd.spice`) that closes the flip-around loop.
The second harmonic of each half's switch is common to both halves, so it
cancels in the difference, and the differential SFDR is far above that of
either output alone.

The op-amp keeps the single-ended design's compensation: each half's Cc is in
series with a triode Mz, and one replica of the second stage biases both Mz
gates. Its first stage is a PMOS pair with current-source loads, whose common
mode is held by two 500 kohm elements from n1p and n1n to the load gates. The
pair's tail runs at a third of the bias unit's current density, so that it
stays in saturation with x 0.1 V above vcm at 3.0 V and 110 C. Its gate sits
on a diode of its own that a copy of the replica's current feeds. The
output common mode is held at vcm by switched-capacitor feedback onto the
gates of both second-stage sources (M7 and M8), refreshed from vcm and the
bias line in both phases. With part of each source fixed, an input common mode
near vdd or a slow supply ramp could cut off the input pair and hold both
outputs at vdd for good, so none of it is fixed. The clock generator
(`ip/clock_gen_diff.spice`) is the single-ended circuit with its input stage,
delay pair, gates and output inverters widened, so that its output inverters
drive the phase nets of both halves directly.

```
                 bootstrap_switch      sampling_switches (half p)
 vinp --50R--[ Ms + Cb ]-- topp --[ Cs ]-- xp ------(-)        (+)--- voutp --[ 1 pF ]
                               +---[ TG phi2 ]---------|  opamp_fd  |---+
                                          +-[TG phi1e]-|  + CMFB    |---+
 vinn --50R--[ Ms + Cb ]-- topn --[ Cs ]-- xn ------(+)        (-)--- voutn --[ 1 pF ]
                 (half n, its switches to voutn)            vcm -> CMFB reference
 clk --[ clock_gen_diff ]--> phi1 phi1e phi2 and complements, to both halves
 [ bias ]--> vbp
```

| port | direction | description |
| --- | --- | --- |
| vinp, vinn | input | signal in antiphase from 50 ohm each, each input within 0.85 to 2.45 V, 3.2 Vpp differential at the 1.65 V common mode |
| vcm | input | common mode, 1.65 V, also the output common-mode reference |
| clk | input | 10 MHz, high for track, as in the single-ended design |
| voutp, voutn | output | held differential sample, each for a 1 pF SAR capacitor |
| vdd, vss | supply | 3.0 to 3.6 V, ground |

The input common mode may move by 0.1 V around vcm. At the ends of that range
each input must still stay within 0.85 to 2.45 V, so the differential span
shrinks to 2.8 Vpp. The timing and the output-valid window are those of the
single-ended design. The differential figures are likewise for a 1 pF that
stays on each output through track and hold, so that each starts every hold at
vcm: connect each SAR capacitor by the time clk falls, as in the single-ended
design.

The core `daetrackhold_diff_core` brings the op-amp outputs (ampp, ampn), the
common-mode control node (cmfb) and the first-stage sense mid-point and load
gates (cmmid, cmgate) out on their own pins, and the top level joins them. The
loop-gain testbenches break the loops there. Because cmfb has no DC path while
the clock is held, those testbenches tie it through 1 Gohm to the refresh's
steady state, trimmed to the common mode of a short clocked run, and check
their operating point against that run. The trim is printed, and a trim
above 20 mV fails the run. `diff_recovery` starts with both outputs, both x
nodes and cmfb at vdd, with no tie, and must hold the right sample by the
tenth hold. From the operating point with clk held low, the output common
mode is still more than 25 mV from vcm at the tenth hold, so the two recovery
rows below hold only for the start that the bench uses.

### Differential results

These figures come from `signoff run signoff/daetrackhold_diff.toml` on commit
1021c98. Every differential testbench simulates the extraction of the drawn
differential track-and-hold (`layout/daetrackhold_diff_core.py`, capacitance
only), with the fingers of each transistor joined into one device by
`scripts/merge_fingers.py`, which keeps every wiring capacitor and which
signoff holds to the schematic. Magic writes each finger as a transistor of
its own, and simulated that way the differential configuration took about
three times its CPU time. On the single-ended core the joined netlist moved
the held error at tt by 0.08 mV and the clock figures by less than 1 ps
(design notes, differential layout). Each figure is the worst over the corners
that its row names (tt, ss_hot, ss_cold, ff_cold). The rows are the project's
own, from the differential plan.

| figure | limit | worst | where | source |
| --- | --- | --- | --- | --- |
| differential held error, eight levels from -1.6 to +1.6 V (tt) | at most 20 mV | 3.69 mV | tt | extracted layout |
| differential held error, eight levels | at most 20 mV | 4.05 mV | ff_cold | extracted layout |
| differential held error, input common mode 1.55 V, eight levels from -1.4 to +1.4 V | at most 20 mV | 3.56 mV | ff_cold | extracted layout |
| output common mode from vcm at the read instants | at most 25 mV | 9.67 mV | ss_cold | extracted layout |
| differential SFDR, 4.84 MHz, 3.2 Vpp | at least 70 dB | 80.7 dB | ss_hot | extracted layout |
| differential SFDR, three mismatch seeds | at least 70 dB | 78.5 dB | ss_hot | extracted layout |
| differential SFDR at typical (stretch) | at least 80 dB | 100.6 dB | tt | extracted layout |
| settling of a 1.6 V differential hold step to 0.4 mV | at most 40 ns | 30.8 ns | ss_cold | extracted layout |
| settling of a 1.4 V step, input common mode 1.55 V | at most 40 ns | 29.4 ns | ss_cold | extracted layout |
| output common mode within 1 mV after a 0.1 V input common-mode step up or down | at most 40 ns | 29.5 ns | ff_cold | extracted layout |
| differential output change for that step, at 1.4 V | at most 1 mV | 0.040 mV | ss_hot | extracted layout |
| differential hold-loop margin | at least 60 deg | 64.7 deg | ss_hot | extracted layout |
| differential hold-loop margin, 10 mismatch seeds | at least 60 deg | 63.5 deg | ss_hot | extracted layout |
| output common-mode loop margin in hold | at least 60 deg | 116.7 deg | ff_cold | extracted layout |
| first-stage common-mode loop margin | at least 60 deg | 122.7 deg | ff_cold | extracted layout |
| differential track-loop margin | at least 45 deg | 48.0 deg | ss_hot | extracted layout |
| output common-mode loop margin in track | at least 45 deg | 112.1 deg | ff_cold | extracted layout |
| differential hold offset, mean minus and plus 3 sigma, 30 seeds | within 5 mV | -0.41 and +0.37 mV | tt | extracted layout |
| differential output noise, .noise estimate plus kT/C | at most 200 uV | 181.8 uV | tt, 110 C | extracted layout |
| supply power | at most 7.2 mW | 6.98 mW | tt | extracted layout |
| supply rejection, 20 mV at 1.09 and 4.06 MHz | at least 50 dB | 51.0 dB | ss_hot, 4.06 MHz | extracted layout |
| bias start-up time, three ramps | at most 5 us | 3.47 us | ss_hot, ramp 0 | extracted layout |
| bias reference current after start-up | at least 5 uA | 16.2 uA | ss_cold | extracted layout |
| start-up device current after start-up | at most 1 % | 3.2e-5 % | ss_hot | extracted layout |
| clock phase gap at the phase nets | at least 0.3 ns | 0.393 ns | ff_cold | extracted layout |
| clk to the last phase | at most 2 ns | 1.872 ns | ss_hot | extracted layout |
| complement skew at the phase nets | at most 0.2 ns | 0.046 ns | ss_cold | extracted layout |
| differential held error, tenth hold after a start with both outputs, both x nodes and cmfb at vdd | at most 20 mV | 2.01 mV | ff_cold | extracted layout |
| output common mode from vcm, same hold and start | at most 25 mV | 18.7 mV | ss_cold | extracted layout |
| open-loop differential gain over the output span (`opamp_fd` alone, extracted) | at least 66 dB | 69.3 dB | ss_hot | extracted layout |

Every row is met on the extraction, and the configuration ends in `SIGNOFF
PASS`. `signoff/pending` keeps the model and the datasheet section of the
differential product as open items. The design notes (differential layout)
compare each row with its schematic figure. The extraction takes more than a
third of the margin of three rows: the clock delay (the phase nets carry 109
to 199 fF of wiring, of which 54 to 67 fF is route), the supply rejection at
4.06 MHz and the output common mode in the tenth hold after the start with
both outputs, both x nodes and cmfb at vdd, both set by the op-amp's own
wiring.

The layout plots `doc/layout_opamp_fd.png`, `doc/layout_clock_gen_diff.png`
and `doc/layout_daetrackhold_diff_core.png` show the drawn op-amp, the
differential generator and the assembly. In the assembly the two halves are
mirror images about the op-amp's axis and every phase reaches both halves from
one tee on that axis, so the phi1e routes to the two bottom-plate switches
are equal (551.17 um each, printed by the layout script). The extraction is
of capacitance only, so a skew from unequal routes would not show in any
simulation.

The pair's tail keeps 129 mV above its saturation voltage at ss_hot with the
input common mode at 1.55 V (`tail_headroom_mv`), with 23.5 kohm of output
resistance, where the first cut had 66 mV and 8.5 kohm. Each output alone reads 60.6 dB of
SFDR at tt on the extraction, set by its second harmonic, against 100.6 dB for
the difference. That harmonic is in the output common mode, which the
difference cancels. On the schematics it read 57.1 dB, and 65.1 dB before the
low-saturation tail. The supply rejection run holds
0.8 V of differential input, so the two halves sit at different levels and
the ripple moves them by different amounts. That difference is the spur
above. The run has no mismatch, which would add to it.

`make diff_typical` runs every differential bench at one corner
(`CORNER=...`), and `make diff_stress` runs the device-stress case of the
design review at ff_cold: each input at its 2.45 V limit with the input common
mode at 1.75 V, then at 1.55 V. On the circuits of commit 47f3aaa it put the
bootstrapped switches' protection devices at 3.23 V against their 3.3 V
rating. Every device that carries the full 3.6 V supply reads above 3.3 V, and
the largest figure (3.77 V) is the clock generator's keeper overshoot that
`stress_overshoot` lists for the single-ended design.

## Layout of the repository

| folder | content |
| --- | --- |
| ip/ | one block a file, the cores `daetrackhold_core.spice` and `daetrackhold_diff_core.spice`, and the top levels `daetrackhold.spice` and `daetrackhold_diff.spice` |
| layout/ | one KLayout script a block (both clock generators come from `clock_gen.py`), the two assemblies and the placing and routing steps that they share (`assembly.py`), and the plot script |
| benches/ | ngspice testbenches, one for each figure of the specification |
| measure/ | Python measurements (coherent FFT, SFDR, settling, loop gain, noise integration), the posts of each product's benches, `single_ended.py` and `differential.py`, and the sign-off's run times (`runtime.py`, `cpu_sampler.py`) and the comparison of two runs' figures (`compare_runs.py`) |
| model/ | real-number model, its Verilator testbench, and the fit of the model bench |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | configurations and the runners of the make targets outside CI |
| scripts/ | the sign-off run of every configuration, and the joining of an extraction's fingers (`merge_fingers.py`) |
| tests/ | tests of the measurements, the model and the plots, their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| doc/ | datasheet and its plot script, design review, design notes, corner runs, plots |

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

Every figure below comes from `signoff run signoff/daetrackhold.toml` in one
run of `bash .ci/run` on a clean clone, which took 354 s of wall time on
8 cores. All figures are from the schematic with estimated wire loads, since
no block is drawn yet. Each is the worst over the corners that its row names
(tt, ss_hot, ss_cold, ff_cold).

| figure | limit | worst | where |
| --- | --- | --- | --- |
| held error, eight levels (function, tt) | at most 20 mV | 2.12 mV | tt |
| held error, eight levels (function) | at most 20 mV | 9.00 mV | ff_cold |
| SFDR, 4.84 MHz, 1.6 Vpp | at least 64 dB | 71.7 dB | ss_cold |
| SFDR at typical (stretch) | at least 70 dB | 78.2 dB | tt |
| settling of a 0.8 V hold step to 0.4 mV | at most 40 ns | 34.4 ns | ss_hot |
| hold-loop phase margin | at least 60 deg | 68.9 deg | ff_cold |
| hold-loop phase margin, 10 mismatch seeds | at least 60 deg | 67.7 deg | ff_cold |
| track-loop phase margin | at least 45 deg | 53.7 deg | ss_hot |
| bias start-up time, three ramps | at most 5 us | 3.96 us | ss_hot |
| bias reference current after start-up | at least 5 uA | 16.2 uA | ss_cold |
| start-up device current after start-up | at most 1 % | 2.4e-5 % | ss_hot |
| hold offset, mean plus 3 sigma, 30 seeds | within 15 mV | 2.16 mV | tt |
| output noise, .noise estimate plus kT/C | at most 150 uV | 136 uV | tt, 110 C |
| supply power | at most 3.6 mW | 3.34 mW | tt |
| model SFDR against transistors | within 3 dB | not built | |
| change of vout inside the valid window | at most 0.78 mV | 0.18 mV | ss_cold |
| clock phase gap | at least 0.3 ns | 0.345 ns | ff_cold |
| clk to last phase | at most 2 ns | 1.76 ns | ss_hot |
| complement skew of the switch phases | at most 0.2 ns | 0.093 ns | ss_cold |

The last four rows are the project's own, beside the specification's.
The output noise is an estimate from `.noise` of the track and hold phases plus
kT/C, since ngspice has no periodic noise analysis. Every open item is listed in
`signoff/pending`.

The clock generator was changed after that run to keep its stack nodes on the
rails, and the own row `sampling_junctions` (top and x at most 0.3 V beyond
the rails over the span) was added. These figures come from `make stress`
(function at the four corners), `signoff sim` of sfdr at ss_cold and of
settling at ss_hot on the schematic, and not yet from a CI run:

| figure | limit | worst | where |
| --- | --- | --- | --- |
| held error, eight levels (function) | at most 20 mV | 9.00 mV | ff_cold |
| change of vout inside the valid window | at most 0.78 mV | 0.18 mV | ss_cold |
| top and x beyond the rails | at most 0.3 V | 0 V | every corner |
| clock phase gap | at least 0.3 ns | 0.329 ns | ff_cold |
| clk to last phase | at most 2 ns | 1.74 ns | ss_hot |
| complement skew of the switch phases | at most 0.2 ns | 0.090 ns | ss_hot |
| SFDR, 4.84 MHz, 1.6 Vpp | at least 64 dB | 71.7 dB | ss_cold |
| settling of a 0.8 V hold step to 0.4 mV | at most 40 ns | 34.4 ns | ss_hot |

The largest device voltage is now 3.73 V at ff_cold (it was 3.98 V), still
above the 3.6 V of the clock generator's rating exception, so no stress row is
written yet. The runs beyond the four corners (crossings, overrange input, the
vbp filter and the device stress) are described in `doc/corner_runs.rst`.

## Getting started

You need the machine's ngspice, the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with `venv`, and `signoff`, the project's sign-off command. Two commands do
all the set-up on a fresh machine and run the work:

| command | what it does |
| --- | --- |
| `make typical` | sets up the Python environment and runs every bench at the typical corner |
| `make test` | the test command: the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |

`make BENCH` runs one bench at one corner (`make sfdr CORNER=ss_cold`), and
`make layout` draws every block and the assembly into `build/gds/`.

Five targets run outside CI and leave their runs under `build/sweeps/`. Each
runs one bench at one corner on one core, at most `SWEEP_JOBS` at once (3 by
default).

| command | what it runs |
| --- | --- |
| `make crossings` | each block's shortest bench at four corners beyond the locked ones (`sweeps/crossings.toml`) |
| `make overrange` | the input stepped to 0.2 V and vdd - 0.3 V at ss_cold and ff_cold |
| `make vbp_filter` | settling with and without the op-amp's vbp filter at ss_cold and tt |
| `make stress` | function at the four corners, listing every device above 3.3 V |
| `make zero_tracking` | Rz*gm6 and the zero frequency of the op-amp at the four corners, on the schematic |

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

## Layout of the repository

| folder | content |
| --- | --- |
| ip/ | one block a file, the core `daetrackhold_core.spice` and the top level `daetrackhold.spice` |
| layout/ | one KLayout script a block, the assembly, and the plot script |
| benches/ | ngspice testbenches, one for each figure of the specification |
| measure/ | Python measurements (coherent FFT, SFDR, settling, loop gain, noise integration) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| sweeps/ | configurations and the runner of the make targets outside CI |
| tests/ | tests of the measurements, and the planted faults in `tests/faults/` |
| doc/ | design review, design notes, corner runs and layout plots |

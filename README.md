# tdsense

tdsense is a hard macro for IHP SG13G2 that reads out a thermal-diffusivity temperature sensor for untrimmed
die-temperature monitoring. It drives the sensor's 288 Ohm heater at 115 kHz and converts the phase of the
thermopile signal into a bitstream, one bit per heater period, with a first-order phase-domain delta-sigma
modulator. The transconductor is chopped at 1.84 MHz, and the de-chopping is folded into the demodulator
(ph = reference XOR chop), so its flicker noise and offset stay away from the heater frequency.

```
        vddh                                              vdd
         |                                                 |
 heat -> heater_driver -> hout --[288 Ohm heater]-- vssh   bias <- iref (10 uA PTAT)
                                   :  heat wave            |  ib_gm, ib_int, vocm, vcm
                             +-----v------+
                             | thermopile |  (bench model etf)
                             +--+------+--+
                           etfp |      | etfn     vcm -> thermopile midpoint
                         +------v------v------+
 chop -----------------> | core: chopper,     |
 ph -------------------> | transconductor,    |
                         | demodulator        |
                         +------+------+------+
                                | vgp  | vgn     (virtual ground)
                         +------v------v------+
 int_rst --------------> | integrator (2 x C) |
                         +------+------+------+
                                | outp | outn
 cmp_clk --------------> comparator -> bs -> controller -> heat, chop, ph, cmp_clk, int_rst, pd
```

## Results

The figures below come from one CI run of `.ci/run` on a clean clone of commit 8bdcf23, whose `make test` ran
`signoff run signoff/tdsense.toml` (every bench at every corner; the figures are in
build/signoff/tdsense/spec/values.csv and each run's post.log). It ended SIGNOFF OPEN: every row held except
offset_shift, which stands in signoff/pending. In that configuration the core (input chopper, transconductor and
demodulator) is simulated from its extracted layout, and the bias, integrator, comparator and heater driver from
their schematic netlists; signoff labels the rows 'schematic' for that reason. The limits are the
specification's, and the rows marked 'own' are the project's. To repeat one figure, run `signoff sim
signoff/tdsense.toml BENCH --corner CORNER`, with `--samples 5` for the mismatch rows.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Bitstream mean, distance from the analytic value | at most 0.03 | 0.0072 | 0.0045 | 0.0077 | 0.0077 | conversion |
| Readout current, heater excluded | at most 300 uA at tt | 291.3 uA | 187.9 uA | 361.6 uA | 455.7 uA | conversion |
| Peak differential integrator swing (printed, no row) | linear range +-0.55 V | 0.27 V | 0.17 V | 0.16 V | 0.38 V | conversion |
| Input-referred noise at 115 kHz (estimate from .noise) | at most 10 nV/rtHz | 7.20 | 7.70 | 8.91 | 7.84 | noise |
| Thermopile's own noise, for comparison (printed, no row) | | 10.81 | 9.56 | 12.49 | 12.49 | noise |
| Extra phase lag at 115 kHz | at most 40 mdeg | 28.7 | 28.6 | 29.3 | 29.7 | lag |
| Integrator phase margin, -40, 25 and 125 C | at least 55 deg | 86.4 to 91.9 | 91.1 to 95.9 | 91.1 to 95.9 | 80.5 to 86.7 | stability |
| Integrator CMFB phase margin, -40, 25 and 125 C | at least 45 deg | 102.8 to 105.7 | 105.6 to 106.3 | 105.6 to 106.3 | 97.9 to 99.3 | stability |
| Transconductor CMFB phase margin, -40, 25 and 125 C | at least 45 deg | 108.5 to 111.2 | 103.0 to 112.0 | 103.0 to 112.0 | 106.3 to 108.6 | stability |
| Integrator DC gain, -40, 25 and 125 C (own) | at least 80 dB | 90.8 to 97.9 | 89.7 to 96.4 | 89.7 to 96.4 | 90.9 to 99.1 | stability |
| Heater power, share of V^2/2R, with 1.05 Ohm in the heater's loop | at least 95% | 97.1 | 97.0 | 96.2 | 97.2 | heater |
| Wake-up to a settled bias and a released, settled integrator, the later of two wakes | at most 20 us | 17.39 | 17.39 | 17.39 | 17.39 | wake |
| Power-down current, vdd and vddh, with the reference's current | at most 10 uA at ff_hot | 0.0359 uA | 0.00217 uA | 0.710 uA | 5.06 uA | wake |
| CMFB outputs, move after int_rst falls (own) | at most 20 mV | 0.25 mV | 0.14 mV | 0.12 mV | 0.40 mV | wake |
| Readout phase, distance from P(T) (own) | at most 20 mdeg | 0.5 | 2.2 | 13.8 | 9.1 | charge |
| Heater against chopper edge skew (own) | at most 0.3 ns | 0.008 | 0.246 | 0.148 | 0.108 | edges |
| Control drive's edge against the kit buffer's, relative (own) | at most 0.2 | 0.112 | 0.087 | 0.088 | 0.119 | drive |
| Model and transistor bitstream means over the same 64 periods | at most 0.02 | 0.0000 (33 and 33 ones) | 0.0000 (20 and 20 ones) | 0.0000 (52 and 52 ones) | 0.0000 (52 and 52 ones) | model |
| Model phase resolution in a 60 ms conversion, rms (stretch) | at most 3 mdeg | 7.67 | 6.55 | 14.45 | 7.46 | model |

The controller's rows run once, at tt in name (benches logic and flow, no corners):

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Failed checks of the self-checking bench around the model | at most 0 | 0 | logic |
| Output bits X or Z after reset in Icarus (RTL) | at most 0 | 0 (routed netlist: 0) | logic, flow |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 17.251 ns (slow 17.251, fast 18.916) | flow |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.083 ns (slow 0.507, fast 0.083) | flow |
| Violations after detailed routing | at most 0 | 0 | flow |

The model bench takes the model's parameters at each corner from its own block runs (the core's AC, the
integrator's capacitance, gain and swing, the comparator's offset, the noise estimate and a charge run), then runs
the model and the transistor conversion over the same 64 periods, counted from the release of int_rst. The phase
resolution comes from 16 seeded 60 ms conversions of the model with the readout's noise estimate and the
thermopile's thermal noise; it is a stretch row, and the thermopile's noise alone bounds any 60 ms reading of this
sensor near 4 mdeg rms (signoff/pending). The transistor conversion took 725, 701, 675 and 712 CPU seconds at tt,
ss_cold, ss_hot and ff_hot in that run, and the model ran a period 14,000 to 15,560 times faster. The bench prints
the comparator's offset as the 0.1 mV step of its sweep that holds it: at every corner it lies between -0.050 and
+0.050 mV. It also prints strobe_difference_mv, the largest difference of outp - outn between the model and the
transistors at the 64 compared strobes: 152.9, 104.5, 2.0 and 4.5 mV at the four corners. At tt and ss_cold the
two runs part on a decision near the threshold and meet again, with the same count of ones. The controller has 784
standard cells in 12,610 um2.

The readout-current and power-down rows judge tt and ff_hot alone; the other corners are printed for reference. The
stability rows sweep -40, 25 and 125 C at each corner's process and supply, so ss_cold and ss_hot give the same
runs.

The wake bench runs the macro under its controller in Icarus, which holds heat, chop, ph, cmp_clk and int_chop low
while pd is high. The deck holds pd and int_rst at vdd through the operating point, so the first wake starts from
the macro's power-down operating point, as after a long sleep. The macro then converts for two heater periods,
sleeps for 18 us and wakes again. Its power-down current is the mean of the vdd and vddh currents once that sleep
has settled. The bench's reference is a PMOS mirror whose output branch sits on vdd, so what the macro takes from
the reference is counted; the bias blocks iref in power-down. The wake-up time of each wake runs from pd falling to
the latest of a settled bias, the release of int_rst and a settled integrator (each common mode within 5 mV of its
level in the conversion), and the row takes the later of the two wakes. In that run both wakes (wake_long_us and
wake_short_us) took 17.39 us at every corner, set by int_rst, which the controller holds for that long, and the
integrator settled 1.9, 4.0, 2.1 and 1.3 us after pd fell at tt, ss_cold, ss_hot and ff_hot. The noise is an
estimate from .noise with the chopper static, folded over the chopper's odd harmonics.

Mismatch, five fixed-seed samples at tt (`--samples 5`):

| Row | Limit | Sample 1 | 2 | 3 | 4 | 5 | Bench |
|---|---|---|---|---|---|---|---|
| Bitstream mean, distance from the analytic value | at most 0.03 | 0.0072 (33 ones) | 0.0072 (33 ones) | 0.0084 (32 ones) | 0.0072 (33 ones) | 0.0072 (33 ones) | conversion |
| Readout current (printed; the row judges the nominal run) | at most 300 uA at tt | 290.1 uA | 284.9 uA | 293.7 uA | 294.4 uA | 303.7 uA | conversion |

In sample 5 the readout current is 303.7 uA, above the 300 uA that the row sets for the nominal run at tt. The row
does not judge samples, but mismatch moves the current by up to 4.3% from the nominal run, more than the nominal
run's margin of 2.9%; signoff/pending lists it. The offset shift of the same samples, and of five at ss_hot, is
under Accuracy below.

The faults check of the same run applies four planted faults to copies of the project, and each is caught:
tests/faults/long_heater_switch.patch (the heater driver's output switch drawn 3 um long) by heater_power;
tests/faults/halved_gm_bias.patch (the bias branch that sets vcm mirrors 1:1 instead of 1:2, so the input pair runs
at half its current and the gm that the model takes falls) by noise; tests/faults/int_chop_restart.patch (int_chop
toggles at the last decision of a conversion and no longer restarts low) by logic_bench; and, in signoff/core.toml,
tests/faults/unstrapped_column.patch by LVS. Four more slips of the controller are patches that
tests/test_logic_bench.py applies to copies of the project, and the logic bench fails on each while the unpatched
copy passes: reset_pd_low.patch and reset_heat_high.patch (pd cleared or heat set in the reset branch),
single_flop_enable.patch (enable reaches pd one edge early) and wide_overrange.patch (overrange also at 1 and
N - 1).

### Accuracy

An untrimmed reading errs by what the readout adds to the sensor's phase: its own phase, which moves over the
corners, and the offset residual that mismatch leaves after the chopping. The charge bench measures both. After
the release it runs one period of recovery, an offset pair (one period of each int_chop state) with the heater
off, a period in which the heater starts, an offset pair with the heater switching, three periods in which the
sensor's heat settles, and one period each with phi0 and phi1. Its sensor (`etf_gated`) is held at the heater's
mean power until the three settling periods, so that both offset pairs see the thermopile's DC term and the
references are taken in the steady state. The bench prints the offset step and shift of each pair, the mean of
the two references, and the readout's phase: the mean against the analytic one through the analytic mean's
slope per degree of extra lag (0.0216, 0.0221 and 0.0238 at -40, 25 and 125 C), positive for a lag. One run
took 107 to 129 CPU seconds in the CI run of commit 8bdcf23 (fourteen runs, 1,647 CPU seconds in all).

The phase's trend with temperature is the law P(T) in `scripts/readout_law.txt`, the quadratic through nominal
runs at tt at -40, 25 and 125 C (`make readout-law` on commit 493e4a8, doc/readout_law.md):
P(T) = 8.973 - 0.1884 T + 0.001461 T^2 mdeg. The own row readout_phase holds the phase of every corner within
20 mdeg of P at the corner's temperature, and the own row offset_shift holds the shift with the heater running
within 0.0005 of mean in five samples at tt and ss_hot. A phase converts into temperature at the sensor's 0.132
deg/K, so 1 mdeg is 7.6 mK, and a shift of 0.001 of mean is 45 mdeg (0.34 K).

| Corner | Readout phase | Distance from P(T) | Offset shift, nominal, heater running and off |
|---|---|---|---|
| tt (25 C) | 4.7 mdeg (0.036 K) | 0.5 mdeg (0.004 K) | 0.00010, 0.00007 |
| ss_cold (-40 C) | 16.6 mdeg (0.126 K) | 2.2 mdeg (0.017 K) | 0.00006, 0.00005 |
| ss_hot (125 C) | -5.6 mdeg (-0.042 K) | 13.8 mdeg (0.105 K) | 0.00026, 0.00020 |
| ff_hot (125 C) | 17.3 mdeg (0.131 K) | 9.1 mdeg (0.069 K) | 0.00012, 0.00012 |

The offset shift in the five mismatch samples, with the heater running (the row) and off:

| Corner | Sample | Running | mdeg | K | Off | mdeg | K |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.00107 | 48.1 | 0.364 | 0.00103 | 46.2 | 0.350 |
| tt | 2 | 0.00014 | 6.5 | 0.049 | 0.00012 | 5.2 | 0.040 |
| tt | 3 | 0.00095 | 42.6 | 0.323 | 0.00098 | 44.0 | 0.333 |
| tt | 4 | 0.00050 | 22.3 | 0.169 | 0.00043 | 19.5 | 0.148 |
| tt | 5 | 0.00047 | 21.2 | 0.160 | 0.00042 | 19.1 | 0.145 |
| ss_hot | 1 | 0.00174 | 78.5 | 0.595 | 0.00151 | 67.9 | 0.515 |
| ss_hot | 2 | 0.00018 | 8.0 | 0.060 | 0.00011 | 5.0 | 0.038 |
| ss_hot | 3 | 0.00219 | 98.5 | 0.746 | 0.00201 | 90.6 | 0.686 |
| ss_hot | 4 | 0.00103 | 46.2 | 0.350 | 0.00092 | 41.6 | 0.315 |
| ss_hot | 5 | 0.00103 | 46.4 | 0.351 | 0.00090 | 40.4 | 0.306 |

Both tables come from the charge bench in the CI run of commit 8bdcf23 (`signoff sim signoff/tdsense.toml charge
--corner tt,ss_cold,ss_hot,ff_hot --samples 5` repeats it); the datasheet's accuracy section is made from the same
runs (`make datasheet`). The row misses in six of the ten samples, by up to 0.00219 of mean (98.5 mdeg, 0.75 K)
at ss_hot, and stands in signoff/pending with its three recorded attempts. The shift with the heater off lies
within 0.00023 of the shift with it running in every run, so the part that follows the heater is small against
the mismatch. The samples' readout phase lies 1.0 to 6.1 mdeg from P(25 C) at tt and 11.7 to 14.7 mdeg from
P(125 C) at ss_hot; the row judges the nominal runs. At reltol 1e-4 the offset step at tt moved by 8 uV and the
mean by 0.00003 (`make charge-precision` on commit aee8449, doc/charge_precision.md).

### Edge timing

The heater's power edge is the phase reference. Every reference edge falls on a slot boundary where chop falls and
ph holds, so the demodulation is timed by the chopper's falling edge. The edge bench (`benches/edges.spice`,
`scripts/edges_post.py`) drives heat, chop, ph and int_chop with 100 ps edges at the macro's pins and prints the
delays from the pin edges to the heater's power, taken as the step of equal area under the 288 Ohm heater of the
bench sensor, and to the vdd/2 crossings of the chopper's, the demodulator's and the output swap's switch gates.
The own row reference_skew holds the heater against the chopper within 0.3 ns (1 ns is 41 mdeg). The chop and ph
drivers carry a delay stage for it, and int_chop passes the same stage in the demodulator and the integrator.

| Figure (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Heater power, rising, falling and mean | 0.58, 1.40, 0.99 | 0.89, 1.70, 1.30 | 0.92, 1.94, 1.43 | 0.44, 1.24, 0.84 |
| Chopper gates, after chop falls | 1.00 | 1.54 | 1.58 | 0.74 |
| Demodulator gates, after ph switches (mean of both directions) | 0.99 | 1.55 | 1.63 | 0.75 |
| Skew of the chopper against the heater (row reference_skew) | 0.01 | 0.25 | 0.15 | 0.11 |
| Largest skew of ph against the chopper over the four pairings of directions | 0.03 | 0.03 | 0.09 | 0.03 |
| Output swap after int_chop, less the demodulator's delay | -0.27 | -0.44 | -0.46 | -0.19 |

The figures come from the edges bench in the CI run of commit 8bdcf23 (`signoff sim signoff/tdsense.toml edges
--corner CORNER` repeats one), whose edges runs took 122 CPU seconds in all. Before the delay stages the chopper's gates followed the
pin by 0.26 to 0.53 ns, and the skew was 0.65, 0.78, 0.90 and 0.59 ns at tt, ss_cold, ss_hot and ff_hot (the edges
bench on that circuit; see the design failures).

### Runs outside CI

- `make crossed` runs the heater, lag, noise, stability and wake benches at nine crossings of process, supply,
  temperature and passives that the specification's ranges allow (benches/crossed.toml). Every row held at every
  crossing; doc/crossed.md holds the table and the command. The commit of that run is not recorded; the table was
  committed in 3fe9fc9.
- `make headroom` prints each signal-path device's margin beyond saturation at the four sign-off corners and the
  nine crossings (doc/headroom.md). Every device keeps at least 50 mV at the sign-off corners. At two crossings the
  integrator's fold sources and PMOS cascodes keep 33 mV and its sinks just under 50 mV; signoff/pending lists it.
  The commit of that run is not recorded; the table was committed in 629a8e2.
- `make accuracy` runs the conversion at tt at the bench's tolerances and at reltol 1e-4 and chgtol 1e-13 (both at
  xtrtol 1), and compares the 64 decisions and the integrator's voltage at each strobe. On commit 8bdcf23: 0
  decisions differ, and the strobe voltages differ by at most 0.33 mV. The bench's run took 603 CPU seconds
  (136,946 time points) and the fine run 1160, both at once beside a CI run. The same deck before the last change
  of the control drive took 807 and 1045 CPU seconds for 136,821 time points in two runs of `make accuracy`
  (commits 478cf35 and 71905e2), so the machine moves a run's CPU time by up to 70%; the time points are the
  steadier figure. A bench at chgtol 5e-13 took 709 CPU seconds, but its comparator missed one decision
  (design failures).
- `make readout-law` runs the charge bench at tt at -40, 25 and 125 C and writes the readout's phase law P(T)
  into `scripts/readout_law.txt`, which the charge bench's post and the datasheet read, with its record in
  doc/readout_law.md. On commit 493e4a8 the three runs gave 18.8, 5.2 and 8.2 mdeg at -40, 25 and 125 C and took
  538 CPU seconds. Run it again whenever the readout's circuit changes, and commit both files.
- `make charge-precision` runs the charge bench at tt at its reltol of 1e-3 and a copy at 1e-4, and writes the
  figures of both into doc/charge_precision.md. On commit aee8449 the offset step at tt moved by 8 uV and the mean
  by 0.00003 between the two, and the runs took 148 and 264 CPU seconds.
- `make model-records` runs the model with its tt parameters from -40 to 125 C in 5 C steps, one noiseless 60 ms
  conversion each, and one conversion of 65,536 periods with noise for a bitstream spectrum
  (doc/model_records.md). The linearity is read where the two reference charges balance, below one count (6.1 to
  6.6 mdeg): on commit 478cf35 the phase error was 109.8 to 112.7 mdeg over the range, a spread of 2.9 mdeg, and
  the run took 219 CPU seconds on one core, beside other runs.
- `make datasheet` rebuilds the datasheet's tables and plots (doc/datasheet.md) from the last `make test` and `make
  model-records`.
- The whole of `.ci/run` on a clean clone of commit b8632d5, with the lock beside it and an empty HOME, took
  237.8 CPU minutes (user and system time from /usr/bin/time) and 37.5 minutes of wall time on 8 cores, against
  the 100 CPU minutes of the plan; the run on commit 8bdcf23, whose figures fill the tables above, took 203.1 and
  36.3. By bench in the run of b8632d5, from the CPU time of each bench's processes sampled every 2 s while it
  ran: conversion 125.2 minutes (nine runs of 705 to 919 s), model 63.1 (four corners, each with its transistor
  conversion of 671 to 724 s), charge 27.0 (fourteen runs of 104 to 139 s), noise 6.0, wake 5.4, edges 1.8,
  stability 1.8, lag 0.4, heater 0.4 and drive under 0.1; the faults check's copies are counted under their
  benches. The rest, about 7 minutes, is the build, pytest, the core's configuration, the logic bench and the
  flow, whose tools ran outside the sampled folder. On a 2-core machine the run would take more than the 120
  minutes that CI allows; signoff/pending lists it.

## Core layout

The core (input chopper, transconductor and demodulator) is drawn by `layout/core.py`, a KLayout script that
reads every device, its size and its nets from `spice/core.spice` and the two leaf netlists in `build/xschem/`.
Run `make layout` to write `build/gds/core.gds` and `doc/core_layout.png`. When you change a schematic, you need
not edit the script. A device that no group of the script takes, or a model that it does not draw, stops the
script with the device's name.

![Core layout](doc/core_layout.png)

The devices stand in rows, each centred on the core's vertical axis. From the bottom edge up, the NMOS rows hold
the input chopper, the input pair, the pair's copies (XM15, XM16, XM19, XM20), the bias and CMFB devices with the
poly resistor, the NMOS halves of the chop and ph drivers, the demodulator switches and the NMOS cascodes. One
NWell above them holds the PMOS cascodes, the drivers' PMOS halves, the CMFB sources, the fixed sources and the
remaining PMOS devices, so op and on meet at the border of the well.

- The input pair XM5 and XM6 is split into four units that form a common centroid in two rows (AB over BA, or
  ABBA over BAAB when the finger count divides by four). Each row ends in a dummy on each side, with its gate,
  source and drain on vss.
- The fixed sources XM11 and XM12, the CMFB sources XM13 and XM14 and both cascode pairs are interdigitated in
  units of two fingers (ABBAABBA).
- The chopper switches, the pair's copies and the demodulator switches are mirrored about the axis.
- Each unit straps its drains on Metal1 above the diffusion, its sources below it and its gates on a poly strap
  below the sources. A Metal2 jog takes each strap to its net's Metal3 line in the channel above or below the
  row, and a net that spans several channels, or is a port, also gets a Metal4 trunk.
- Every channel between NMOS rows holds a ptap strip and every channel between PMOS rows an ntap strip, and a
  ptap ring closes the core. Each strip is tied to its own supply's trunks, so no tap is wired to another net
  and no device is more than one row from a tap.
- The poly resistor is drawn as straight segments along its row, joined on Metal1. Each segment adds its contact
  resistance (70 Ohm at each end for 0.5 um of width), so the script uses the fewest segments that fit a row.

Every port is a Metal4 pin shape with its text on the pin layer (50/2) at the end of its trunk:

| Port | Where |
|---|---|
| etfp, etfn | bottom edge |
| vdd, vss | trunks over the whole height on both sides, pins at the top edge |
| pd, ib, vocm, chop, ph, vgp, vgn | top edge |

signoff names the inner nets of the extracted core as the schematic does, with an underscore for each level
(xtransconductor/cmfb becomes xtransconductor_cmfb), and rewrites the benches' probes to match. The nets that the
benches probe (op, on and xtransconductor_cmfb) also carry text labels on their metal's text layer, so that they
keep their names when LVS does not match, as under a planted layout fault.

### Results of the drawn core

signoff/core.toml holds the drawn core to its own phase-lag row, with the bench `benches/core_lag.spice`: the
macro's lag bench with the other blocks from their leaf netlists. The figures come from the same CI run (commit
8bdcf23, `signoff run signoff/core.toml`), which ended SIGNOFF PASS.

| Check or figure | Result | Run |
|---|---|---|
| DRC errors (kit deck) | 0 | `signoff run signoff/core.toml` |
| LVS | match | `signoff run signoff/core.toml` |
| Area | 16,367 um2 (55.5 by 294.9 um, 91 devices in 20 rows) | `signoff run signoff/core.toml`, `make layout` |
| Extra phase lag at 115 kHz, at most 40 mdeg | tt 28.7, ss_cold 28.6, ss_hot 29.3, ff_hot 29.7 | `signoff run signoff/core.toml` |
| Planted fault (an unstrapped diffusion column) | caught by LVS | `signoff run signoff/core.toml` (faults) |

Every bench of signoff/tdsense.toml simulates the core from this extraction. `make extract` merges the extraction's
equal parallel fingers into multiples (scripts/merge_fingers.py); the merged netlist gave the same phase lag at tt
as the unmerged one (28.78 mdeg) and cut a conversion from 1790 to 998 CPU seconds (see the design failures).


## Tools

You need these tools on the PATH:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/tdsense.toml` judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list. |
| ngspice 45 | Every bench, with the IHP SG13G2 models under `$PDK_ROOT` |
| xschem | Netlists of the leaf schematics |
| Icarus Verilog 13 | The controller, alone, around the model and inside ngspice through d_cosim |
| KLayout 0.30 | Draws the core with the kit's PCells (library SG13_dev) |
| Yosys 0.69 (read_slang built in) and OpenROAD | The controller's synthesis, placement and routing |
| OpenROAD-flow-scripts in `$FLOW_HOME` | The stock flow for ihp-sg13g2 that `scripts/flow_bench.py` drives; its `make lvs` fails as installed and is left out |
| Python 3 with numpy, scipy, pytest and matplotlib | Scripts, post-processing and tests |

`.ci/run` installs the Python packages and checks that the other tools and `$FLOW_HOME` are present.

## Use

```
make            # netlist the leaf schematics, build the controller, draw and extract the core
make layout     # draw the core: build/gds/core.gds and doc/core_layout.png
make sim        # one conversion at the typical corner: bitstream mean, analytic value and their distance
make test       # pytest, then signoff run on each configuration in signoff/, then the pending list
make headroom   # margins of the signal-path devices at the locked and crossed corners, into doc/headroom.md
make crossed    # the readout's rows at the crossed corners, into doc/crossed.md
make accuracy   # one conversion at the bench's tolerances against one at reltol 1e-4, chgtol 1e-13 and xtrtol 1
make readout-law    # the readout's phase law P(T) from tt charge runs at -40, 25 and 125 C
make charge-precision  # the charge bench at reltol 1e-3 against 1e-4, into doc/charge_precision.md
make model-records  # the model's linearity and a long bitstream spectrum, into doc/model_records.md
make logic-bench    # the controller's self-checking bench around the model and its reset test
make flow           # the controller through the stock OpenROAD flow, into build/flow
make datasheet      # the datasheet's tables and plots from the last make test and make model-records
```

`make sim` prints `bitstream_mean`, `analytic_mean` and `mean_error` among the figures of the conversion bench. It
took 588 and 852 CPU seconds at tt in the CI runs of commits 8bdcf23 and b8632d5, and 603 to 1045 in three runs
of `make accuracy` (see Runs outside CI), against the 14 CPU minutes that the architecture's section "Amendment after the specification
was built" sets and the 5 of its budget table (see the pending list). `make test` runs every bench at every
corner. `make headroom`, `make crossed`, `make accuracy`, `make readout-law` and `make charge-precision` are not
part of CI; their results are recorded in doc/ and under Runs outside CI above.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: heater_driver, transconductor (with its input chopper), demodulator, integrator, comparator, bias |
| `spice/` | `core.spice` (chopper, transconductor, demodulator) and `tdsense.spice` (the macro) |
| `layout/` | `core.py`, the script that draws the core |
| `logic/` | The controller `tdsense_ctrl` and its d_cosim wrapper |
| `model/` | `tdsense_model.sv`, the real-number model of the macro with its sensor |
| `flow/` | The OpenROAD-flow-scripts configuration, constraints and Tcl hooks for the controller |
| `benches/` | ngspice testbenches, the sensor model `etf.spice`, the system harness `system.spice`, the Icarus testbenches of the controller and the model, and the configurations outside sign-off (`crossed.toml`, `gaps.toml`, `datasheet.toml`) |
| `scripts/` | The analytic bitstream mean, the benches' post-processing, the command benches (model, logic, flow) and the generators of the records and the datasheet |
| `tests/` | pytest suites; `tests/cases/` holds the inputs that the project wrote, `tests/faults/` the planted faults |
| `signoff/` | The configurations (`tdsense.toml` for the macro, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | The datasheet and its plots, the design review table, the design failures, the model's records, the headroom and crossed-corner tables and the picture of the core |

## Sensor model

The sensor is a testbench model (`benches/etf.spice`), not part of the macro. A voltage proportional to the
heater power drives a thermal RC line whose far end is at ambient and whose RC product follows T^1.8, so the
diffusivity follows T^-1.8. The thermopile is 7.1 kOhm in eight segments with its n-well junction capacitance,
67.4 fF at each segment end (a 10 by 10 um dpantenna at 0.75 V of reverse bias), and its midpoint is on vcm.
`tests/test_etf.py` holds the model's phase at
115 kHz and 345 kHz within 0.5 deg of phi = -r sqrt(pi f / D) at -40, 25 and 125 C. The charge bench uses
`etf_gated`, the same line and thermopile with a gate input: while the gate is low, the line is driven by a
constant power in place of the heater's, and the heater stays an electrical load.

## Analytic value

The heater drive is a square wave, so the thermopile signal carries odd harmonics. The bitstream mean settles
at mu = D0 / (D0 - D1), with Dk the sum over odd n up to 99 of exp(-sqrt(n) a) / n^2 cos(n phik - sqrt(n) a),
a = r sqrt(pi f / D) and phi0, phi1 = 112.5 and 157.5 deg. `scripts/analytic.py` gives 0.3170, 0.5084 and
0.8048 at -40, 25 and 125 C.

# tdsense datasheet

tdsense is a hard macro for IHP SG13G2 that reads out a thermal-diffusivity temperature sensor. It drives the
sensor's heater with a 115 kHz square wave and measures the phase of the heat wave that reaches the thermopile.
A first-order phase-domain delta-sigma modulator compares that phase with one of two reference phases in every
heater period and gives one bit a period. The mean of the bits follows the thermal diffusivity of silicon, and
so the die temperature, without a trim.

The macro holds the analog blocks: a PTAT bias, the input chopper, a chopped transconductor, the demodulator, an
integrator, a comparator and the heater driver. You provide the clock, the reference current and the control
signals. The controller tdsense_ctrl (logic/tdsense_ctrl.sv) generates every control signal from one clock and
counts the bits of a conversion, and you will normally place it next to the macro.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | Readout supply and ground |
| vddh, vssh | supply | Heater supply and ground. The heater's second terminal is connected to vssh. |
| iref | input | Reference current into the macro, 10 uA at 300 K, proportional to absolute temperature. The macro blocks it in power-down. |
| pd | input | Power-down, active high |
| heat | input | Heater drive, high for the first half of each heater period |
| chop | input | Chopper clock, 1.84 MHz |
| ph | input | Demodulator phase, the selected reference XOR chop XOR int_chop |
| cmp_clk | input | Comparator strobe, one slot in each heater period |
| int_rst | input | Integrator reset, active high |
| int_chop | input | Integrator chopping, toggled once in each heater period |
| etfp, etfn | analog input | Thermopile terminals |
| vcm | analog output | Bias level for the thermopile's midpoint |
| hout | analog output | Heater terminal |
| bs | output | Comparator decision, one bit a heater period |

The control inputs are logic levels of the vdd domain. heat, chop, ph, cmp_clk and int_chop must be low while pd
is high, because a running chopper or heater driver would draw current in power-down. The controller holds them
low.

## Operating conditions

| Parameter | Range |
|---|---|
| vdd | 1.08 to 1.32 V |
| vddh | 1.08 to 1.32 V, within 0.15 V of vdd |
| Temperature | -40 to 125 C |
| iref | 10 uA at 300 K, PTAT |
| Controller clock (clk) | 3.68 MHz, 32 slots of a heater period |
| Heater | 288 Ohm, between hout and vssh |

The macro is signed off at four corners (tt, ss_cold, ss_hot and ff_hot, as defined in the specification's
corner list) and was also run at nine crossings of process, supply, temperature and passives, which are
summarized under Results.

The sensor itself is not part of the macro. Every result below was simulated with the project's sensor model, a
thermal line whose diffusivity follows T^-1.8 between a heater and a thermopile of 7.1 kOhm that are 12 um apart.
Your own sensor sets the phase at each temperature, so you must take the mean-to-temperature law from its
geometry and material (see Reading the temperature).

## Timing

A heater period is 32 slots of clk (271.7 ns each, 8.70 us a period). Every control signal changes on a rising
edge of clk at the start of a slot.

| Signal | High in slots | Notes |
|---|---|---|
| heat | 0 to 15 | |
| Reference phi0 | 10 to 25 | Selected when the last bit was 0 |
| Reference phi1 | 14 to 29 | Selected when the last bit was 1 |
| chop | every odd slot | |
| ph | | The selected reference XOR chop XOR int_chop |
| cmp_clk | 4 | The strobe |
| New reference selection | from 5 | Follows the decision of the strobe before it |
| int_chop | | Toggles at the start of slot 5 once a period. Low in power-down and while int_rst is high. |

phi0 and phi1 rise 112.5 and 157.5 deg after heat (slots 10 and 14). Because the new selection takes
effect in slot 5, a decision always acts on the next reference interval.

### Conversion sequence

1. Power-down. pd is high, and heat, chop, ph, cmp_clk and int_chop are low.
2. Wake-up. pd falls, and int_rst stays high for 64 slots (17.39 us) while the bias and the integrator settle.
   int_rst falls at the start of a slot 5.
3. Conversion. In every heater period the comparator decides in slot 4, and the decision selects the reference
   phase of the next period. A conversion of N periods reports the number of ones among its N decisions.
4. Sleep. When pd rises again, the controller holds every drive low at once and discards a conversion that is
   running.

## Using the controller

tdsense_ctrl runs the sequence above. Its ports are:

| Port | Direction | Description |
|---|---|---|
| clk | input | 3.68 MHz |
| rst_n | input | Asynchronous reset, active low. Leaves the macro in power-down. |
| enable | input | Wakes the macro and runs conversions while high. Synchronized to clk by two flip-flops. |
| periods[15:0] | input | Heater periods per conversion. 0 is taken as 1. |
| bs | input | From the macro |
| heat, chop, ph, cmp_clk, int_rst, int_chop, pd | output | To the macro's pins of the same names |
| count[15:0] | output | Number of ones in the last conversion |
| done | output | High for one clk cycle when count is updated |
| overrange | output | Set with count when every decision of the conversion was 0 or every one was 1 |

To run conversions:

1. Set periods to the conversion length N and raise enable. The controller lowers pd on the third rising clk edge
   and releases int_rst 64 slots after that.
2. Wait for done. count then holds the ones of the last N periods, and overrange tells you whether the phase
   lay outside the range of the two references.
3. Read count at each done. Conversions follow each other without a gap and without a new reset, so every
   heater period is counted once. periods is read when int_rst falls and at the end of each conversion.
4. Lower enable to put the macro into power-down.

The decision of the first period after int_rst falls is counted. A conversion of N periods takes N times
8.70 us, and the first one ends N periods after int_rst falls. Note that int_chop restarts low with each
conversion, so every conversion sees the same chopping sequence.

### Reading the temperature

The bitstream mean is mu = count / N. For the sensor model, it rises with temperature as

mu = D0 / (D0 - D1), with Dk the sum over odd n of exp(-sqrt(n) a) / n^2 cos(n phik - sqrt(n) a),

where a = r sqrt(pi f / D) is the heat wave's phase lag at the heater frequency f, r is the heater to thermopile
distance and D the thermal diffusivity, proportional to T^-1.8. The reference phases phi0 and phi1 are 112.5
and 157.5 deg. scripts/analytic.py evaluates this law (`analytic.bitstream_mean(temp_c)`) for the sensor model,
whose r and D at 300 K are the script's DISTANCE_M and DIFFUSIVITY_300K. To convert a count into a temperature,
you invert the law, for example by bisection between -40 and 125 C, because the mean rises monotonically over
that range. With your own sensor, you must use its distance and diffusivity. One count moves the mean by 1/N.

<!-- generated by scripts/datasheet.py (make datasheet): analytic; do not edit -->
From scripts/analytic.py, for the sensor model.

| Temperature (C) | Analytic mean | Slope (1/K) |
|---|---|---|
| -40 | 0.3170 | 0.00298 |
| -20 | 0.3763 | 0.00295 |
| 0 | 0.4352 | 0.00294 |
| 25 | 0.5084 | 0.00293 |
| 50 | 0.5817 | 0.00293 |
| 85 | 0.6849 | 0.00297 |
| 105 | 0.7445 | 0.00300 |
| 125 | 0.8048 | 0.00304 |
<!-- end of analytic -->

## Results

### Rows of the specification

The table holds every row of the specification and the project's own rows (integrator_dc_gain, offset_shift,
readout_phase and wake_cmfb_shift) at every sign-off corner. Rows that sweep temperature (-40, 25 and 125 C at each corner's process
and supply) give their worst value, and rows with mismatch samples give their worst sample. A cell is marked S or
E by the netlist that signoff names for it (schematic or extracted), M where the figure comes from the
real-number model (the model and logic benches), and L for the controller's routed layout (the flow bench).
Misses are in bold. In the
signed-off configuration the core (chopper, transconductor and demodulator) is simulated from its extracted
layout and the other blocks from their schematics, and signoff labels those rows S for that reason. Rows that
a corner does not judge read 'not judged', and rows whose bench is not built yet read 'pending' (see the pending
list). The stability rows take each corner's process and supply, so ss_cold and ss_hot give the same runs.

<!-- generated by scripts/datasheet.py (make datasheet): results; do not edit -->
Figures of the CI run of `make test` on commit 02c8fb1 (.ci/run on a clean clone).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| conversion_typical | at most 0.03 | 0.008446 (S) | not judged | not judged | not judged | conversion bench, `make test` |
| conversion | at most 0.03 | 0.008446 (S) | 0.004543 (S) | 0.007653 (S) | 0.007653 (S) | conversion bench, `make test` |
| conversion_mismatch | at most 0.03 | 0.008446 (S) | not judged | not judged | not judged | conversion bench, `make test` |
| readout_current | at most 300 uA | 290.6 (S) | not judged | not judged | not judged | conversion bench, `make test` |
| noise | at most 10 nV/rtHz | 7.203 (S) | 7.701 (S) | 8.909 (S) | 7.843 (S) | noise bench, `make test` |
| phase_lag | at most 40 mdeg | 28.78 (S) | 30.66 (S) | 29.5 (S) | 29.68 (S) | lag bench, `make test` |
| integrator_phase_margin | at least 55 deg | 86.41 (S) | 87.28 (S) | 87.28 (S) | 80.81 (S) | stability bench, `make test` |
| integrator_cm_phase_margin | at least 45 deg | 102.9 (S) | 101.9 (S) | 101.9 (S) | 97.71 (S) | stability bench, `make test` |
| transconductor_cm_phase_margin | at least 45 deg | 99.4 (S) | 75.4 (S) | 75.4 (S) | 102.2 (S) | stability bench, `make test` |
| heater_power | at least 95 % | 97.14 (S) | 97.02 (S) | 96.22 (S) | 97.19 (S) | heater bench, `make test` |
| wake_time | at most 20 us | 17.39 (S) | 17.39 (S) | 17.39 (S) | 17.39 (S) | wake bench, `make test` |
| powerdown_current | at most 10 uA | not judged | not judged | not judged | 4.831 (S) | wake bench, `make test` |
| model_agreement | at most 0.02 | 0.01562 (M) | 0 (M) | 0 (M) | 0 (M) | model bench, `make test` |
| model_resolution | at most 3 mdeg | **8.646** (M) | **6.549** (M) | **13.72** (M) | **9.053** (M) | model bench, `make test` |
| logic_bench | at most 0 | 0 (M) | not judged | not judged | not judged | logic bench, `make test` |
| logic_reset | at most 0 | 0 (M) | not judged | not judged | not judged | logic bench, `make test` |
| flow_setup_slack | at least 0 ns | 17.25 (L) | not judged | not judged | not judged | flow bench, `make test` |
| flow_hold_slack | at least 0 ns | 0.083 (L) | not judged | not judged | not judged | flow bench, `make test` |
| flow_routing | at most 0 | 0 (L) | not judged | not judged | not judged | flow bench, `make test` |
| wake_cmfb_shift | at most 20 mV | 0.2263 (S) | 0.2655 (S) | 0.119 (S) | 0.3783 (S) | wake bench, `make test` |
| offset_shift | at most 0.005 | 0.001659 (S) | not judged | 0.002692 (S) | not judged | charge bench, `make test` |
| integrator_dc_gain | at least 80 dB | 90.8 (S) | 89.71 (S) | 89.71 (S) | 90.94 (S) | stability bench, `make test` |
<!-- end of results -->

### Accuracy

An untrimmed reading errs by what the readout adds to the sensor's phase. That error has a systematic part, the
readout's own phase, and a random part, the offset residual that mismatch leaves after the chopping. The charge
bench measures both at each corner. It holds each reference for one heater period in the sensor's steady state
and reads the integrator's step, so that the mean mu = Q0 / (Q0 - Q1) follows without quantization. Its offset
periods run twice, once with the heater switching and the sensor's heat held at its mean (so that every
disturbance from the heater's edges is included) and once with the heater off.

The readout's phase follows a law P(T), set from nominal charge runs at tt at -40, 25 and 125 C. With it, the
conversion law becomes

mu = D0 / (D0 - D1), with Dk the sum over odd n of exp(-sqrt(n) a) / n^2 cos(n (phik - P(T)) - sqrt(n) a),

which is the sensor's law with every harmonic n delayed by n P(T). Use it in place of the sensor's law when you
invert a count. The phase of a corner is read from the charge bench's mean against the sensor's law, through the
law's slope (0.0216, 0.0221 and 0.0238 of mean a degree at -40, 25 and 125 C), and it includes the bench sensor's
own departure from the law. A phase converts into a temperature error at the sensor's sensitivity of 0.132 deg/K
near 25 C, so 1 mdeg is 7.6 mK, and a shift of 0.001 of mean is 45 mdeg (one count of mean is 1/0.0222 deg).

<!-- generated by scripts/datasheet.py (make datasheet): accuracy_law; do not edit -->
P(T) = 6.23 - 0.2076 T + 0.001604 T^2 mdeg, T in C, from scripts/readout_law.txt (`make readout-law`, doc/readout_law.md).

| Temperature (C) | Sensor lag a (deg) | Readout phase P (mdeg) | Mean, sensor alone | Mean with P |
|---|---|---|---|---|
| -40 | 35.111 | 17.1 | 0.31704 | 0.31741 |
| 0 | 40.489 | 6.2 | 0.43517 | 0.43531 |
| 25 | 43.810 | 2.0 | 0.50845 | 0.50849 |
| 50 | 47.102 | -0.1 | 0.58170 | 0.58170 |
| 85 | 51.670 | 0.2 | 0.68488 | 0.68488 |
| 125 | 56.835 | 5.3 | 0.80485 | 0.80497 |
<!-- end of accuracy_law -->

The readout's phase at each corner must lie within 20 mdeg of P(T) at the corner's temperature (row
readout_phase).

<!-- generated by scripts/datasheet.py (make datasheet): accuracy_phase; do not edit -->
Not generated yet: run `make test`, then `make datasheet`.
<!-- end of accuracy_phase -->

The offset shift is the offset step of the two int_chop states, averaged, over the step that one count of mean
takes. It is given for five fixed-seed mismatch samples at tt and ss_hot, with the heater running (row
offset_shift, at most 0.0005 of mean) and with it off.

<!-- generated by scripts/datasheet.py (make datasheet): accuracy_offset; do not edit -->
Not generated yet: run `make test`, then `make datasheet`.
<!-- end of accuracy_offset -->

### Power-down and wake-up

The wake bench runs the macro with its controller in Icarus, puts it into power-down and wakes it again. The
power-down current is the mean of the vdd and vddh currents once the sleep has settled, and it includes what the
macro takes from the reference. The wake-up time runs from pd falling to the later of a settled bias and the
release of a settled integrator, so the 64 slots of int_rst set it.

<!-- generated by scripts/datasheet.py (make datasheet): wake; do not edit -->
Printed by the wake bench in the CI run of `make test` on commit 02c8fb1 (.ci/run on a clean clone).

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Wake-up time, pd falling to a settled bias and a released integrator | us | 17.39 | 17.39 | 17.39 | 17.39 |
| int_rst held after pd falls | us | 17.39 | 17.39 | 17.39 | 17.39 |
| Bias settled within 2 mV, after pd falls | us | 0.428 | 0.4629 | 0.4329 | 0.423 |
| Integrator settled, after pd falls | us | 1.028 | 1.993 | 0.9929 | 1.153 |
| Power-down current, vdd and vddh | uA | 0.03519 | 0.002119 | 0.7048 | 4.831 |
| Readout current in the period before pd rises | uA | 290.6 | 187.3 | 361 | 454.7 |
| iref pin voltage in power-down | V | 1.2 | 1.08 | 1.08 | 1.32 |
<!-- end of wake -->

<!-- generated by scripts/datasheet.py (make datasheet): plot_wake; do not edit -->
![Sleep and wake-up at tt](datasheet_wake.png)

*Sleep and wake-up at tt. Generated by scripts/datasheet.py from wake.txt of the wake bench at tt in the CI run of `make test` on commit 02c8fb1 (.ci/run on a clean clone).*
<!-- end of plot_wake -->

#### Heater supply above vdd

vddh may lie up to 0.15 V above vdd, and the heater driver's input stage, which takes vdd-level inputs, must
then stay off. One wake run at ff_hot with vdd at 1.17 V and vddh at 1.32 V (`signoff sim signoff/tdsense.toml
wake --corner ff_hot --at vdd=1.17 --at vddh=1.32`, on commit a205739) gave a power-down current of 4.71 uA and a
wake-up time of 17.39 us, against 4.83 uA and 17.39 us with both supplies at 1.32 V. This run is not part of
`make test` or `make datasheet`.

### Bitstream mean and linearity

The transistor conversions run 64 heater periods after a lead-in at each corner's temperature. The model's
curve and its phase error come from the real-number model of the macro.

<!-- generated by scripts/datasheet.py (make datasheet): plot_mean; do not edit -->
![Bitstream mean against temperature](datasheet_mean.png)

*Bitstream mean against temperature. Generated by scripts/datasheet.py from transistor points from the conversion bench in the CI run of `make test` on commit 02c8fb1 (.ci/run on a clean clone), the model's curve from `make model-records`, the analytic curve from scripts/analytic.py.*
<!-- end of plot_mean -->

<!-- generated by scripts/datasheet.py (make datasheet): plot_linearity; do not edit -->
![Phase error of the model against temperature](datasheet_linearity.png)

*Phase error of the model against temperature. Generated by scripts/datasheet.py from build/model/linearity.csv of `make model-records`.*
<!-- end of plot_linearity -->

### Real-number model

model/tdsense_model.sv is a SystemVerilog model of the macro with real-valued analog ports (vdd, vddh, iref,
the die temperature, outp, outn, hout and vcm) and logic control ports. It holds the sensor's phase law with the
odd harmonics of the heater wave and the thermopile's DC term, the chopped transconductor with its gm and phase at
the heater harmonics, the demodulator, the chopped integrator with its capacitance, gain, offset currents and
swing limit, the comparator and the input-referred noise. What repeats every heater period is tabulated once, so
a 60 ms conversion (6,900 periods) runs in seconds under Icarus. You can drive it with tdsense_ctrl exactly as the
macro, as benches/model_tb.sv does.

The model bench takes the parameters at each corner from block runs of that corner: the core's AC, the
integrator's capacitance, gain and swing, the comparator's offset, the noise estimate and a charge run. The
sensor's amplitude and an extra phase are fitted so that the model gives the charge run's two steps. The bench
then runs the model and the transistor conversion over the same 64 periods and compares their means. The phase
resolution is the rms of the phase read from 16 seeded 60 ms conversions with the readout's noise estimate and
the thermopile's thermal noise. It is a stretch figure, and the thermopile's noise alone sets a bound of about
4 mdeg rms on any 60 ms reading of this sensor, so it is not met.

<!-- generated by scripts/datasheet.py (make datasheet): model; do not edit -->
Printed by the model bench in the CI run of `make test` on commit 02c8fb1 (.ci/run on a clean clone).

| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Ones in 64 periods, model |  | 33 | 20 | 52 | 52 |
| Ones in 64 periods, transistors |  | 32 | 20 | 52 | 52 |
| Agreement of the two means |  | 0.01562 | 0 | 0 | 0 |
| Mean of the charge run, steady state |  | 0.5104 | 0.3203 | 0.8075 | 0.8068 |
| Folded transconductance at 115 kHz | uS | 684.7 | 521.9 | 633.2 | 807.9 |
| Its phase lag | mdeg | 89.75 | 210.8 | 119.2 | 84.33 |
| Fitted thermopile fundamental | mVpp | 1.213 | 1.217 | 1.209 | 1.216 |
| Fitted extra lag | mdeg | -2.033 | -58.59 | -7.545 | -3.89 |
| Integrating capacitor | pF | 20.07 | 22.02 | 22.15 | 18.12 |
| Integrator DC gain | dB | 95.25 | 96.36 | 89.71 | 90.94 |
| Integrator differential swing limit | V | 0.846 | 0.8485 | 0.5748 | 0.7718 |
| Integrator error current swapped by int_chop | pA | -7683 | -6864 | -6113 | -8532 |
| Comparator offset | mV | 9.205e-06 | 9.206e-06 | 9.197e-06 | 9.204e-06 |
| Readout noise, estimate from .noise | nV/rtHz | 7.203 | 7.701 | 8.909 | 7.843 |
| Thermopile noise | nV/rtHz | 10.81 | 9.561 | 12.49 | 12.49 |
| Phase resolution in 60 ms, rms of 16 seeds | mdeg | 8.646 | 6.549 | 13.72 | 9.053 |
| Transistor CPU time a period over the model's |  | 9674 | 9161 | 8849 | 9092 |
| CPU time of the transistor conversion | s | 1218 | 1194 | 1134 | 1125 |
<!-- end of model -->

### Noise

The noise is an estimate from .noise with the chopper static, folded over the chopper's odd harmonics and
referred to the input through the folded transconductance. The thermopile's own noise is shown for comparison.

<!-- generated by scripts/datasheet.py (make datasheet): plot_noise; do not edit -->
![Input-referred noise at 115 kHz](datasheet_noise.png)

*Input-referred noise at 115 kHz. Generated by scripts/datasheet.py from the noise bench in the CI run of `make test` on commit 02c8fb1 (.ci/run on a clean clone).*
<!-- end of plot_noise -->

### Phase lag over frequency

The readout's input capacitance loads the thermopile and delays the signal. The lag bench compares the loaded
thermopile with an unloaded copy driven by the same heater. The plot sweeps the same bench over frequency at tt,
once with the extracted core and once with the schematic core.

<!-- generated by scripts/datasheet.py (make datasheet): plot_lag; do not edit -->
![Extra phase lag over frequency](datasheet_lag.png)

*Extra phase lag over frequency. Generated by scripts/datasheet.py from `signoff sim benches/datasheet.toml lag_sweep --corner tt` on the extracted core and with `--schematic`, run by `make datasheet`.*
<!-- end of plot_lag -->

### Headroom

Each cell is vds minus vdsat of one device of a matched pair, in mV, from an operating point of the readout
blocks with the chopper, demodulator and integrator parked. Cells under 50 mV are in bold.

<!-- generated by scripts/datasheet.py (make datasheet): headroom; do not edit -->
From the headroom table (`make headroom`), where its command is given.

| Device | tt | ss_cold | ss_hot | ff_hot | Least at a crossing | Crossing |
|---|---|---|---|---|---|---|
| transconductor pair | 139 | 121 | 114 | 150 | 93 | ss_hot_bcs |
| transconductor ncascode | 220 | 221 | 97 | 202 | 90 | ff_hot_low_wcs |
| transconductor pcascode | 171 | 211 | 116 | 113 | 58 | ff_hot_low_wcs |
| transconductor source | 131 | 120 | 57 | 121 | 53 | ss_hot_bcs |
| transconductor cmfb source | 148 | 131 | 80 | 148 | 75 | ss_hot_bcs |
| integrator tail | 200 | 97 | 89 | 297 | 94 | ss_hot_bcs |
| integrator pair | 510 | 610 | 328 | 358 | 216 | ff_hot_low_wcs |
| integrator fold source | 81 | 58 | 108 | 103 | **33** | ss_cold_bcs |
| integrator pcascode | 206 | 302 | 141 | 69 | **33** | ff_hot_low_wcs |
| integrator ncascode | 329 | 264 | 66 | 385 | 64 | fs_hot_low |
| integrator sink | 102 | 79 | 123 | 120 | **50** | ss_cold_bcs |
| integrator output | 399 | 396 | 275 | 382 | 263 | fs_hot_low |
| integrator output sink | 430 | 415 | 296 | 408 | 294 | ff_hot_low |
<!-- end of headroom -->

### Crossed corners

The readout's rows were also run at nine crossings of process, supply, temperature and passives within the
specification's ranges (benches/crossed.toml). They are not sign-off corners. The table gives each row's worst
value over the nine crossings.

<!-- generated by scripts/datasheet.py (make datasheet): crossed; do not edit -->
From the crossed-corner table (`make crossed`), where its command is given.

| Row | Limit | Worst at a crossing | Crossing |
|---|---|---|---|
| heater_power | at least 95 % | 96.22 | ss_hot_bcs |
| integrator_cm_phase_margin | at least 45 deg | 95.22 | ss_cold_bcs |
| integrator_dc_gain | at least 80 dB | 86.24 | ff_hot_low_wcs |
| integrator_phase_margin | at least 55 deg | 69.38 | ss_cold_bcs |
| noise | at most 10 nV/rtHz | 9.007 | ss_hot_bcs |
| phase_lag | at most 40 mdeg | 30.65 | ss_cold_bcs |
| powerdown_current | at most 10 uA | 4.594 | ff_hot_low_wcs |
| transconductor_cm_phase_margin | at least 45 deg | 72.24 | ss_cold_bcs |
| wake_cmfb_shift | at most 20 mV | 0.4064 | ff_cold_high |
| wake_time | at most 20 us | 17.39 | ss_cold_bcs |
<!-- end of crossed -->

### Controller

The logic bench runs tdsense_ctrl around the model in Icarus and checks the count against the analytic mean at
-40, 25 and 125 C, the wake-up sequence and its timing, power-down during a conversion, periods = 0, an
overranged count and the start state of int_chop. The reset test starts from unknown registers. The flow bench
takes the controller through the stock OpenROAD flow for ihp-sg13g2, timed at its slow and fast corners with a
5% derate and the clock at 271.7 ns, and repeats the reset test on the routed netlist. The flow's own LVS
(`make lvs`) fails as installed and is not run.

<!-- generated by scripts/datasheet.py (make datasheet): controller; do not edit -->
Printed by the logic and flow benches in the CI run of `make test` on commit 02c8fb1 (.ci/run on a clean clone).

| Figure | Unit | Value |
|---|---|---|
| Failed checks of the controller bench around the model |  | 0 |
| Output bits X or Z after reset, RTL |  | 0 |
| Setup slack, slow corner (1.08 V, 125 C), 5% derate | ns | 17.25 |
| Setup slack, fast corner (1.32 V, -40 C), 5% derate | ns | 18.92 |
| Hold slack, slow corner | ns | 0.507 |
| Hold slack, fast corner | ns | 0.083 |
| Violations after detailed routing |  | 0 |
| Standard cells |  | 784 |
| Standard-cell area | um2 | 1.261e+04 |
| Output bits X or Z after reset, routed netlist |  | 0 |
<!-- end of controller -->

## Core layout

<!-- generated by scripts/datasheet.py (make datasheet): layout; do not edit -->
![Core layout](core_layout.png)

*Drawn by layout/core.py (`make layout`), which writes this picture.*
<!-- end of layout -->

## Regenerating this datasheet

Run `make test` (or take its build folder from a CI run) and `make model-records`, then `make datasheet`. The
target runs the lag sweep of benches/datasheet.toml on the extracted and on the schematic core and then
scripts/datasheet.py, which rewrites the tables and plots between the generated markers from
build/signoff/tdsense/spec. Pass `--spec FOLDER` to the script to read another run's spec folder, `--run WORDS`
to name the run of its values.csv, and `--folder-run WORDS` to name the run of its run folders where that differs.
The target fails and names every input that is missing, after it has rewritten the blocks whose inputs are
present. It does not run the benches of `make test` itself.

# Design failures

Each entry is a failure met while building tdsense, with its cause and the fix.

## Sensor model lagged 0.4 deg too much at 115 kHz

The first thermal line had 1 um sections to 24 um and then grew by 1.3 per section. Its phase at the tap was
0.41 deg beyond the law at 115 kHz and only 0.2 deg beyond it at 345 kHz.

Cause: the coarse sections past 24 um reflected part of the wave back to the tap. At 115 kHz the wave is still
22% of its size at 24 um, so the reflection reached the tap. At 345 kHz it had died out.

Fix: 1 um sections to 48 um before the growth. The tap now lies within 0.1 deg of the law at -40, 25 and 125 C
at both frequencies (tests/test_etf.py).

## Transconductor stack too tall at 125 C

A tail, the NMOS pair, the NMOS cascode, the PMOS cascode and the PMOS source need about 0.61 V below a virtual
ground at vdd/2 (0.54 V) at ss, 125 C and 1.08 V, once each device keeps 50 mV beyond its saturation voltage.

Cause: the weak-inversion saturation voltage grows with temperature, while vdd/2 does not.

Fix: the pair has no tail. Its sources sit on vss, and vcm (the replica's gate-source voltage at the pair's
current density) sets the pair current. The NMOS side keeps 0.07 to 0.2 V of margin.

## NMOS chopper switches off at ss, -40 C

With a tail, vcm was about 0.66 V at ss, -40 C and 1.08 V, and a 10/0.13 um NMOS switch measured between
17 kOhm and 1 MOhm.

Cause: too little gate overdrive above a high input common mode.

Fix: the tail-less pair brings vcm down to 0.42 V at ss, -40 C. A 12/0.13 um NMOS switch then has 107 Ohm at tt
and 548 Ohm at ss, -40 C and 1.08 V (operating point of the core, wcs and bcs alike). At that corner the two
switches in the differential path add about 3.8 nV/rtHz, above their 2.6 nV/rtHz share, and the noise row still
holds at 7.67 nV/rtHz.

## Pair current off by DIBL

The replica diode runs at a drain voltage of vcm (0.23 to 0.42 V) and the pair near 0.27 V. At L = 0.25 um the
pair carried 70 to 96% of seven replica currents, and a PMOS source fed from the bias current left the
transconductor's CMFB with up to 0.2 V of common-mode error.

Cause: drain-induced barrier lowering in a short device, at different drain voltages.

Fix: the fixed PMOS sources are mirrored from a local copy of one pair finger on each input, behind a cascode
copy at the pair's drain level, and the CMFB tail is a second such copy. Both follow the pair current. The
copies use the pair's own 4 um finger, because 2 um fingers carried 20% less current per width.

## Common-mode error from a weak transconductor CMFB

A CMFB that trimmed 15% of the source current left 20 to 50 mV of output common-mode error from a few percent
of mirror error.

Cause: a weak-inversion sense pair gives a trim transconductance of only I_trim / (2 n UT).

Fix: the trim source carries about a third of the current. The error is now within 19 mV.

## Latched non-overlap generator broke the operating point

A cross-coupled NOR pair in the chopper and demodulator drivers made the DC solution at ss, -40 C end in NaN,
with every stepping method.

Cause: first taken to be the latch. With chop and its complement on its inputs, the pair has one stable state
for each level of chop, and the same NaN later turned out to come from the sensor's diodes (next entry).

Fix: first a feed-forward driver (a NOR of the signal and a copy two inverters later, and of their complements,
with two buffers after each NOR), with gaps of 9 to 194 ps. The drivers are cross-coupled NOR pairs again (see
"Conversion bench: switch and heater drivers"), and their operating point converges at ss, -40 C in every deck
that sets rshunt or a .nodeset for the sensor.

## Operating point at ss, -40 C with the sensor

With the sensor's dpantenna diodes and the core's high-impedance output common mode, the DC solution failed at
ss, -40 C (NaN in a sensor diode), although each part converged alone.

Cause: a badly conditioned Newton search, not a missing solution.

Fix: the noise and lag benches set rshunt=1e12, and the stability bench sets a .nodeset at vdd/2 on vocm, vgp,
vgn, outp and outn.

## Lag bench railed by its DC path

With 10 GOhm across each integrating capacitor, the thermopile's DC term railed the integrator, and the core's
input read 500 fF instead of 185 fF (37 to 45 mdeg).

Cause: a DC path too weak to hold the integrator against the DC term of a heater biased at vddh/2.

Fix: 20 kOhm across each integrating capacitor in the lag bench. This held the output, but 20 kOhm against the
69 kOhm of 20 pF at 115 kHz made the integrator a resistor there. The bench now takes the DC term from an
unloaded copy of the sensor in a first operating point and holds it with a DC source in series with etfp. Then
100 MOhm replaces the 20 kOhm, so the integrator is an integrator from 80 Hz up, and lag_post.py fails a run
whose integrator output stands more than 0.1 V off zero. The figure moved from 26.9 to 27.2 mdeg at tt (27.0 at
ss_cold, 27.2 at ss_hot, 27.9 at ff_hot), from `signoff sim signoff/tdsense.toml lag --corner CORNER`.

## Transconductor cascode biases followed temperature

A long PMOS diode for the transconductor's PMOS cascode bias did not follow the short cascode between ss and ff.
A short 0.2/0.7 um diode did better, but the fixed PMOS sources kept only 48 mV beyond saturation at ss, -40 C
and 1.08 V, and the PMOS cascodes 12 mV at ff, 125 C, 1.08 V with bcs passives. The NMOS cascodes kept 28 mV at
ff, 125 C, 1.08 V with wcs passives.

Cause: the pair drain level was 5 uA (PTAT) through rppd, and the PMOS source level followed a diode in strong
inversion whose source-gate voltage rises with temperature. Both levels grew from about 0.16 V at -40 C to about
0.33 V at 125 C and moved 10% with the resistor corner, while the room at the top of each stack shrinks with
temperature at 1.08 V. At ff, 125 C and 1.08 V only 35 to 50 mV of window is left on the PMOS side.

Fix: one rppd divider of vdd, switched off in power-down, sets both levels, and a copy of each cascode at its own
density hangs from its tap. The resistor corner cancels in the ratio, and only the small load currents of the
taps follow temperature. Every signal-path device keeps at least 53 mV beyond saturation at the four locked
corners and the nine of benches/crossed.toml. Widening the fixed sources by half gave 18 mV more at 125 C but
raised the noise at ss_hot from 8.77 to 9.02 nV/rtHz, so they keep their width.

## Integrator: a plain two-stage amplifier reached 60 dB, not 80 dB

Plain NMOS devices reach a gm/gds of only 25 to 55 here (L = 0.5 to 4 um at 10 uA), so every high-impedance
node with a plain NMOS on it limited the gain, and a telescopic NMOS cascode did not fit under the first-stage
output at 0.75 V of input common mode and 1.08 V.

Fix: a folded-cascode first stage (NMOS pair into PMOS cascodes, cascoded NMOS sinks) and a plain PMOS
common-source second stage. This entry first claimed 90.7 to 98.9 dB at nine process and temperature points,
from runs that were not kept. The stability bench now prints the DC gain as integrator_dc_gain_db, the open-loop
gain with the comparator load and the integrating capacitors out of the loop. On the circuit of that time it
gave 87.9 dB at ss and 125 C, although its NMOS cascodes were 29 mV into triode there; another measurement,
made outside the project with a different load, gave 66.7 dB. The entry on the cascode bias below has the fix.

## Integrator: wide PMOS fingers raised the threshold

A single 40 um PMOS finger had a threshold about 0.15 V higher than the same width in 10 um fingers, which upset
mirror ratios.

Fix: PMOS fingers of 3.5 to 5 um, and equal finger widths in every mirror.

## Integrator: folded-cascode stack did not fit at 125 C

With a wide output device the PMOS source and cascode left saturation at ff, 125 C and 1.32 V, and with a
narrow one the NMOS cascode and sink left it at ss, 125 C and 1.08 V. The NMOS cascode bias from a plain diode
also drifted about 0.1 V over temperature.

Fix: an output device sized for a source-gate voltage of 0.47 V at ff, 125 C and 0.57 V at ss, 125 C, cascode
bias diodes chosen by a corner sweep, and an 80 kOhm rppd step carrying a PTAT current in the NMOS cascode bias.
This entry claimed at least 57 mV beyond saturation for every analog device at nine points. That was wrong:
the NMOS cascodes XM15 and XM16 had -29 mV at ss_hot (see the entry on the cascode bias below).

## Integrator: common-mode loop through both stages had 45 to 56 deg

With the CMFB on the first-stage sinks the common-mode loop ran through both stages. The 20 pF integrating
capacitors load the output common mode when the transconductor holds vgp and vgn, which put the second pole near
1 MHz. Degenerating the CMFB restored the margin but left 16 to 86 mV of output common-mode error.

Fix: two single-stage common-mode loops. The output CMFB drives the output sinks, and a first-stage loop holds
the first-stage outputs at a replica of the output device's gate level. Margins are 95.8 to 106.3 deg and the
output common-mode error is within 5.6 mV.

## Integrator: reset left the output common mode at 1.03 V

With only outp-outn and vgp-vgn shorted, the differential loop is open during int_rst. The demodulated DC term of
the thermopile (about 1.4 uA for 1 mV) across the vgp-vgn switch saturated the first stage, the output CMFB ran
out of range, and the output jumped by 0.38 V when int_rst fell.

Fix: a third int_rst switch joins the first-stage outputs ap and an. They belong to one loop with one target,
so no two common-mode loops are joined. The output common mode now stays within 15 mV of vocm during reset.

## Integrator: reset switches barely conducted at ss, -40 C

A 1 um transmission gate at 0.54 V has 169 kOhm at ss, -40 C and 1.08 V, so the thermopile's DC term put about
0.3 V across the vgp-vgn switch.

Fix: 40 um gates across vgp-vgn (1.8 kOhm), 8 um across the outputs and 4 um across ap-an.

## Stability bench: loops inside a subcircuit cannot be cut from a deck

ngspice's .probe inserts sources only at top-level terminals, and the CMFB loops close inside their subcircuits.

Fix: loop gains from test currents injected on hierarchical nodes, a two-port with the integrating-capacitor
branch for the differential loop, and T = -Zxy Zyx / (Zxx Zyy) for the common-mode loops. Against Middlebrook's
injection at a real cut in scratch copies of the netlists they agree within 0.2 deg for the integrator loops
and within 4 deg for the transconductor's CMFB loop, whose gain stays within 3 dB of unity from 3 to 17 MHz.

## Stability bench: operating point at ss, -40 C with the heater driver

With the whole macro in the deck, the heater driver's level shifter stalled the operating point at ss, -40 C.

Fix: the stability bench joins bias, core, integrator and comparator as the macro does and leaves the heater
driver out. It takes no part in these loops.

## Stability bench: a lost line let one loop gain reuse another's vector

While the bench was edited, the line that set one impedance of the transconductor loop was lost, so its loop
gain used the integrator's vector and reported a wrong crossover. The cut check found it.

Fix: each run now writes its own file, named after the node that it drives, and scripts/stability_post.py
forms every loop gain from the files of that loop. Its tests hold the algebra to the return ratio of a known
network.

## Stability bench: operating point at ss, -40 C failed again

With the present integrator, the .nodeset no longer carried the operating point at ss, -40 C. Gmin stepping,
source stepping and the transient start all failed, and the node voltages ended in NaN.

Fix: the stability bench sets rshunt=1e12, as the noise and lag benches do. It changed no margin at tt, and the
DC gain by 0.001 dB. The same failure had appeared when a kit buffer was added to hold int_chop low.

## Heater driver: shoot-through at the falling edge at ff, 125 C

The output NMOS turned on while the 1480 um output PMOS still conducted. The PMOS current peaked at 7.1 mA
against the 4.6 mA heater current, with 0.64 pC of overlap charge per edge.

Cause: the sense inverter on the PMOS gate switched while the gate was only 0.15 V below vddh, where the wide
PMOS at ff, 125 C still carries milliamperes.

Fix: a sense inverter with a higher threshold (PMOS 4u, NMOS 0.3u/1u). The PMOS current now peaks at 4.62 mA
with 0.31 pC of overlap. The driver has since lost this logic together with its output NMOS (see
"Heater driver: 36 devices for two edges a period").

## Heater driver: power-down leakage of the output PMOS

At minimum length, the output PMOS for 4.6 Ohm at ss, 125 C and 1.08 V would be 880 um wide and leak 10.4 uA
at ff, 125 C and 1.32 V, three times the driver's 3.5 uA share.

Fix: the product of on-resistance and off-current is lowest near L = 0.3 um, so the device is 1480u/0.3u. It
leaks 2.8 uA, and the whole driver 3.18 uA.

## Heater driver: 36 devices for two edges a period

The heater driver switches twice per heater period, but each of its 36 devices was evaluated at every time point
of the conversion: a NOR gate and inverters on vdd, the level shifter, a NAND and NOR break-before-make stage
with two sense inverters, and two tapers.

Cause: the break-before-make logic protected a 20 um output NMOS that only holds hout low. The heater itself
pulls hout to vssh once the output PMOS is off.

Fix: a 0.5u/1u keeper NMOS on the PMOS gate takes the place of the output NMOS and of the break-before-make logic.
It conducts only tens of microamperes while both output devices are partly on, against milliamperes of heater
current. The level shifter takes heat on the gate of one NMOS and on the source of the other, and pd on a source
and a gate, so no gating remains on vdd. The driver has 11 devices. Heater power is 96.6 to 98.1% over the four
locked corners and the nine of benches/crossed.toml (`signoff sim benches/crossed.toml heater --corner NAME`), and
the power-down current at ff_hot is 4.32 uA, or 4.46 uA with vddh 0.15 V above vdd (`signoff sim
signoff/tdsense.toml wake --corner ff_hot`, and the same with `--at vddh=1.47`).

## Comparator: wrong 1 mV decisions with loose transient settings

At ff, 125 C and 1.32 V a scratch bench with ngspice's default tolerances and a 0.5 ns maximum step decided
every 1 mV input the wrong way.

Cause: at this corner the pair drains collapse to 0.1 V before the latch regenerates, and the decision is made
within about 100 ps, which the loose settings did not resolve.

Fix: none in the circuit. With reltol=1e-4 and gear every decision is right, as is a run with a 10 ps maximum
step. The SR latch's set and reset inverters were given a low threshold (0.46 V at ff, 125 C), which keeps both
near 0 V through the common-mode dip of the latch outputs.

## Controller: double clock edges through adc_bridge

In the first co-simulation int_rst fell after 36 slots instead of 64, and heat, chop and ph lost edges.

Cause: an adc_bridge reports an input inside its threshold band as unknown, and Icarus counts both 0 to x and
x to 1 as rising edges.

Fix: the co-simulation wrapper holds each input at its last known level. All 214 slots then matched the
timing table.

## Controller: testbench constructs in Icarus

Strings, queues and unpacked-array task arguments in the first controller testbench gave false unknown-output
reports in Icarus 13 and then crashed vvp.

Fix: the testbench uses packed vectors and fixed arrays only.

## Conversion bench: 47 CPU minutes for one conversion

The first conversion bench, with reltol=1e-4, gear and a 20 ns maximum step, ran 10 us of the 614 us in 46 CPU
seconds, so one conversion would have taken about 47 CPU minutes.

Cause: every slot edge (2,260 of them) switches the chopper, the demodulator and two kit buffers at once, and
each edge needs 30 to 100 time points of a few picoseconds. Model evaluation of about 255 PSP devices took 87%
of the time, about 2 ms per Newton iteration.

Fix: reltol=1e-3, abstol=1e-10 and chgtol=1e-13 in the conversion and wake benches only, and a 250 ns maximum
step. One conversion at tt now takes 15.3 CPU minutes, still three times the 5 minutes of the plan. A faster
bench needs fewer devices in the switch drivers or fewer iterations per edge.

## Conversion bench: clock edges lost between ngspice and Icarus

Three cheaper clocks each lost clock edges once the maximum step was 250 ns, and strobes came 33 to 44 slots
apart instead of 32.

Cause: a sine clock crosses the adc_bridge threshold between two time points that nothing forces, and a 200 ps
pulse could fall wholly inside one step. A clock made inside Icarus or by d_osc left d_cosim behind the analog
time ("XSPICE time is behind vtime"), and ngspice stopped the run early without an error.

Fix: a square clock with 200 ps edges, whose corners are breakpoints. The post script now fails when two
strobes are not one heater period apart, and when the run holds fewer than 68 decisions.

## Integrator: NMOS cascodes in triode at ss, 125 C

At ss, 125 C and 1.08 V the NMOS cascodes XM15 and XM16 were 29 mV into triode (21 mV at fs, 125 C), from an
operating point of the stability deck.

Cause: the cascode bias was a long strong-inversion diode plus a PTAT step, and rose by 100 mV from -40 to
125 C, while the weak-inversion cascode's VGS fell. The cascode sources climbed from 0.21 to 0.37 V, and the
first-stage outputs, held at the output devices' gate level, sat at only 0.44 V at ss, 125 C.

Fix: each cascode is biased from a replica at its own current density, stacked on an rppd resistor that carries
a PTAT current (185 kOhm under the NMOS replica, 92 kOhm above the PMOS one). The resistor drop then sets the
sinks' and fold sources' drain voltage, which tracks their PTAT saturation voltage. The sinks are short and wide
(13.6/2 um) and the PMOS cascodes wide (40/2 um) for lower saturation voltages, and a wider output device
(10.5/1 um) lifts the first-stage outputs by about 60 mV. The margins of every stack device are in the headroom
table of the datasheet.

## Charge bench: heater gated by a behavioural source

A B source that multiplied the controller's heat by a gate voltage stopped the transient at 1.56 us with a time
step too small in a sensor diode.

Fix: the gate is an XSPICE AND of the controller's digital heat and a bridged gate signal.

## Charge bench: first period after the release

Taken from the first period after int_rst fell, the heater-off steps gave offset shifts of 0.026 to 0.15 in five
mismatch samples at tt.

Cause: that period holds the recovery from reset (the reset switches' charge and the start of the chopped
offset ripple), which a conversion meets once and absorbs in its lead-in periods.

Fix: the bench leaves the first period out and takes the offset from the second and third. A run of sample 5
with eight heater-off periods then gave the same two steps in every period (+2.51 and -4.04 mV).

## Conversion bench: late switch edges passed the strobe check

The square clock delivered some edges 4 to 9 ns late after about 60 us. The post script's check that strobes lie
one heater period apart within 1% (87 ns) let them pass.

Fix: conversion_post.py lays a grid on the clock's rising edges (by their median phase, so that a late clock edge
cannot move it) and fails the run when any chop, ph or cmp_clk edge at the macro's pins lies more than 1 ns
from it. The deck saves clk, chop and ph for this. A 40 us run of the conversion deck put every such edge 0.29
to 0.39 ns after the clock at ff_hot, tt and ss_cold. No whole conversion has been run with the check yet.

## Heater bench: power taken at the macro's pins

The heater bench took the power from the voltage between hout and vssh at the macro, with no wiring between the
macro and the heater.

Fix: 0.3 Ohm on each heater terminal (about 80 um of 5 um TopMetal1 with its vias), beside the 0.45 Ohm of the
supply path, and the power taken across the heater itself by scripts/heater_post.py over the whole periods after
the first. The share fell from 97.5 to 97.1% at tt (97.0 at ss_cold, 96.2 at ss_hot, 97.2 at ff_hot), from
`signoff sim signoff/tdsense.toml heater --corner CORNER`.

## Noise estimate referred through the unchopped transconductance

The noise post script folded the core's noise current over the chopper harmonics but referred it to the input
through the transconductance at 115 kHz.

Cause: the input chopper moves the signal to k fch +- f as well, so the demodulated signal sees the
transconductance folded with the same weights as the noise, the lower sideband with its phase reversed. A
transconductance that falls at the harmonics hides half of the noise.

Fix: noise_post.py refers both the chopped current and the rest of the readout through the folded
transconductance. The estimate moved from 7.226 to 7.244 nV/rtHz at tt (7.82 at ss_cold, 8.79 at ss_hot, 7.76
at ff_hot), from `signoff sim signoff/tdsense.toml noise --corner CORNER`.

## Bias: power-down kept drawing the reference current

In power-down an NMOS switch tied iref to vss, so the macro went on sinking the whole reference current
(13.3 uA at 125 C). The wake bench fed iref from an ideal source on the logic supply, which it did not count,
and reported 4.76 uA at ff_hot, which left out the 13.3 uA that the macro still took from the reference.

Cause: a switch that parks a current input on a rail still sinks that current, and a bench source on an
uncounted supply hid it.

Fix: a PMOS switch (M14, gate on pd, body on the pin) opens the path from iref to the mirror diode, and the NMOS
that held iref at vss now holds the mirror gates there. In power-down the iref pin rises to vdd and no branch
of the block conducts. Every bench feeds iref from a PMOS mirror whose reference branch has its own uncounted
supply and whose output branch is on the readout supply, so the macro is charged for what it takes from the
reference. The table gives the wake bench's figures at each corner
(`signoff sim signoff/tdsense.toml wake --corner CORNER`).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Sleep current, vdd and vddh (uA) | 0.030 | 0.0015 | 0.60 | 4.82 |
| iref pin asleep (V) | 1.20 | 1.08 | 1.08 | 1.32 |
| iref pin awake (V) | 0.50 | 0.59 | 0.53 | 0.40 |
| Bias settled after pd falls (us) | 0.43 | 0.46 | 0.43 | 0.42 |

A reference must keep its output saturated with the pin at up to 0.59 V (ss_cold). The readout current now
includes the reference current, and the wake bench reads 286.2 uA on vdd while converting at tt.

## Wake bench: wake time left out the integrator reset

The wake bench measured only the analog settling after pd fell (0.85 us at tt). The macro cannot convert before
the controller releases int_rst, 64 slots (17.4 us) after pd falls, so the figure understated the wake-up
twentyfold. Its tests also stayed green with the settling checks, the common-mode checks or the power-down
window taken out of the post script.

Fix: wake_us runs from pd falling to the later of a settled bias and the release of a settled integrator. A run
whose integrator has not settled when int_rst falls, or whose common modes stray more than 30 mV from vocm
afterwards, fails. The bench now takes the converting macro into power-down and wakes it again, measures the
second wake-up, and averages the sleep current over a window that starts 5 us after pd rises and ends 0.2 us
before it falls.

## Wake bench: operating point at ss_hot with a sense source

A zero-volt source in series with the bench mirror's output, added to read the reference current, made the
wake bench's operating point fail at ss_hot (NaN in a sensor diode, then "timestep too small"). The same
circuit without it converged.

Cause: the badly conditioned Newton search of the whole macro with its sensor, which one more branch tipped over.

Fix: no sense source. The bench reports the iref pin voltage instead, which sits at vdd in power-down once the
macro blocks the pin.

## Front end: residual offset left by the chopped integrator

With the integrator chopped, the charge bench still gave an offset shift of 0.0046 at tt and 0.0099 at ss_hot in
mismatch sample 5 (at most 0.005). A run of that sample with every integrator device free of mismatch gave the
same residual step (-0.83 mV a period at tt), so the residual comes from the chopper, transconductor and
demodulator.

Tried: inverting the chopper's phase with int_chop, so that the transconductor's own offset current times any
duty-cycle error of the demodulator would cancel over two periods. The residual at ss_hot fell only from 0.0099
to 0.0072, and the chopper then held its level for two slots at every period boundary, which swung the
integrator by up to 1.5 counts from one period to the next. The change was taken out.

Cause: runs of the nominal circuit at ss_hot with one device widened found two sources of about equal size.
A transconductor pair device 4% wider gave -0.43 mV a period, and one demodulator switch 10% wider gave
-0.43 mV a period (one input chopper switch 10% wider gave -0.10 mV). The demodulator's switches pump charge
into the virtual ground at every ph edge, whatever ph means, so no phase of the reference or the chopper
cancels a mismatch between them.

Fix: int_chop also swaps the demodulator's outputs onto the virtual ground, and the controller inverts ph with
int_chop, so the signal keeps its sign while the demodulator's own charge alternates. In sample 5 at ss_hot the
residual fell from -0.86 to -0.22 mV a period (scratch copies of the charge bench, heater off, four periods).
Inverting the chopper's phase as well took it to +0.07 mV but swung the integrator by 123 mV a period, so only
the output swap is kept.

## Drawn core: lone via pads below the minimum metal area

The first drawn core had 32 Metal2 and 35 Metal3 errors of minimum area (M2.d and M3.d, 0.144 um2) in the kit's
DRC deck.

Cause: a via stack from a tap strip to its supply trunk, and a line whose net had one jog under its own trunk,
left a lone 0.29 um pad of 0.084 um2.

Fix: the via stacks on the tap strips carry 0.6 um pads on Metal2 and Metal3, and every line is at least 0.6 um
long.

## Drawn core: wiring on the pair's gates and on the outputs

In the first placement the pair copies (XM15, XM16, XM19, XM20) stood in the bias row, far above the pair. The
gate nets gate_l and gate_r then carried 31 and 33 fF of wiring (13 fF to vss and 10 fF between them), and the
extra phase lag rose from 27.2 to 32.2 mdeg at tt. The trunks of vgp and vgn ran down over the pair to the
bottom edge (6.5 fF from vgn to gate_r), and a trunk of the chop driver ran beside the trunk of on for about
100 um (9 fF, and an edge of 1.2 V at every chop transition).

Cause: the trunks were placed only by the mean position of their jogs, and every port ran to the nearer edge.

Fix: the pair copies have a mirrored row of their own just above the pair, the inputs leave at the bottom edge
and every other port at the top, and each trunk pays for the rows it shares with a neighbouring trunk, ten times
more when one of the two is clocked. From `signoff extract signoff/core.toml`: 5.2 and 5.3 fF of wiring on etfp
and etfn, 20.0 and 19.7 fF on gate_l and gate_r, 26.3 and 27.8 fF on op and on, and no clocked net beside op or
on. The lag is 28.7 mdeg at tt.

## Extracted core: the stability bench looks for the schematic's name of cmfb

With the core's layout key in signoff/tdsense.toml, every stability run failed in its post script:
stability_transconductor_cm.raw lacked v(xcore.xtransconductor.cmfb).

Cause: the extracted core is flat. signoff names its inner nets with underscores (xtransconductor_cmfb) and
rewrites the deck's probes to match, so the deck injects and writes at the right node, but the raw file names it
v(xcore.xtransconductor_cmfb).

Fix: none yet. scripts/stability_post.py must read the node under its flat name as well. The noise bench probes
only op and on, which keep their names. The wake bench copies cmfb into a vector of its own (cmfb_gm) before it
writes it, so its post script does not see the name, but it has not been run with the extracted core.

## Conversion bench: switch and heater drivers

One conversion at tt took 1202 CPU seconds with the first-cut drivers (`/usr/bin/time -v signoff sim
signoff/tdsense.toml conversion --corner tt --samples 0`, with one other simulation running beside it). Each
break-before-make driver of the chopper and the demodulator had 22 devices in six stages, and the heater driver 36.

Cause: every device is evaluated at every time point, and the drivers were 80 of about 250 devices.

Fix: each switch driver is an inverter and a cross-coupled NOR pair that drives the switch gates directly (10
devices, three stages). Its gaps at vdd/2 are 55 to 154 ps at the four locked corners and the nine of
benches/crossed.toml (`signoff sim benches/gaps.toml gaps --corner NAME`), against 9 to 194 ps before. With the
heater driver of 11 devices, the same conversion takes 1002 CPU seconds under the same conditions and makes the
same decisions, still twice the 5 CPU minutes of the plan.

The time points hardly changed (105,662 against 108,642, or 47 per clock cycle). A copy of the conversion deck
without the macro and the sensor (60 us) takes 38 points per clock cycle, 35 without the kit buffers. Most of them
fall in the first 100 ps of the clock's rising ramp and in the climb of the time step back to 250 ns after the
controller's outputs have switched, so the rest of the cost lies in the bench's clock and bridges.

## Conversion bench: time step too small after wake-up

With xtrtol = 3, conversions stopped on 'timestep too small' at 584 us, then at 2.09 us at tt. Scratch copies
of the conversion deck run to 20 and 80 us (with the corner libraries swapped by hand) stopped at 1.93 to 2.16 us
at ss_cold in two of the variants tried, within a microsecond of pd falling. ngspice named a sensor diode in most
cases and no device in one.

Cause: not isolated. The sensor's dpantenna diodes are not it alone: with linear capacitors in their place the
run at ss_cold still stopped. Removing rshunt, tightening chgtol or raising vntol moved the failure or left it.

Fix: xtrtol = 2 in the conversion, charge and wake benches. The 80 us copies then ran at all four corners with
about 7% more time points than at xtrtol = 3. Two of five mismatch samples at tt still stopped, at 471 and 601 us,
again in a sensor diode. The sensor model then took the diodes' capacitance at 0.75 V of reverse bias (67.4 fF at
each segment end) in their place. That did not cure it: see the next entry.

## Conversion bench: clock plateau of 1 ps

The clock's low plateau was 1 ps wide, so its two corners were breakpoints 1 ps apart. After a breakpoint
ngspice takes a tenth of the distance to the next one as its step, so every clock cycle restarted at 0.1 ps and
spent about 20 time points climbing back to the 250 ns maximum.

Fix: a 200 ps plateau. In a copy of the conversion it cut the run from 1002 to 802 CPU seconds (105,662 to
88,239 time points) with the same decisions and rising edges at the same times.

## Conversion bench: time step too small at a strobe

In the CI run of `make test` with xtrtol = 2 and the sensor's capacitors, two of nine conversions stopped on
'Timestep too small ... cause unrecorded': ss_cold at 531.895 us and mismatch sample 4 at tt at 471.025 us, the
same time at which that sample had stopped in a sensor diode before. Both stops fall 1 to 1.6 ns after the clock
edge that raises cmp_clk, while the comparator regenerates towards a changed decision (its output starting to
rise) and the chop and ph drivers switch. The step was cut to the minimum and failed again there. Copies of the
two failing decks (scratch runs with the comparator's nodes saved) stopped at the same times; with itl4 = 100 they
stopped at the same times too, so Newton's iteration count is not it. With every node saved from 471.0 us, the
last accepted point shows only the ordinary switching of the comparator and the core's drivers.

Cause: not isolated beyond this. The stop needs ngspice's truncation tolerance raised above its own setting for
decks with XSPICE devices (trtol 1); it did not occur in the same two decks with xtrtol = 1.

Fix: xtrtol = 1 in the conversion, charge and wake benches. The two failing decks ran to the end at xtrtol = 1
with 20 ones at ss_cold (mean error 0.0045) and 33 ones in sample 4 (0.0072). A conversion at tt takes 15% more
time points (113,442 against 98,288; the conversion run of `make accuracy` against the CI run before the change).


## Model bench: charge fit biased by the sensor's start-up

The first model bench fitted the sensor's amplitude and an extra phase to the steps of its charge run, and
returned an extra lag of 164 mdeg at tt and 739 mdeg at ss_hot.

Cause: the charge run takes phi0 and phi1 in the first two heater periods after the heater starts, while the
thermopile's DC term is still rising. The sensor alone (`etf.spice`) gave a mean of 0.8232 there at 125 C
against 0.8048 in steady state, and 0.5126 against 0.5085 at 25 C.

Fix: a sensor-only run (`benches/model_sensor.spice`) gives the start-up ratio of each step, and the steps are
divided by it before the fit. The extra lag is now -2 to -59 mdeg at the four corners (fitted_extra_lag_mdeg of
model bench runs at each corner on the present bench).

## Model bench: integrator swing sweep too short at 125 C

A sweep of +-100 pA into the integrator's virtual ground did not reach the output limit at ss_hot and ff_hot,
because the conductance at the virtual ground rises and the gain falls there. Fix: +-1 nA in 2 pA steps.

## Model: Icarus limits

`table` is a reserved word in SystemVerilog (it opens a UDP table), so the first model did not compile; the
array is `signal_table`. A `case` on a string stopped Icarus 13 at run time ('%cmp/u operand width mismatch'),
so the parameter reader uses an if-else chain. A string-keyed associative array was refused at compile time in
the logic bench, which tallies its checks in two queues instead.

## Model: phase read-back bracket

The read-back first searched a lag between 0.05 and 2.5 rad, where the law's mean is not monotonic, and could
return the wrong root. Fix: 0.2 to 1.5 rad (tests/test_model_params.py, `test_read_lag_inverts_the_law`).

## Model: demodulated charge across a sign step

A trapezoid rule across the demodulator's sign step put an error of 1e-3 on the demodulated charge. Fix: a
cumulative sum taken to the exact slot edges (`test_demodulated_fundamental_follows_the_law`).

## Flow: hold margin too large for the resizer

With HOLD_SLACK_MARGIN = 0.25 ns the repair after the clock tree inserted 137 hold buffers and stopped on
RSZ-0060 (maximum buffer count). At 0.1 ns it inserts 102 and ends with 0.083 ns of hold slack at the fast corner
(bench flow).

## Logic bench: a slipped wake count stopped the bench

With the release count one short, int_rst never fell, and a wait on its falling edge ran into the bench's
simulated-time limit, so the slip showed as a bench error and not as a failed check. Fix: bounded waits that
record the edge times; the same slip now fails the checks int_rst_slots and int_chop_toggle.

## Flow bench: the kit's cell models need their primitives

The reset test on the routed netlist did not elaborate with `sg13g2_stdcell.v` alone, because the cells'
primitives are in `sg13g2_udp.v`. The flow bench compiles both.

## Layout: two KLayout runs at once collided in /tmp

A `make all` in one working copy failed in `make layout` because `/tmp/via_stack_code_pre.py` was missing. The
kit's PCell library writes that file under a fixed name in TMPDIR and deletes it after use, so two KLayout runs
at once remove each other's file. Fix: the layout rule gives each run a temporary folder of its own.

## Model bench: the controller image not found in a clean clone

In a CI run on a clean clone whose path held capitals (/work/ci.8U8T/...), the model bench failed at every
corner with 'int_rst fell 0 times, not once'. Its charge deck named the controller image by its absolute path in
the d_cosim's sim_args, and ngspice lowercases the strings of a deck, so it looked for /work/ci.8u8t/...,
warned 'Unable to open input file' and ran on without a controller. The working copies where the bench had run
before had no capitals in their paths.

Fix: the bench copies each quoted $ROOT file into its run folder under a lowercase name and names it relative to
that folder, as signoff does for the deck benches (tests/test_model_decks.py). A charge deck written this way into a
folder with capitals gave the same steps as before.

## Logic bench: reset, synchroniser and overrange slips passed

Four slips planted in a copy of the controller gave 0 failures: pd cleared or heat set in the reset branch, a
one-flop enable synchroniser, and overrange widened to counts of 1 and N - 1. The bench began checking only after
reset, accepted pd falling up to three edges after enable rose, and never met a count of 1 or N - 1. Fix: the bench
checks every drive at each slot of reset (at start-up and in a running conversion), requires pd to fall on exactly
the third rising edge after enable rises and to rise on the third after it falls, and answers the strobes itself
for conversions of 0, 1, 4 and 5 ones in 5 periods. Each slip is a patch in tests/faults/ that
tests/test_logic_bench.py applies to a copy, and the bench fails on each.

## Wake bench: the first wake did not start from power-down

The controller's drives reach the macro as 0 V until its first clock edge, so the wake bench's operating point
had pd and int_rst low: the macro was awake at the start, slept for 1.6 us and woke again. Only the second wake,
after 18 us of sleep, was timed, and no run showed a wake from a long sleep, in which outp, outn, vgp and vgn
drift towards a rail. Fix: the deck holds pd and int_rst at vdd through the operating point and the first 400 ns,
after which the controller's reset drives them. The post script fails a run whose pd or int_rst falls below 95% of
vdd before the first wake, and the row takes the later of the wake from the power-down operating point and the
wake after the short sleep. In the power-down operating point outp and outn sat at 3, 86, 4 and 1 mV at tt,
ss_cold, ss_hot and ff_hot, and vgp at 36, 427, 24 and 8 mV. Both wakes took 17.39 us at the four corners, set
by int_rst (wake bench, `signoff sim signoff/tdsense.toml wake --corner CORNER`).

## Model bench: a comparator offset finer than its sweep

The model bench printed the comparator's offset as 9.2e-06 mV at tt, the middle of a sweep step from -0.05 to
+0.05 mV. Fix: the bench prints the step that holds the offset (comparator_offset_low_mv and
comparator_offset_high_mv), and the offset with half the step as its resolution, or a bound on its size when the
step holds zero.

## Model records: noise read as nonlinearity

The model's linearity record took one noisy 60 ms conversion at each temperature and called the spread of the
phase errors (21.3 mdeg) the nonlinearity. Four such conversions at -20 C with noise seeds 1 to 4 (the model's tt
defaults, on commit 7733042) gave 2612 to 2615 ones, 19.8 mdeg apart, and one count of a 60 ms conversion is
worth 6.1 to 6.6 mdeg. Fix: the sweep runs the model without noise, and reads the mean where the two reference
charges balance, from the count corrected by the integrator's change over the run, so the spread that the record
gives is the model's own: 2.9 mdeg from -40 to 125 C, against 10.5 mdeg read from the same runs' counts
(`make model-records` on commit 745383c). The record gives one count's worth at each temperature.

## Model bench: the model's 64 periods began one period early

The model's testbench counted a decision at every falling edge of cmp_clk with int_rst low. The last strobe of
the reset ends on the clock edge that releases int_rst, so it was counted as the first strobe after the release,
and the model's 64 counted periods began one period before the transistors'. At tt the model gave 33 ones
against the transistors' 32, and its decisions differed from theirs at 63 of 64 strobes, an alternating pattern
one period out of step (model bench at tt on commit 7733042). Fix: a strobe counts only if it rose
after the release. The same transistor run then compares with a model run of 32 ones.

## Charge bench: reference steps taken in the sensor's start-up

The charge bench took phi0 and phi1 in the first two heater periods after the heater started, from a cold
sensor, and its mean at tt read 0.51404 against 0.50918 once the references were taken in the steady state.

Cause: the thermopile's DC term still rose in those periods and the line's response to the heater had not
settled. The bench sensor alone, with an ideal heater at 27 C, moved the mean by 0.0038 in the first period
and still by 0.00008 three periods after the heater's first pulse. The model bench divided the steps by
start-up ratios from a sensor-only run, which left the correction of a start-up 40 times the budget's tenth
to a separate simulation.

Fix: the charge bench's sensor (`etf_gated`) holds its line at the heater's mean power until its heat is let
in at slot 8 of a heater period, where the heater's switched part has no mean over the half period on either
side, and the references are taken three periods later. The sensor alone then moves the mean by at most
0.00003 at -40, 25 and 125 C (tests/test_charge_startup.py), against 0.00007 at 125 C one period earlier. The
model bench fits the charge run's steps as they are, and its sensor-only run is gone.

## Charge bench: the thermopile's DC term reads as an offset

With the sensor's line held at the heater's mean power in the offset periods, the nominal offset step at tt
is -0.138 mV a period (offset shift 0.00090), against -0.080 mV (0.00052) with the line held cold in the same
periods (a copy of the charge bench with the held power set to 0, nominal at tt). The thermopile's DC term,
about 1 mV at the readout's input, so leaves -0.058 mV a period, 0.00038 of mean or 17 mdeg, that the
reference's own window does not cancel. Every conversion period carries the DC term, so the bench keeps it in
both offset pairs and the row offset_shift counts it. Not fixed: the offset row stays pending (signoff/pending).

## Front end: int_chop switches in weak inversion at ss, -40 C

The demodulator's output swap (XM5 to XM8) and the integrator's input chopper (XM62, XM64, XM66, XM68) were
0.13 um NMOS devices at the level of the virtual ground. At ss, -40 C and 1.08 V the output swap had a
gate-source voltage of 0.552 V against a threshold of 0.557 V (17.2 kOhm, with its PMOS half at 190 kOhm), and
the integrator's chopper 8.6 kOhm (operating point of the charge deck with the pins held, pd low). In series
with the core's outputs they added their own phase at that corner alone: the readout's phase at ss_cold read
83.7 mdeg, 34.6 mdeg from P(-40 C).

Cause: the kit's threshold at 0.13 um lies about 0.1 V above the one at 0.3 um (0.557 against 0.457 V at
ss, -40 C), where the 0.3 um ph switches beside them have 2.6 kOhm.

Fix: both groups are 0.3 um long at their old widths, 2.6 kOhm for the output swap and 1.3 kOhm for the
integrator's chopper at ss, -40 C. On the charge bench (nominal) the readout's phase at ss_cold fell from 83.7
to 48.1 mdeg and at tt from 33.3 to 31.8 mdeg. The virtual-ground reset (XM44, 1.8 kOhm) only acts during
int_rst and keeps its size.

## Heater and chopper edges 0.6 to 0.9 ns apart

From the same pin edge, the heater's power moved 0.84 to 1.43 ns later and the chopper's switch gates 0.26 to
0.53 ns later over the four locked corners (bench edges), a skew of 0.59 to 0.90 ns, or 24 to 37 mdeg of the
readout's phase that moved by 13 mdeg over the corners.

Cause: heat reaches the heater through the level shifter, two tapered stages and the 1480 um output PMOS on
vddh, and the power's falling edge also waits for hout to discharge through the heater. The chopper's driver
is three small stages on vdd. Every reference edge falls on a slot boundary where chop falls and ph holds, so
the chopper's falling edge, not ph, times the demodulation. On the charge bench at tt, chop and ph delayed
together by 2 ns at the pins moved the readout's phase by -65 mdeg, and heat delayed by 2 ns by +82 mdeg
(scratch copies of the nominal run). The earlier charge bench, whose references fell in the sensor's
start-up, moved by less than 5 mdeg for a common delay of 3 or 20 ns, so it could not see this skew.

Tried: a slow inverter in front of each driver, feeding the NOR pair directly. The NOR on the slow input then
let the switch gates fall in 0.56 ns instead of 0.25 ns, and the nominal offset step at tt moved from -0.07 to
-0.36 mV a period (earlier charge bench).

Fix: in each driver a slow inverter (0.5/0.18 um PMOS, 0.16/0.26 um NMOS) and a sharpening inverter come before
the old inverter and NOR pair, so the switch gates keep their edges and break-before-make gaps (59 to 154 ps,
`signoff sim benches/gaps.toml gaps --schematic`). int_chop passes the same delay in the demodulator and the
integrator (see "Front end: offset residual under mismatch" below). The own row reference_skew holds the skew at
0.3 ns; the edge bench's figures are in the README.

## Heater driver: level shifter returns its current through pd and heat

The level shifter's NMOS take their sources on pd and heat, so each heater edge drives current into the pd pin,
which holds every block's power-down gates. Behind the bench's kit buffer, pd rises by up to 128 mV at tt and
111 mV at ss_hot at each heater edge (a scratch copy of the charge bench with pd saved).

The heater-synchronous part of the offset, the shift with the heater running less the shift with it off, is
0.000033 of mean at tt and 0.000011 at ss_hot in the nominal runs, and the two differ by at most 0.00015 in the ten mismatch samples
(charge bench, `--corner tt,ss_hot --samples 5`), against the 0.0005 of the offset row. The level shifter keeps
its returns.

## Front end: offset residual under mismatch

With the heater running, the offset shift of the charge bench reached 0.00190 of mean at tt and 0.00301 at
ss_hot in the five mismatch samples (0.00090 and 0.00143 in the nominal runs), against 0.0005. The sample
numbers below name different dies from one circuit to the next, because the draws follow the extracted core's
instance order, which moves with every change of the core. Every figure is from `signoff sim
signoff/tdsense.toml charge --corner tt,ss_hot --samples 5` or a scratch copy of one of its runs.

Attempt 1, the delay stages of the chop and ph drivers (entry above), with int_chop as before: the nominal
shift fell to 0.00012 at tt and 0.00059 at ss_hot, but the samples spread to 0.00005 to 0.00376 at tt and
0.00012 to 0.00879 at ss_hot.

Cause found: the timing of int_chop against ph. int_chop turns the output swap at a slot boundary where ph
holds, and the delay stages had moved ph 0.9 ns behind it. Delaying int_chop at the pin took sample 1 from
0.00376 to 0.00135 (0.9 ns) and 0.00046 (1.4 ns) at tt, and from 0.00879 to 0.00221 (1.55 ns) and 0.00063
(2.1 ns) at ss_hot, but sample 3 only from 0.00113 to 0.00071 (1.6 ns) at tt and from 0.00296 to 0.00206
(2.15 ns) at ss_hot. In that ss_hot run of sample 3, taking the mismatch off the input pair alone left 0.00238,
off the demodulator's switches alone 0.00186, off the whole core 0.00190, off the integrator 0.00197, and off
every device of the macro 0.00186: at that timing the offset is systematic, and neither the pair nor the
switches dominate. Delaying ph by a further 0.7 ns made samples 1 and 3 worse (0.00107 and 0.00098 at tt).

Attempt 2, the output swap alone driven through a slow inverter, a poly resistor on two gate capacitors and
two inverters, 0.46 ns (tt) and 0.53 ns (ss_hot) behind the ph switches: the nominal shift rose to 0.00110 and
0.00133, and the samples read 0.00005 to 0.00203 at tt and 0.00017 to 0.00408 at ss_hot.

Attempt 3, int_chop delayed in the demodulator and in the integrator by the same slow and sharpening inverters as
ph, so that it keeps its timing against ph from before the delay stages (the swap 0.27 ns ahead of the ph
switches at tt and 0.46 ns at ss_hot, bench edges): the nominal shift is 0.00011 at tt and 0.00015 at ss_hot,
and the samples read 0.00076 to 0.00180 at tt and 0.00126 to 0.00435 at ss_hot. The four slow inverters were then
made a tenth faster, for the reference skew at ss_cold. On that circuit the nominal shift is 0.00006 at tt and
0.00023 at ss_hot, and the samples read 0.00016 to 0.00144 at tt and 0.00031 to 0.00373 at ss_hot.

Not fixed: the offset row stays pending with these attempts (signoff/pending).

## Conversion bench: kit buffers and clock corners in every cycle

One conversion at tt took 1,125 to 1,359 CPU seconds in earlier runs, beside other runs, against 14 CPU minutes.
A 60 us part of the conversion at tt took 10,911 accepted and 1,269 rejected time points (55 a clock cycle) and
39,128 Newton iterations (scratch copies of the conversion bench, `rusage all`).

Tried:
- The clock made inside the controller's Icarus model, so that the clock source and its bridge leave the
  analog side. ngspice rejected time points that Icarus had already passed ("time reversal in Icarus Shim VPI",
  104 times in 28 us), and the run stopped on a time step too small at 27.8 us.
- A clock with a 50 ps rise and no low plateau, with the controller's bridge delay cut to 10 ps or left at
  100 ps, so that every breakpoint of a cycle falls within 60 ps. The run took 6,843 and 7,276 time points, but
  the controller lost clock edges: int_rst fell at 24.7 us in place of 19.1 us and chop switched up to 446 ns
  after the clock.
- A clock with a 50 ps rise and a 100 ps plateau: 11,336 time points, more than before.
- The trapezoid rule in place of gear: 9,206 time points and 33,991 iterations, 13% fewer, with the strobe
  voltages within 0.8 mV of the gear run. It was not taken, because the comparator's decisions at ff_hot needed
  gear at loose tolerances (entry "Comparator: wrong 1 mV decisions with loose transient settings").

Fix: the seven kit buffers between the bridges and the macro's control pins became one pair of static
replicas of the buffer and seven drives through its measured output resistance (benches/buffer_drive.spice),
which leaves 20 fewer devices to evaluate at every iteration; the drive bench holds its edges within 12% of
the kit buffer's at every corner (row drive_edge). The conversion leaves out one decision in place of four and
ends at 585 us in place of 614 us. The time points a cycle did not fall (10,945 with the drives against
10,911, same 60 us), so the saving is in devices and in the run's length: one conversion at tt took 778 CPU
seconds (`signoff sim signoff/tdsense.toml conversion --corner tt` on the circuit of that time, beside other
runs), with the same 33 ones.

## Conversion bench: the delayed drivers raised a conversion to 1,045 CPU seconds

After the chop and ph drivers and int_chop gained their delay stages, one conversion at tt took 1,045 CPU
seconds and 136,822 time points (make accuracy's bench run on commit 71905e2, beside its fine run), 64 a clock
cycle against about 50 before. About 40 of them fall in the first 7 ns after each rising clock edge, where the
delay stages switch.

Cause: the slow inverters' edges and the sharpening stages after them need short steps for 2 ns after each
slot edge, where the drivers without delay stages had settled within 1 ns.

Tried, on the first 60 us of the conversion (scratch copies of the bench deck, one ngspice each):
- xtrtol 2 at chgtol 1e-13: 11,765 time points against 13,830, 15% fewer, about 890 CPU seconds for a whole
  conversion; xtrtol 2 had stopped two of nine conversions before (entry "Conversion bench: time step too
  small at a strobe").
- chgtol 1e-12: 8,929 time points, 35% fewer, with the first three strobe voltages within 0.06 mV of the run at
  1e-13; but at ss_cold the run stopped at 1.9 us, during the wake, with the integrator's resistors beyond
  their model's voltage limit and no error (1e-13 ran on). xtrtol 2 with chgtol 1e-12 stopped the same way at
  tt.
- chgtol 3e-13 and 5e-13: 11,091 and 9,891 time points at tt, and both ran the 60 us at ss_cold; 5e-13 also
  at ss_hot.
- chgtol 5e-13 over the whole conversion (make accuracy on commit 3af1bdb): 709 CPU seconds and 97,169 time
  points, with 33 ones, but the comparator did not decide at strobe 31: with 12.3 mV at its inputs, ngspice
  stepped from 0.31 to 0.70 ns after cmp_clk rose across the latch's regeneration, and bs kept the last
  decision. The fine run (reltol 1e-4, chgtol 1e-13) decided there, and from that strobe on the two runs
  parted: 16 decisions differed, and the strobe voltages before it lay within 0.46 mV.

Fix: none that keeps the decisions. The bench keeps chgtol 1e-13, and make accuracy's fine run keeps chgtol
1e-13 with reltol 1e-4 whatever the bench takes. A conversion at tt stays near 17 CPU minutes against the 14
of the plan, and signoff/pending lists it.

## Control drive: held pins at ss_cold stopped the wake and charge benches

In the CI run of `make test` on commit 478cf35 the wake bench at ss_cold stopped on a time step too small 0.8 us
after its second wake (56.6 us), the charge bench at ss_cold 1.9 us after its wake (3.63 us, "trouble with node
vdd"), and the model bench's charge run at ss_cold with it. In the last accepted points pd, held low by its
drive, swung by a few millivolts about 0 V, and vocm and cmp_clk with it.

Cause: each control drive took the buffer's pull-up or pull-down conductance by the sign of its own error,
v(in) > v(out). On a held pin that error is near zero, so the conductance switched at the solution itself, and
Newton's iteration went from one slope to the other. Scratch copies of both decks ran through with the
conductance picked by the input's level alone (v(in) > vdd/2), as the buffer's conducting device is, and
stopped again with the sign's choice.

Fix: the drive picks its conductance by the input's level (benches/buffer_drive.spice). The wake bench and the
charge bench at ss_cold, nominal and five samples, ran through (`signoff sim signoff/tdsense.toml wake --corner
ss_cold` and `charge --corner ss_cold`), and the drive bench's edge error at tt moved from 0.104 to 0.112.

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

The figures below were taken on the schematic with estimated wire loads, before the core was drawn. The benches
now simulate the extracted core, and the figures measured on it so far are under Core layout. Each figure names
the run that made it: `signoff sim signoff/tdsense.toml BENCH --corner CORNER` for one bench at one corner, and
`--samples 5` for the mismatch samples. The limits are the specification's.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Bitstream mean, distance from the analytic value | at most 0.03 | 0.0084 | 0.0045 | 0.0077 | 0.0077 | conversion |
| Same, five mismatch samples at tt | at most 0.03 | 0.0072 to 0.0384 (missed in one sample) | | | | conversion, `--samples 5` |
| Readout current, heater excluded | at most 300 uA at tt | 274.4 uA | 174.2 uA | 350.1 uA | 437.7 uA | conversion |
| Peak differential integrator swing | linear range +-0.55 V | 0.27 V | 0.18 V | 0.18 V | 0.40 V | conversion |
| Input-referred noise at 115 kHz (estimate from .noise) | at most 10 nV/rtHz | 7.23 | 7.80 | 8.77 | 7.74 | noise |
| Thermopile's own noise, for comparison | | 10.81 | 9.56 | 12.49 | 12.49 | noise |
| Extra phase lag at 115 kHz | at most 40 mdeg | 26.9 | 26.8 | 26.8 | 27.5 | lag |
| Integrator phase margin, -40 to 125 C | at least 55 deg | 84.4 to 89.0 | 88.2 to 94.1 | 88.2 to 94.1 | 77.5 to 81.3 | stability |
| Integrator CMFB phase margin, -40 to 125 C | at least 45 deg | 100.6 to 103.7 | 105.7 to 106.3 | 105.7 to 106.3 | 95.8 to 97.8 | stability |
| Transconductor CMFB phase margin, -40 to 125 C | at least 45 deg | 97.0 to 99.6 | 105.8 to 108.1 | 105.8 to 108.1 | 88.9 to 89.8 | stability |
| Heater power, share of V^2/2R | at least 95% | 97.5 | 97.4 | 96.6 | 97.6 | heater |
| Wake-up to a settled bias and a reset integrator | at most 20 us | 0.85 | 1.27 | 0.78 | 1.08 | wake |
| Power-down current, vdd and vddh | at most 10 uA at ff_hot | 0.03 | 0.001 | 0.60 | 4.76 | wake |
| CMFB outputs, move after int_rst falls (own row) | at most 20 mV | 0.22 | 0.11 | 0.13 | 0.35 | wake |

The stability rows sweep -40, 25 and 125 C at each corner's process and supply, so ss_cold and ss_hot give the
same runs. The wake bench runs the controller in Icarus, which holds heat, chop, ph and cmp_clk low while pd is
high. Its power-down current is the mean of the vdd and vddh currents over the last 15 us before pd falls. The
bench's iref source keeps its 10 uA flowing into the iref pin during power-down; that current comes from the
reference, not from vdd or vddh, and is not counted. The model, logic and flow rows have
no bench yet.

Rows that are not met, and every part that is not built yet, stand in `signoff/pending`, with their reasons.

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
macro's lag bench with the other blocks from their leaf netlists. In signoff/tdsense.toml the core has its
layout key, so every bench there simulates the extracted core.

| Check or figure | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| DRC errors (kit deck) | 0 | | | | `signoff run signoff/core.toml` |
| LVS | match | | | | `signoff run signoff/core.toml` |
| Area | 12,680 um2 (55.5 by 228.5 um) | | | | `signoff run signoff/core.toml` |
| Extra phase lag at 115 kHz, at most 40 mdeg | 28.73 | 28.49 | 28.78 | 29.50 | `signoff run signoff/core.toml` |
| Planted fault (an unstrapped diffusion column) | caught by LVS | | | | `signoff run signoff/core.toml --only faults` |
| Input-referred noise at 115 kHz (estimate from .noise), at most 10 nV/rtHz | 7.24 | | 8.79 | | `signoff sim signoff/tdsense.toml noise --corner CORNER` |
| Integrator phase margin, -40 to 125 C, at least 55 deg | 88.4 to 95.0 | | | 83.1 to 89.7 | `signoff sim signoff/tdsense.toml stability --corner CORNER` |
| Transconductor CMFB phase margin, -40 to 125 C, at least 45 deg | 119.4 to 122.8 | | | 113.5 to 114.9 | `signoff sim signoff/tdsense.toml stability --corner CORNER` |

The stability bench's post script does not yet read the transconductor's cmfb node under its extracted name
(see the failures), so each stability run above ends in an error. Its margins were taken by running
`scripts/stability_post.py` on copies of that run's raw files, with the node renamed to the schematic's name.
With `--schematic` (the core's schematic, now without wire loads) the same bench gives 89.2 to 95.9 deg for the
integrator and 116.0 to 119.3 deg for the transconductor's CMFB at tt.

From `signoff extract signoff/core.toml`, the wiring adds 5.2 and 5.3 fF on etfp and etfn, 20.0 and 19.7 fF on
the pair's gates (gate_l and gate_r), and 26.3 and 27.8 fF on op and on. The rows of the macro that are not
listed here have not been run with the extracted core.

## Tools

You need these tools on the PATH:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/tdsense.toml` judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list. |
| ngspice 45 | Every bench, with the IHP SG13G2 models under `$PDK_ROOT` |
| xschem | Netlists of the leaf schematics |
| Icarus Verilog 13 | The controller, alone and inside ngspice through d_cosim |
| KLayout 0.30 | Draws the core with the kit's PCells (library SG13_dev) |
| Python 3 with numpy, scipy, pytest and matplotlib | Scripts, post-processing and tests |

`.ci/run` installs the Python packages and checks that the other tools are present.

## Use

```
make            # netlist the leaf schematics, build the controller, draw and extract the core
make layout     # draw the core: build/gds/core.gds and doc/core_layout.png
make sim        # one conversion at the typical corner: bitstream mean, analytic value and their distance
make test       # pytest, then signoff run on each configuration in signoff/, then the pending list
make headroom   # margins of the signal-path devices at the locked and crossed corners, into doc/headroom.md
make crossed    # the readout's rows at the crossed corners, into doc/crossed.md
make accuracy   # one conversion at the bench's tolerances against one at reltol 1e-4 and xtrtol 1
```

`make sim` prints `bitstream_mean`, `analytic_mean` and `mean_error` among the figures of the conversion bench.
It took 998 CPU seconds at tt on a quiet machine, against the 5 minutes of the plan (see the pending list).
`make test` runs every bench at every corner. `make headroom`, `make crossed` and `make accuracy` are not part of
CI; their results are recorded in doc/ and below.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: heater_driver, transconductor (with its input chopper), demodulator, integrator, comparator, bias |
| `spice/` | `core.spice` (chopper, transconductor, demodulator) and `tdsense.spice` (the macro) |
| `layout/` | `core.py`, the script that draws the core |
| `logic/` | The controller `tdsense_ctrl` and its d_cosim wrapper |
| `benches/` | ngspice testbenches, the sensor model `etf.spice` and the system harness `system.spice` |
| `scripts/` | The analytic bitstream mean and the benches' post-processing |
| `tests/` | pytest suites; `tests/cases/` holds the inputs that the project wrote, `tests/faults/` the planted faults |
| `signoff/` | The configurations (`tdsense.toml` for the macro, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | The design review table, the design failures met so far and the picture of the core |

## Sensor model

The sensor is a testbench model (`benches/etf.spice`), not part of the macro. A voltage proportional to the
heater power drives a thermal RC line whose far end is at ambient and whose RC product follows T^1.8, so the
diffusivity follows T^-1.8. The thermopile is 7.1 kOhm in eight segments with its n-well junction capacitance,
67.4 fF at each segment end (a 10 by 10 um dpantenna at 0.75 V of reverse bias), and its midpoint is on vcm. `tests/test_etf.py` holds the model's phase at
115 kHz and 345 kHz within 0.5 deg of phi = -r sqrt(pi f / D) at -40, 25 and 125 C.

## Analytic value

The heater drive is a square wave, so the thermopile signal carries odd harmonics. The bitstream mean settles
at mu = D0 / (D0 - D1), with Dk the sum over odd n up to 99 of exp(-sqrt(n) a) / n^2 cos(n phik - sqrt(n) a),
a = r sqrt(pi f / D) and phi0, phi1 = 112.5 and 157.5 deg. `scripts/analytic.py` gives 0.3170, 0.5084 and
0.8048 at -40, 25 and 125 C.

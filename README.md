# div2

div2 is a regenerative (Miller) divide-by-two on SKY130 for the 4.8 GHz synthesizer of a duty-cycled sensor-node radio. It divides 4.6 to 5.0 GHz at 0 dBm down to 2.3 to 2.5 GHz, locks about 11 ns after enable, and draws half a microampere when it is off.

The input reaches a Gilbert mixer twice. It drives the gates of the input pair through on-chip coupling capacitors, and a transformer whose secondary sits between the source nodes of the two switching pairs steers the tail current directly, without the input pair's bias as a limit. The mixer's LC-loaded IF output feeds its own LO port, so one switching pair is cross-coupled and the other diode-connected, and the input pumps the tank parametrically at twice the output frequency. This is the transformer-injection technique of "A 56.5–72.2 GHz Transformer-Injection Miller Frequency Divider in 0.13 μm CMOS" (Chang, Tan and Hsu), Section II. A mode pin selects a wide-lock bias (2.8 mA tail) or a low-power bias (1.3 mA tail) that stays below self-oscillation, so that the divider runs only on injected power.

```
                 primary, center tap at vss
  rfp ──┬────────────────┬───── C ── gp ── M1 ──┐ srcp ── M3/M4 cross pair ──┐
        │  div2_xfmr     │                      │   │                        │
        │  secondary ────┼──────────────────────┼───┤                        ├── tankp/tankn ── div2_coil (center tap at vdd)
        │                │                      │   │                        │        │        div2_tank (tune1, tune0)
  rfn ──┴────────────────┴───── C ── gn ── M2 ──┘ srcn ── M5/M6 diode pair ──┘        └── div2_buf ── outp/outn
                       div2_couple   │    div2_core
                                    vg            tail
  ibias, en, mode ──────────── div2_bias ─────────┴──── btail (buffer tail)
```

## Results

The core (div2_core) and its bias (div2_bias) are drawn, and every figure below simulates their extraction, with the tank, buffer and input coupling from their schematics and the coils as lumped models. The figures come from `signoff run signoff/div2.toml` at 0 dBm, from the bench named. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| wide mode, lowest input that locks | at most 4.6 GHz | 2.857 GHz | 2.699 GHz | 2.998 GHz | lock |
| wide mode, highest input that locks | at least 5.0 GHz | 6.580 GHz | 6.496 GHz | 6.660 GHz | lock |
| low-power mode, lowest input that locks | at most 4.78 GHz | 3.729 GHz | 3.599 GHz | 3.865 GHz | lock |
| low-power mode, highest input that locks | at least 4.98 GHz | 5.984 GHz | 5.866 GHz | 6.086 GHz | lock |
| output swing, 4.6 to 5.0 GHz wide and 4.78 to 4.98 GHz low power, least | at least 200 mVpp | 602 mVpp | 665 mVpp | 532 mVpp | band |
| phase within 5 degrees after en at 4.88 GHz, both modes, 3 mismatch samples, worst | at most 50 ns | 10.9 ns | 10.5 ns | 10.5 ns | divide |
| phase drift over the last 20 output cycles at 4.88 GHz, worst | at most 10 deg | 0.31 deg | 0.45 deg | 0.32 deg | divide |
| kicked tank 100 ns later, low-power mode, no input, 5 mismatch samples, worst | at most 10 mVpp | 0.48 mVpp | 0.47 mVpp | 0.58 mVpp | kick |
| power, wide mode | at most 11 mW at tt | 6.02 mW | | | divide |
| power, low-power mode | at most 4 mW at tt | 3.35 mW | | | divide |
| power-down current from vdd and ibias | at most 2 uA at fast | | | 0.50 uA | sleep |
| model's lock edges against the transistors', worst of the four | at most 50 MHz | 20.4 MHz | 29.6 MHz | 20.0 MHz | lock |
| output phase noise at 1 MHz against the input's minus 6 dB, an estimate from .noise (stretch) | within 1 dB | +0.013 dB | +0.004 dB | +0.035 dB | noise |

The project adds rows of its own, from the reviews in [doc/design_review.rst](doc/design_review.rst), with the same corners and netlists.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| phase within 5 degrees after en from a low start (2 % of kT/C in the growing phase), both modes | at most 50 ns | 11.7 ns | 11.7 ns | 11.3 ns | start |
| vg within 20 mV after en | at most 10 ns | 5.1 ns | 5.7 ns | 4.3 ns | divide |
| gp and gn within 20 mV after en | at most 10 ns | 5.5 ns | 6.3 ns | 4.6 ns | divide |
| smallest move of the tank centre between codes | at least 1 % | 2.37 % | 2.59 % | 2.14 % | tank |
| largest voltage across any two terminals of any MOSFET, outside the 1 ns after en | at most 1.98 V | 1.814 V | 1.633 V | 1.993 V, not met | band |
| core capacitance on each tank node at 2.44 GHz (div2_core alone) | at most 440 fF | 421.7 fF | 432.9 fF | 413.3 fF | core |
| core tail within 5 % after en, both modes (div2_bias alone) | at most 10 ns | 7.96 ns | 7.66 ns | 8.01 ns | bias |

The last two rows come from `signoff run signoff/div2_core.toml` and `signoff run signoff/div2_bias.toml`, which also run DRC, LVS and the extraction of each block. The tank centre with code 1 (tune1 low, tune0 high) is 2.403 GHz at the output in wide mode at tt, 2.344 GHz at slow and 2.458 GHz at fast (tank bench). In lock the input presents a real part of 135 to 385 ohm, a return loss of 2.2 to 4.3 dB (band bench), and it is left unmatched for the reason in the review's case E7. The tank peaks at 2.731 V at fast, and the enable logic's outputs pass the rails in the 1 ns after the en edge, up to 2.069 V across a device at fast (band bench, `stress_edge_v`).

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds these results with their margins, the model's lock range against input power, the swing across the band and the comparison with the reference dividers. The crossings of the supply, temperature and process ranges and a fixed-seed mismatch run are recorded in [doc/corners.md](doc/corners.md). The layouts are described in [doc/layout.md](doc/layout.md).

![Enable to lock at tt, from make sim](doc/divide_tt.png)

## Use

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which judges the project and is not part of it. Only a last line of SIGNOFF PASS means that the design is signed off. Today the run on signoff/div2.toml ends in SIGNOFF OPEN, because the items in [signoff/pending](signoff/pending) are not done yet.

```
make sim     # the divider at tt: prints its figures and writes build/divide_tt.png
make test    # what CI runs: the layouts, pytest, signoff run on every configuration in signoff/, signoff/pending
```

Both commands build `.venv` from the pinned packages of `requirements.txt` on first use, and put it first on PATH, so that signoff's measurement steps run in it too. `.ci/run` checks the machine's tools and calls `make test`.

| target | what it does |
|---|---|
| `make layout` | draws div2_core and div2_bias into build/layout |
| `make pictures` | redraws the layout pictures in doc/ |
| `make tables` | redraws the gm/ID and inverter-delay tables that the blocks are sized from (doc/tables.png) |
| `make crossings` | runs the shortest benches at the crossings of the corners, outside CI (corners/crossings.toml) |
| `make mismatch` | runs the divide and band benches with 10 fixed-seed mismatch samples and the lock bench with 3, at tt, outside CI |
| `make cputime` | times every bench at every corner |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `make test`, after running the model's lock range at -15 to +5 dBm at each corner |

## Pins

| pin | direction | function |
|---|---|---|
| rfp, rfn | input | 4.6 to 5.0 GHz differential input at the transformer primary, 0 V DC, no external coupling |
| outp, outn | output | 2.3 to 2.5 GHz CML output, about vdd - 0.12 V DC, for a differential pair |
| ibias | input | 50 uA reference current sunk by the IP, from a PMOS mirror output on vdd; the pin sits at 0.89 V (fast) to 1.10 V (slow), 0.96 V at tt |
| en | input | high runs the divider, low powers it down |
| mode | input | high selects wide mode, low selects low-power mode; change it only with en low |
| tune1, tune0 | input | tank code, static; code 1 (tune1 low, tune0 high) serves both modes at every corner |
| vdd, vss | supply | 1.62 to 1.98 V |

## Blocks

| block | file | contents | view in the results |
|---|---|---|---|
| div2_core | ip/div2_core.spice | input pair M1/M2, cross pair M3/M4 on srcp, diode pair M5/M6 on srcn, dummies | extracted from layout/draw.py |
| div2_bias | ip/div2_bias.spice | reference behind a transmission-gate power-down switch, low-power, wide and buffer tail legs, vg replica, enable and mode logic | extracted from layout/draw.py |
| div2_couple | ip/div2_couple.spice | 0.3 pF MIM coupling to the input-pair gates, 1.76 kohm poly resistors from vg | schematic |
| div2_tank | ip/div2_tank.spice | fixed MIM pair and a 2-bit MIM-switch-MIM bank, switch gates on vg, switch nodes at vdd when off | schematic |
| div2_buf | ip/div2_buf.spice | CML pair with 600 ohm poly loads on a 0.4 mA tail | schematic |
| div2_coil | ip/div2_coil.spice | lumped 8 nH center-tapped tank coil, Q = 8 at 2.44 GHz, self-resonant at 4.38 GHz, not drawn | lumped model |
| div2_xfmr | ip/div2_xfmr.spice | lumped transformer, 2.56 nH primary, 5 nH secondary, k = 0.6, Q = 8 at 4.88 GHz, not drawn | lumped model |

ip/div2.spice instantiates the blocks with the estimated wire loads of the blocks that are not drawn and of the routing between blocks and to the coils. The benches (benches/) drive every run from a balanced 50 ohm source, feed ibias from a kit PMOS mirror, load the output with a copy of the next stage's input pair on its own supply, and put a seeded noise current of the tank's kT/C on the tank from en onward. benches/measure.py judges lock on the output's own component at half the input and measures phase, drift, settling, swing, input impedance and device stress for every bench.

## Model

model/miller.py is a model of the parametric (Miller) divider. It takes the tank's exact admittance from an AC sweep of the whole divider with en high and no input, from 0.5 to 20 GHz, rather than a narrow-band RLC, because the lock edges lie 30 to 40 % from the tank centre. The input's effect comes from pump runs: with the input driven, a 2 mV differential probe holds the tank at fout, 3 fout or 5 fout, at two phases a quarter cycle apart, and the tank currents at the three harmonics give the pumped admittance and every conversion between the harmonics and their conjugates. The idlers at 3 fout and 5 fout are folded into an envelope equation at fout. Its growth rate, the seed's noise and the bias start give the output's component at half the input at the start of the lock test's last 20 output cycles, and the model locks where that passes the lock test's 50 mVpp. That is the lock bench's own criterion, not the infinite-time threshold. doc/failures.md (Model agreement) records how the model got there.

The lock bench runs these block simulations through signoff's header and netlist at each corner, writes `model_parameters.json` in its run folder and reads it back, then starts each transistor search 20 MHz either side of the model's edge. It prints `model_error_mhz` for the row model_agreement, the pump ratio r of each mode at 4.88 GHz, the model's growth rate and its time from en to the lock test's amplitude. `python3 model/miller.py RUN/model_parameters.json --dbm 0` prints the edges again from a run's file. The model's lock range against input power, from -15 to +5 dBm at each corner, is in [doc/datasheet.md](doc/datasheet.md).

The model's figures at 0 dBm, from the lock bench of `signoff run signoff/div2.toml` on the extracted core and bias:

| corner | wide mode edges | low-power mode edges | r, wide | r, low power | en to the lock test's amplitude, wide / low power |
|---|---|---|---:|---:|---|
| tt | 2.857 to 6.600 GHz | 3.719 to 6.004 GHz | 6.05 | 3.35 | 5.93 / 7.30 ns |
| slow | 2.699 to 6.516 GHz | 3.589 to 5.896 GHz | 5.98 | 3.33 | 6.18 / 7.51 ns |
| fast | 2.998 to 6.680 GHz | 3.855 to 6.096 GHz | 6.20 | 3.37 | 5.76 / 7.21 ns |

The noise bench estimates the output phase noise at 1 MHz offset, because ngspice has no periodic noise analysis: the input's phase noise (-105 dBc/Hz, typical of an integer-N LC-VCO synthesizer at 4.8 GHz) less 6 dB, plus the output's noise density from `.noise` of the running divider with no input, over the square of the output's amplitude in a locked run at 0 dBm.

## Open items

Each is listed in signoff/pending with its reason.

- The device stress row reads 1.993 V at fast, 13 mV over its limit, on the reference switch in power-down, and the enable logic passes the rails at the en edge.
- At the crossings, outside CI, the device stress row reads 1.992 and 1.994 V at the two ff crossings on 1.98 V (doc/corners.md).

## Run time

CPU seconds of each bench at each corner, from `make cputime` on this 8-core machine (one `signoff sim` of each bench at each corner, with the mismatch samples that its rows ask for, user plus system time of signoff and every ngspice run under it). The lock, noise and tank rows come from `make cputime BENCHES="lock noise tank"` with the model in place; the other rows come from the whole `make cputime` before it, and those benches have not changed since.

| bench | tt | slow | fast |
|---|---:|---:|---:|
| divide (nominal and 3 samples) | 517 | 528 | 514 |
| start | 151 | 146 | 150 |
| band | 304 | 318 | 290 |
| lock (model and search) | 886 | 929 | 911 |
| kick (nominal and 5 samples) | 241 | 278 | 278 |
| sleep | 7 | 7 | 7 |
| noise | 25 | 27 | 28 |
| tank | 10 | 10 | 10 |

That is 6573 CPU seconds in all, of which the lock bench takes 41 %. The layout checks and extractions of `signoff run signoff/div2_core.toml` and `signoff/div2_bias.toml` are not in this table. A whole `.ci/run` on a fresh clone with an empty HOME took 1112 s of wall time on this machine, of which pytest took 47 s and the rest went to building `.venv`, drawing the blocks and the three `signoff run`s (1012 s for the rows of signoff/div2.toml). The first run with the model took 1689 s, which doc/failures.md explains.

# div2

div2 is a regenerative (Miller) divide-by-two on SKY130 for the 4.8 GHz synthesizer of a duty-cycled sensor-node radio. It divides 4.6 to 5.0 GHz at 0 dBm down to 2.3 to 2.5 GHz, locks within 15 ns of enable at every corner, and draws 0.075 uA at the fast corner when it is off.

The input reaches a Gilbert mixer twice. It drives the gates of the input pair through on-chip coupling capacitors, and a transformer whose secondary sits between the source nodes of the two switching pairs steers the tail current directly, without the input pair's bias as a limit. The mixer's LC-loaded IF output feeds its own LO port, so one switching pair is cross-coupled and the other diode-connected, and the input pumps the tank parametrically at twice the output frequency. This is the transformer-injection technique of "A 56.5–72.2 GHz Transformer-Injection Miller Frequency Divider in 0.13 μm CMOS" (Chang, Tan and Hsu), Section II. A mode pin selects a wide-lock bias (2.29 mA tail at tt) or a low-power bias (0.76 mA tail) that stays below self-oscillation, so that the divider runs only on injected power.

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

The core (div2_core) and its bias (div2_bias) are drawn, and every figure below simulates their capacitance-only extraction, with the tank, buffer and input coupling from their schematics and the coils as lumped models. The figures come from `signoff run signoff/div2.toml` in `.ci/run` at 267c0ad, at 0 dBm, from the bench named. The least margin is the distance to the limit at the worst corner. Low-power mode draws 2.03 mW at tt and wide mode 4.78 mW, and the model's pump ratio r is 2.14 (low power) and 5.07 (wide) at tt. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C).

| row | limit | tt | slow | fast | least margin | bench |
|---|---|---|---|---|---|---|
| wide mode, lowest input that locks | at most 4.6 GHz | 3.171 GHz | 2.993 GHz | 3.282 GHz | 1.318 GHz (29 %) at fast | lock |
| wide mode, highest input that locks | at least 5.0 GHz | 6.376 GHz | 6.303 GHz | 6.476 GHz | 1.303 GHz (26 %) at slow | lock |
| low-power mode, lowest input that locks | at most 4.78 GHz | 4.256 GHz | 4.111 GHz | 4.394 GHz | 0.386 GHz (8 %) at fast | lock |
| low-power mode, highest input that locks | at least 4.98 GHz | 5.578 GHz | 5.503 GHz | 5.672 GHz | 0.523 GHz (11 %) at slow | lock |
| output swing, 4.6 to 5.0 GHz wide and 4.78 to 4.98 GHz low power, least | at least 200 mVpp | 427 mVpp | 470 mVpp | 380 mVpp | 180 mVpp (90 %) at fast | band |
| phase within 5 degrees after en at 4.88 GHz, both modes, 3 mismatch samples, worst | at most 50 ns | 11.73 ns | 13.78 ns | 10.50 ns | 36.22 ns (72 %) at slow | divide |
| phase drift over the last 20 output cycles at 4.88 GHz, worst | at most 10 deg | 0.23 deg | 0.35 deg | 0.28 deg | 9.65 deg (97 %) at slow | divide |
| kicked tank 100 ns later, low-power mode, no input, 5 mismatch samples, worst | at most 10 mVpp | 0.25 mVpp | 0.49 mVpp | 0.24 mVpp | 9.51 mVpp (95 %) at slow | kick |
| power, wide mode | at most 11 mW at tt | 4.78 mW |  |  | 6.22 mW (57 %) at tt | divide |
| power, low-power mode | at most 4 mW at tt | 2.03 mW |  |  | 1.97 mW (49 %) at tt | divide |
| power-down current from vdd and ibias | at most 2 uA at fast |  |  | 0.075 uA | 1.925 uA (96 %) at fast | sleep |
| model's lock edges against the transistors', worst of the four | at most 50 MHz | 9.6 MHz | 10.4 MHz | 10.3 MHz | 39.6 MHz (79 %) at slow | lock |
| output phase noise at 1 MHz against the input's minus 6 dB, an estimate from .noise (stretch) | within 1 dB | 0.21 dB | 0.12 dB | 0.05 dB | 0.79 dB at tt | noise |

In the nominal divide run at tt the phase settles in 5.58 ns (wide) and 10.91 ns (low power) after en. The low-power mode's power has a sigma of 1.9 % over 10 mismatch samples at tt (1.97 to 2.12 mW, `make mismatch`, doc/corners.md).

The project adds rows of its own, from the reviews in [doc/design_review.rst](doc/design_review.rst), with the same corners and netlists.

| row | limit | tt | slow | fast | least margin | bench |
|---|---|---|---|---|---|---|
| power, low-power mode | at most 2.1 mW at tt | 2.03 mW |  |  | 0.07 mW (3 %) at tt | divide |
| phase within 5 degrees after en from a low start (2 % of kT/C in the growing phase), both modes | at most 50 ns | 14.19 ns | 14.60 ns | 12.55 ns | 35.40 ns (71 %) at slow | start |
| vg within 20 mV after en | at most 10 ns | 4.89 ns | 7.21 ns | 3.39 ns | 2.79 ns (28 %) at slow | divide |
| gp and gn within 20 mV after en | at most 10 ns | 5.26 ns | 7.62 ns | 3.75 ns | 2.38 ns (24 %) at slow | divide |
| smallest move of the tank centre between codes | at least 1 % | 2.38 % | 2.59 % | 2.17 % | 1.17 % (117 %) at fast | tank |
| smallest move of the model's tank centre between codes | at least 1 % | 2.39 % | 2.61 % | 2.17 % | 1.17 % (117 %) at fast | model_tank |
| largest voltage across any two terminals of any 1.8 V MOSFET, en rising and falling, outside the 1 ns after each en edge | at most 1.98 V | 1.676 V | 1.625 V | 1.721 V | 0.259 V (13 %) at fast | band |
| the same, inside the 1 ns after each en edge | at most 1.98 V | 1.699 V | 1.575 V | 1.848 V | 0.132 V (7 %) at fast | band |
| the same for the 5 V MOSFETs, everywhere | at most 5.5 V | 2.001 V | 1.821 V | 2.168 V | 3.332 V (61 %) at fast | band |
| decay rate of the low-power tank's envelope with en high and no input, 5 mismatch samples, slowest | at least 35 per us | 637 per us | 275 per us | 1206 per us | 240 per us (686 %) at slow | kick |
| core capacitance on each tank node at 2.44 GHz (div2_core alone) | at most 440 fF | 418.7 fF | 434.2 fF | 406.1 fF | 5.8 fF (1 %) at slow | core |
| core tail within 5 % after en, both modes (div2_bias alone) | at most 10 ns | 5.60 ns | 7.59 ns | 5.13 ns | 2.41 ns (24 %) at slow | bias |

The last two rows come from `signoff run signoff/div2_core.toml` and `signoff run signoff/div2_bias.toml`, which also run DRC, LVS and the extraction of each block. The tank centre with code 1 (tune1 low, tune0 high) is 2.411 GHz at the output in wide mode and 2.430 GHz in low-power mode at tt, 2.341 and 2.360 GHz at slow and 2.484 and 2.499 GHz at fast (lock bench). The tank peaks at 2.69 V at fast (band bench).

[doc/datasheet.md](doc/datasheet.md) was not regenerated after the power step, so its figures are still those of the design before it (`make datasheet` at 1583794): its sweep of the model against input power did not finish in this work. The crossings of the supply, temperature and process ranges, the fixed-seed mismatch runs and the resistive extraction are recorded in [doc/corners.md](doc/corners.md). The layouts are described in [doc/layout.md](doc/layout.md).

![Enable to lock at tt, from make sim at bf21899, with the 100 ns divide runs of that commit](doc/divide_tt.png)

## Use

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which judges the project and is not part of it. Only a last line of SIGNOFF PASS means that the design is signed off. The runs on signoff/div2.toml, signoff/div2_core.toml and signoff/div2_bias.toml each end in SIGNOFF PASS, and [signoff/pending](signoff/pending) is empty.

```
make sim     # the divider at tt: prints its figures and writes build/divide_tt.png
make test    # what CI runs: the layouts, signoff run on every configuration in signoff/ with pytest beside it, signoff/pending
```

Both commands build `.venv` from the pinned packages of `requirements.txt` on first use, and put it first on PATH, so that signoff's measurement steps run in it too. `.ci/run` checks the machine's tools and calls `make test`.

| target | what it does |
|---|---|
| `make layout` | draws div2_core and div2_bias into build/layout |
| `make pictures` | redraws the layout pictures in doc/ |
| `make tables` | redraws the gm/ID and inverter-delay tables that the blocks are sized from (doc/tables.png) |
| `make crossings` | runs the shortest benches at the crossings of the corners, outside CI (corners/crossings.toml) |
| `make tail` | prints the model's r, growth and lock edges against the core's tail current at tt, slow, fast and ss_hot, outside CI (sizing/tail.toml) |
| `make resistive` | runs the core and tank benches on a resistive extraction beside the capacitance-only one, outside CI |
| `make mismatch` | runs the divide and band benches with 10 fixed-seed mismatch samples and the lock bench with 3, at tt, outside CI |
| `make cputime` | times every bench at every corner |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `make test`, after running the model's lock range at -30 to +5 dBm at each corner |

## Pins

| pin | direction | function |
|---|---|---|
| rfp, rfn | input | 4.6 to 5.0 GHz differential input at the transformer primary, 0 V DC, no external coupling |
| outp, outn | output | 2.3 to 2.5 GHz CML output, about vdd - 0.12 V DC, for a differential pair |
| ibias | input | 50 uA reference current sunk by the IP, from a PMOS mirror output on vdd; the pin sits at the reference's own gate-source voltage, and rises to vdd with en low |
| en | input | high runs the divider, low powers it down |
| mode | input | high selects wide mode, low selects low-power mode; change it only with en low |
| tune1, tune0 | input | tank code, static; code 1 (tune1 low, tune0 high) serves both modes at every corner |
| vdd, vss | supply | 1.62 to 1.98 V |

The chip's current source must stay in saturation with the headroom that the ibias pin leaves it. From the bias bench of `signoff run signoff/div2_bias.toml`, extracted, with the benches' kit PMOS mirror as the source:

| corner | pin (V) | headroom to vdd (V) | current delivered (uA) | low-power tail (mA) | wide tail (mA) | buffer tail (mA) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 0.862 | 0.938 | 48.6 | 0.760 | 2.286 | 0.172 |
| slow | 0.899 | 0.721 | 47.5 | 0.718 | 2.149 | 0.163 |
| fast | 0.830 | 1.150 | 49.5 | 0.806 | 2.433 | 0.183 |

## Blocks

| block | file | contents | view in the results |
|---|---|---|---|
| div2_core | ip/div2_core.spice | input pair M1/M2, cross pair M3/M4 on srcp, diode pair M5/M6 on srcn, dummies | extracted from layout/draw.py |
| div2_bias | ip/div2_bias.spice | reference on the ibias pin, a native 5 V switch to the mirror line and a 5 V switch in the reference's drain for power-down, low-power, wide and buffer tail legs, vg replica with a 5 V hold of vg in power-down, 5 V enable and mode logic | extracted from layout/draw.py |
| div2_couple | ip/div2_couple.spice | 0.3 pF MIM coupling to the input-pair gates, 1.76 kohm poly resistors from vg | schematic |
| div2_tank | ip/div2_tank.spice | fixed MIM pair and a 2-bit MIM-switch-MIM bank, switch gates on vg, switch nodes at vdd when off, 5 V code inverters | schematic |
| div2_buf | ip/div2_buf.spice | CML pair with 600 ohm poly loads on a 0.4 mA tail | schematic |
| div2_coil | ip/div2_coil.spice | lumped 8 nH center-tapped tank coil, Q = 8 at 2.44 GHz, self-resonant at 4.38 GHz, not drawn | lumped model |
| div2_xfmr | ip/div2_xfmr.spice | lumped transformer, 2.56 nH primary, 5 nH secondary, k = 0.6, Q = 8 at 4.88 GHz, not drawn | lumped model |

ip/div2.spice instantiates the blocks with the estimated wire loads of the blocks that are not drawn and of the routing between blocks and to the coils. The benches (benches/) drive every run from a balanced 50 ohm source, feed ibias from a kit PMOS mirror, load the output with a copy of the next stage's input pair on its own supply, and put a seeded noise current of the tank's kT/C on the tank from en onward. benches/measure.py judges lock on the output's own component at half the input and measures phase, drift, settling, swing, input impedance, device stress, junction current and the tank's decay for every bench. Every device that stands across the whole supply is a 5 V device, because at the fast corner vdd is itself the 1.98 V limit of the 1.8 V devices.

## Model

model/miller.py is a model of the parametric (Miller) divider. It takes the tank's exact admittance from an AC sweep of the whole divider with en high and no input, from 0.5 to 20 GHz, rather than a narrow-band RLC, because the lock edges lie 30 to 40 % from the tank centre. The input's effect comes from pump runs: with the input driven, a 2 mV differential probe holds the tank at fout, 3 fout or 5 fout, at two phases a quarter cycle apart, and the tank currents at the three harmonics give the pumped admittance and every conversion between the harmonics and their conjugates. The idlers at 3 fout and 5 fout are folded into an envelope equation at fout. Its growth rate, the seed's noise and the bias start give the output's component at half the input at the start of the lock test's last 20 output cycles, and the model locks where that passes the lock test's 50 mVpp. That is the lock bench's own criterion, not the infinite-time threshold. doc/failures.md (Model agreement) records how the model got there.

To carry the model past the amplitude to the phase, compression runs hold the tank at fout alone at 4.88 GHz, from 0.1 V peak up to the tank's swing, at four phases, with lossless traps at 3 fout and 5 fout that leave the idlers free. They give the pump's and the buffer's describing functions against amplitude, and the model integrates its envelope from the seed to the end of the run and finds where the output's phase comes and stays within 5 degrees of its final value.

The lock bench runs these block simulations through signoff's header and netlist at each corner, writes `model_parameters.json` in its run folder and reads it back, then starts each transistor search 20 MHz either side of the model's edge. It prints `model_error_mhz` for the row model_agreement, the pump ratio r of each mode at 4.88 GHz, the model's growth rate and its times from en to the lock test's amplitude and to the phase within 5 degrees. `python3 model/miller.py RUN/model_parameters.json --dbm 0` prints the edges again from a run's file. The model_tank bench builds the model's tank from admittance sweeps at every code and holds its code step with the row model_code_step, on which the planted fault tune_bits_swapped is caught. The model's lock range against input power, from -30 to +5 dBm at each corner, is in [doc/datasheet.md](doc/datasheet.md) for the design before the power step. `make tail` runs the same model with a bench current source on the tail net that moves the core's current, and prints r, the growth at 4.88 GHz and the four edges against that current (the table below).

The model's own edges, growth rates and times from en, which the lock bench prints at each corner, were not recorded from any run after the power step, so they are not given here. The Results give the model's agreement with the transistors' edges and r at tt.

The low-power tail was sized from `make tail`, the model against the core's tail current at 0 dBm. Its low-power points at tt and at the slow, hot crossing ss_hot:

| core current (mA) | r at tt | r at ss_hot | growth at 4.88 GHz at ss_hot (1/ns) | pump over threshold at 4.800 and 4.967 GHz at ss_hot | lock range at tt (GHz) |
|---:|---:|---:|---:|---|---|
| 0.55 | 1.86 | 1.68 | 0.72 | 1.67 and 1.60 | 4.395 to 5.509 |
| 0.65 | 2.10 | 1.90 | 0.94 | 1.88 and 1.79 | 4.278 to 5.586 |
| 0.75 | 2.33 | 2.11 | 1.15 | 2.08 and 1.97 | 4.176 to 5.661 |
| 0.85 | 2.55 | 2.31 | 1.36 | 2.26 and 2.16 | 4.077 to 5.739 |
| 1.00 | 2.88 | 2.61 | 1.64 | 2.53 and 2.42 | 3.929 to 5.851 |

r follows the core's current to the power 0.71 to 0.76 in both modes at every corner, and it is about 10 % lower at ss_hot than at tt. At ss_hot the growth stays above the 0.38 /ns of the lock-time budget and both band edges stay at least 1.6 times above threshold down to 0.55 mA, so r of 2.13 at tt (review case W1) is what sets the tail. This sweep ran on the core before its quad went into two tiers and with the pump runs' earlier 3.5 ns settle (`make tail` on the extracted core and bias of that design). The tiers cost about 6 % of r at the same current, so the built leg has 14 units, and the Results give the built design's r from the lock bench.

The noise bench estimates the output phase noise at 1 MHz offset, because ngspice has no periodic noise analysis: the input's phase noise less 6 dB, plus the output's noise density from `.noise` over the square of the output's amplitude in a locked run at 0 dBm. The `.noise` run linearises the divider at its DC operating point with en high and no input, where the quad is biased but neither pumped nor switching and its regeneration lifts the tank's noise well above kT/C, so it is not the noise of the locked divider. The row's input is the synthesizer's budget, -120 dBc/Hz at 1 MHz from 4.8 GHz: Leeson's formula for an LC VCO that carries 1 mW in a tank of Q 10, with a noise factor of 2, since the integer-N loop is far narrower than 1 MHz. The excess at that input is the row phase_noise in the Results, a model estimate from the noise bench on the extracted core and bias. The divider's own floors and the inputs at which the excess reaches 1 dB were not recorded after the power step. doc/datasheet.md gives them, with a sweep of the input from -135 to -100 dBc/Hz, for the design before it.

## Open items

signoff/pending is empty. These results are short of what the design review aimed at, or were not run with the present design:

- Review case P1 aims at the core's conductance on each tank node within 25 % of the capacitance-only figure and the tank centre within 0.5 %. With resistance extracted (`make resistive`, doc/corners.md) the core adds 271 to 302 uS to each tank node and the wide-mode centre moves by -0.8 to -1.1 %, so both aims are missed in wide mode; the low-power centre moves by -0.3 to -0.5 %. Four tiers of quad fingers would cut the added conductance to 155 uS but put core_tank_cap over its 440 fF.
- The divide bench's mismatch samples at tt run from 1.97 to 2.12 mW in low-power mode around 2.03 mW nominal (`make mismatch`, 10 samples), and one sample lies over the 2.1 mW that power_lp_own judges on the nominal run.
- `make tail` ran on the core before its quad went into two tiers and with the pump runs' earlier 3.5 ns settle. The lock bench's r is the built design's.
- The lock bench ran at two crossings only (ss_hot and ff_cold), and ff_cold's run came before the pump runs' longer settle.
- No bench of the divider other than the tank bench has run on a resistive extraction.

## Run time

The table below is from the design before the power step and was not run again. CPU seconds of each bench at each corner, from `make cputime` on this 8-core machine (one `signoff sim` of each bench at each corner, three at a time, with the mismatch samples that its rows ask for, user plus system time of signoff and every ngspice run under it). The lock row comes from `make cputime BENCHES=lock` after its compression runs moved to a 10 ps step; the other rows come from the whole `make cputime` just before that change, which touches no other bench.

| bench | tt | slow | fast |
|---|---:|---:|---:|
| divide (nominal and 3 samples) | 496 | 496 | 495 |
| start | 142 | 140 | 144 |
| band | 335 | 344 | 332 |
| lock (model and search) | 1732 | 1818 | 1749 |
| kick (5 samples) | 261 | 284 | 268 |
| sleep | 6 | 6 | 6 |
| noise | 36 | 42 | 37 |
| tank | 15 | 15 | 12 |
| model_tank | 18 | 16 | 16 |

That is 9260 CPU seconds in all, of which the lock bench takes 57 %. Three lock benches side by side run twelve ngspice runs on the eight cores, so their times here are inflated against a quiet machine. The layout checks and extractions of `signoff run signoff/div2_core.toml` and `signoff/div2_bias.toml` are not in this table. A whole `.ci/run` on a fresh clone with an empty HOME took 1588 s before the power step. After it, at b72e11b, it took 2092 s, over the 30 minutes that CI may take, with every configuration at SIGNOFF PASS: the divider's run took 2009 s, in which the three lock benches ran 25 minutes side by side, and pytest (242 s) ran beside it. The extracted core in two tiers holds 170 MOSFETs against about 90, so every run of the divider is slower. The divide and low-start runs were then cut to 55 ns after en and the drawn blocks' sign-off runs put beside the divider's. At 267c0ad `.ci/run` on a fresh clone with an empty HOME took 1707 s, with every configuration at SIGNOFF PASS, both faults caught and pytest (486 passed) beside the sign-off runs.

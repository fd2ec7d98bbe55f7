# div2

div2 is a regenerative (Miller) divide-by-two on SKY130 for the 4.8 GHz synthesizer of a duty-cycled sensor-node radio. It divides 4.6 to 5.0 GHz at 0 dBm down to 2.3 to 2.5 GHz, locks about 11 ns after enable, and draws well under a microampere when it is off.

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

Every figure below is simulated on the schematic (no block is drawn yet) by `signoff run signoff/div2.toml`, from the bench named, at 0 dBm. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| wide mode, lowest input that locks | at most 4.6 GHz | 2.966 GHz | 2.771 GHz | 3.162 GHz | lock |
| wide mode, highest input that locks | at least 5.0 GHz | 6.684 GHz | 6.426 GHz | 6.958 GHz | lock |
| low-power mode, lowest input that locks | at most 4.78 GHz | 3.858 GHz | 3.651 GHz | 4.073 GHz | lock |
| low-power mode, highest input that locks | at least 4.98 GHz | 6.006 GHz | 5.781 GHz | 6.250 GHz | lock |
| output swing into the next stage, 4.800 to 4.967 GHz, both modes, least | at least 200 mVpp | 531 mVpp | 593 mVpp | 459 mVpp | band |
| phase within 5 degrees after en at 4.88 GHz, both modes, worst | at most 50 ns | 10.9 ns | 10.9 ns | 10.5 ns | divide |
| phase drift over the last 20 output cycles at 4.88 GHz, worst | at most 10 deg | 0.069 deg | 0.069 deg | 0.074 deg | divide |
| kicked tank 100 ns later, low-power mode, no input, 5 mismatch samples, worst | at most 10 mVpp | 0.57 mVpp | 0.42 mVpp | 0.63 mVpp | kick |
| power, wide mode | at most 11 mW at tt | 5.62 mW | | | divide |
| power, low-power mode | at most 4 mW at tt | 3.10 mW | | | divide |
| power-down current from vdd and ibias | at most 2 uA at fast | | | 0.64 uA | sleep |
| model's lock edges against the transistors' | at most 50 MHz | not measured: no model yet | | | lock |
| output phase noise at 1 MHz against the input's minus 6 dB (stretch) | within 1 dB | not measured: no model yet | | | noise |

The project adds three rows of its own, from the review of the plan in [doc/design_review.rst](doc/design_review.rst). vg comes within 20 mV of its final value 5.8 to 6.8 ns after en and gp/gn 6.1 to 8.9 ns after en, both against 10 ns (divide bench). Each tank code moves the centre by at least 2.28 % (lock bench, fast), against 1 %.

The divide bench also starts each mode from a tone of 2 % of the tank's kT/C amplitude, placed at the phase at which the noise run locked, with no noise. Those runs settle in 7.2 ns (wide) and 10.9 ns (low power) at tt, and both are held to the 50 ns row. The tank centre with code 1 (tune1 low, tune0 high) is 2.433 GHz at the output in wide mode at tt, 2.329 GHz at slow and 2.539 GHz at fast (lock bench). The highest tank voltage is 2.514 V at fast (band bench), 0.53 V above vdd, which is more than the 0.45 V that the plan allows, and it is listed below.

![Enable to lock at tt, from make sim](doc/divide_tt.png)

## Use

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which judges the project and is not part of it. Only a last line of SIGNOFF PASS means that the design is signed off. Today the run ends in SIGNOFF OPEN, because the items in [signoff/pending](signoff/pending) are not done yet.

```
make sim     # the divider at tt: prints its figures and writes build/divide_tt.png
make test    # what CI runs: pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

`.ci/run` installs the pinned Python packages of `requirements.txt` into `.venv` and calls `make test`. `make tables` redraws the gm/ID and inverter-delay tables that the blocks are sized from (doc/tables.png), and `make cputime` times every bench at every corner.

## Pins

| pin | direction | function |
|---|---|---|
| rfp, rfn | input | 4.6 to 5.0 GHz differential input at the transformer primary, 0 V DC, no external coupling |
| outp, outn | output | 2.3 to 2.5 GHz CML output, about vdd - 0.12 V DC, for a differential pair |
| ibias | input | 50 uA reference current sunk by the IP, from a PMOS mirror output on vdd |
| en | input | high runs the divider, low powers it down |
| mode | input | high selects wide mode, low selects low-power mode; change it only with en low |
| tune1, tune0 | input | tank code, static; code 1 (tune1 low, tune0 high) serves both modes at every corner |
| vdd, vss | supply | 1.62 to 1.98 V |

## Blocks

| block | file | contents |
|---|---|---|
| div2_core | ip/div2_core.spice | input pair M1/M2, cross pair M3/M4 on srcp, diode pair M5/M6 on srcn, dummies |
| div2_bias | ip/div2_bias.spice | reference diode behind a transmission-gate power-down switch, low-power, wide and buffer tail legs, vg replica, enable and mode logic |
| div2_couple | ip/div2_couple.spice | 0.3 pF MIM coupling to the input-pair gates, 3.4 kohm poly resistors from vg |
| div2_tank | ip/div2_tank.spice | fixed MIM pair and a 2-bit MIM-switch-MIM bank whose switch nodes go to vdd when off |
| div2_buf | ip/div2_buf.spice | CML pair with 600 ohm poly loads on a 0.4 mA tail |
| div2_coil | ip/div2_coil.spice | lumped 8 nH center-tapped tank coil, Q = 8 at 2.44 GHz, not drawn |
| div2_xfmr | ip/div2_xfmr.spice | lumped transformer, 2.56 nH primary, 5 nH secondary, k = 0.6, Q = 8 at 4.88 GHz, not drawn |

ip/div2.spice instantiates the blocks with the estimated wire loads, grouped by block. The benches (benches/) drive every run from a balanced 50 ohm source, feed ibias from a kit PMOS mirror, load the output with a copy of the next stage's input pair on its own supply, and put a seeded noise current of the tank's kT/C on the tank from en onward. benches/measure.py measures phase, drift, settling and swing for every bench.

## Open items

Each is listed in signoff/pending with its reason.

- The model of lock range, lock time and phase noise is not written, so the model agreement row and the stretch phase-noise row have no figure, and the lock search starts from fixed brackets.
- div2_core and div2_bias are not drawn, so no row is met on extracted transistors yet.
- The planted faults secondary_reversed, ibias_switch_missing and quad_source_cut are not built. Block runs show that reversing the secondary moves the pump by only 0 to 11 % at 0 dBm, because the quad's steering saturates, so that fault needs a figure that sees it.
- The crossings of the corners have not been run as a recorded set.
- In wide mode at fast the tank reaches 2.514 V, above the plan's vdd + 0.45 V, and the on bank switch sees 1.993 V from gate to source, 13 mV above 1.98 V. Neither is a row of the specification; both are noted here for the layout and the next issue.

## Run time

CPU seconds of each bench at each corner, from `make cputime` on this 8-core machine (one `signoff sim` of each bench at each corner, user plus system time):

| bench | tt | slow | fast |
|---|---:|---:|---:|
| divide | 53 | 58 | 54 |
| band | 83 | 89 | 80 |
| lock | 551 | 545 | 556 |
| kick (5 samples) | 71 | 70 | 69 |
| sleep | 3 | 3 | 3 |
| noise | 3 | 3 | 3 |

That is 2297 CPU seconds in all, of which the lock search takes 72 %. A whole `.ci/run` on a fresh clone with an empty HOME took 406 s of wall time on this machine: 32 s to install the Python packages, 48 s of pytest and 323 s for the spec check of `signoff run`.

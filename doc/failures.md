# Design failures

Each failure met while building div2, with its cause and the fix. Figures name the run that showed them.

## Circuit

### Reference switch starved at the slow corner
An NMOS series switch between ibias and the reference diode passed only 6 uA of the 50 uA at slow, so every tail leg and the buffer tail ran at a fraction of their current (buffer tail 146 uA, reference 15.8 uA in whole-IP runs at slow). The switch passes a node at 0.78 to 0.93 V with only 1.62 V on its gate. The switch is now a transmission gate.

### Wide tail leg switched at its gate
A switch on the wide leg's gate line, first an NMOS and then a transmission gate, had to pass the 0.93 V mirror voltage and left 1.96 mA of tail 55 ns after en at slow. The wide leg's gate now stays on the mirror line and a switch in its drain selects it, at a cost of 20 mV.

### Replica current spread
The first vg replica was fed by a PMOS mirror of L = 0.15 um, whose current came out at 76, 135 and 224 uA at slow, tt and fast instead of 175 uA. A longer PMOS would have slowed its gate line. The replica is now fed through a poly resistor from vdd, with no PMOS.

### vg settled late
vg charged from below took 25 to 37 ns after en in the first cut, and 12 to 13 ns with a 175 uA replica, against the 10 ns bias-start budget. It also charges the two coupling MIMs and the input-pair gates. In power-down the replica's resistor now holds vg, gp and gn at vdd, and after en the M1 copy discharges them with its full overdrive (gp/gn within 20 mV in 6 to 8 ns at tt, slow and fast). The coupling MIMs went from 0.46 to 0.30 pF a side, which costs 4 % of gate swing.

### Tail at the triode edge at slow
With half of the headroom above vg given to the tail, the tail sat at 0.16 to 0.22 V in wide mode at slow and the legs were at the edge of triode. The replica's drop resistor now takes 0.75 of that headroom (tail 0.27 V in wide mode at slow).

### Quad loss
The first-cut quad (48/0.15, equal pairs) added about 0.68 mS of loss to the tank in wide mode at tt. The pairs are now L = 0.18 um, which halves their output conductance, and the cross pair is 112 um against the diode pair's 96 um, which cancels the balanced quad's net conductance at DC.

### Tank centre moved by the core
The larger quad added about 0.11 pF differential to the tank and moved the centre from 4.85 to 4.39 GHz at the input. The fixed MIM pair went from 9.58 to 8.05 um a side (centre 4.834 GHz in wide mode and 4.855 GHz in low-power mode at tt, code 1).

### Tank switch oxide at the fast corner
With the bank switch's gate on the code pin, an off switch whose nodes ride at vdd plus the tank swing saw 2.39 V from gate to drain at fast. The gates now stay at vdd and the code moves the switch nodes: to vss for an on unit, to vdd for an off unit. With the gate tied straight to vdd, the on switch still reached 2.011 V from gate to source, because the tank couples a 65 mVpp common-mode ripple at twice the output frequency onto the switch nodes. The gate is now fed through 100 kohm so that it follows the ripple (1.993 V). The last 13 mV above 1.98 V is not removed yet.

## Benches

### A trrandom current source is not noise
In ngspice 45 a current source with trrandom holds its first sample for the whole run, so the first seed was a current step. The seed is now a trrandom voltage source driving a 1 S transconductor onto the tank.

### The fifth trrandom argument is a mean
It was first taken for a seed, which injected 1 A. The seed comes from the simulator's seed instead.

### A seed sample on the en edge
A trrandom sample edge that coincides with the en edge stops ngspice with "timestep too small". The samples start 10 ps after en.

### KLU and .noise
.noise fails under KLU, so the fixture selects the sparse solver.

### Seed sized on a biased tank
The kick bench first sized its seed with en high. Under mismatch, one sample's .noise of the biased quad came out as -NaN and the run stopped (kick bench, tt, sample 1). The seed is now sized with en low, on the passive tank, as in every other bench.

### Control vectors lost after reset
The low-start runs of the divide bench read the seed and tone sizes from vectors of the noise run, which the next transient's plot hides. The sizes are now kept as ngspice variables.

### Lock search time
With the first fixed brackets on the specification's edges, a 2 ps step and a 20 ps seed hold, the lock bench took 44 runs and 1529 CPU seconds at tt, because the edges lie far outside the specification's (2.96 to 6.69 GHz in wide mode). The brackets now hold the schematic's tt edges with the tank's corner spread, the step is 5 ps and the seed hold 50 ps: 34 runs and 551 CPU seconds at tt (make cputime), with every edge within 8 MHz of the slower run.

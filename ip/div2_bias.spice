* div2 bias

.subckt div2_bias ibias en mode vg tail btail vdd vss

* enable buffers
xi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xi2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* wide = en and mode
xnap wideb mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnbp wideb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnan wideb mode nx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnbn nx en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xi3p wide wideb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
xi3n wide wideb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* reference diode behind its series switch
* The switch is a transmission gate because an NMOS alone is nearly off at the slow
* corner, where nref sits at 0.93 V with 1.62 V on its gate.
xswn ibias enp nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
xswp ibias enb nref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
* unit leg, 25 uA/um at 50 uA: gm/ID 7.2 and Vdsat 0.19 V at tt, 0.15 V at slow
xref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.580 as=0.580 pd=4.58 ps=4.58
xoff nref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* low-power tail leg, 26 units for 1.3 mA
* A unit gives 44 to 50 uA here because the legs sit at 0.3 to 0.45 V, below the
* reference diode's VDS.
xtl tail nref vss vss sky130_fd_pr__nfet_01v8 w=52 l=0.3 nf=26 ad=7.540 as=8.120 pd=59.54 ps=64.12

* wide tail leg, 32 units for 1.5 mA more
* The leg's gate stays on nref and a drain switch selects it: a gate switch passing
* 0.93 V does not close at the slow corner. The switch drops 20 mV.
xws tail wide tw vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.700 as=10.150 pd=63.48 ps=74.06
xtw tw nref vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=32 ad=9.280 as=9.860 pd=73.28 ps=77.86

* buffer tail leg, 7.5 units for 0.4 mA at 0.9 V
xtb btail nref vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 nf=8 ad=2.175 as=2.719 pd=17.32 ps=21.65

* row-end dummies
xdb1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.580 as=0.580 pd=4.58 ps=4.58
xdb2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.580 as=0.580 pd=4.58 ps=4.58

* vg replica, an M1 copy over a tail-drop resistor
* The tail drop is 0.75 of the headroom left above vg (0.29 V slow, 0.38 V tt, 0.47 V
* fast) and tracks the resistor corner as a ratio. The copy runs at 24 to 46 uA/um,
* near the input pair's 29 uA/um in wide mode.
* With en low the bottom switch opens, no current flows and xru pulls vg, gp and gn
* up to vdd. After en the copy discharges them from above with its full overdrive,
* which settles them faster than charging from below with the 96 to 182 uA branch.
xru vdd vg vss sky130_fd_pr__res_high_po_0p35 l=2.8
xm1r vg vg rt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
xrr rt rb vss sky130_fd_pr__res_high_po_0p35 l=1.8
xrsw rb enp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.900 as=2.900 pd=20.58 ps=20.58
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends div2_bias

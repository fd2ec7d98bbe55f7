* div2 tank

.subckt div2_tank tankp tankn tune1 tune0 vdd vss

* fixed capacitance, 2 x 190 fF in anti-parallel to balance the plates
* sets the centre to 2.425 GHz with code 1 at tt, core and buffer attached
xcfp tankp tankn sky130_fd_pr__cap_mim_m3_1 w=8.05 l=8.05
xcfn tankn tankp sky130_fd_pr__cap_mim_m3_1 w=8.05 l=8.05

* code inverters, minimum size, they drive only the bias resistors
xi0p t0b tune0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n t0b tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p t1b tune1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n t1b tune1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The switch gates stay at vdd and the code moves only the switch nodes: at vss the
* unit is on, at vdd it is off. With the gate at 0 V instead, an off node riding at
* vdd plus the tank swing would put 2.4 V across the gate oxide at the fast corner.
* Each gate is fed through a large resistor so that it follows the common-mode
* ripple that the tank couples onto the switch nodes.
* The bottom plates face the tank to keep the switch nodes light. Each switch has
* equal drain and source areas to keep the two tank sides balanced.

* bank unit 0, 62 fF a side, a 2.8 % step of the centre
* switch 10 um for 76 ohm at slow (760 ohm um), unit Q about 28
* 100 kohm node and gate resistors, off-state loss under 1 % of the tank G
xc0p s0p tankp sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc0n s0n tankn sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xs0 s0p g0 s0n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.18 as=2.18 pd=15.9 ps=15.9
xr0p s0p t0b vss sky130_fd_pr__res_high_po_0p35 l=100
xr0n s0n t0b vss sky130_fd_pr__res_high_po_0p35 l=100
xr0g vdd g0 vss sky130_fd_pr__res_high_po_0p35 l=100

* bank unit 1, twice unit 0
xc1p s1p tankp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xc1n s1n tankn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xs1 s1p g1 s1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5
xr1p s1p t1b vss sky130_fd_pr__res_high_po_0p35 l=100
xr1n s1n t1b vss sky130_fd_pr__res_high_po_0p35 l=100
xr1g vdd g1 vss sky130_fd_pr__res_high_po_0p35 l=100

.ends div2_tank

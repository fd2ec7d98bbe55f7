* div2 bias

.subckt div2_bias ibias en mode vg tail btail vdd vss

* enable buffers
* xi1n is 2 um so that enb holds when ibias falls through xswp at en: at 0.5 um,
* enb went 93 mV below vss at the fast corner. xi2p is 8 um so that enp starts the
* replica early enough for the load of the tank's switch gates on vg.
xi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xi2p enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.160 as=2.320 pd=8.58 ps=17.16
xi2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* wide = en and mode
xnap wideb mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnbp wideb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnan wideb mode nx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xnbn nx en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xi3p wide wideb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.580 as=1.160 pd=4.58 ps=9.16
xi3n wide wideb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* reference diode behind its series switch
* The switch is a transmission gate because an NMOS alone is nearly off at the slow
* corner, where nref sits at 0.93 V with 1.62 V on its gate. The PMOS half carries the
* current there. It sits in a well of its own on ibias, free of body effect, and 16 um
* of it hold the pin at 1.10 V at slow, where 8 um on a vdd well dropped 0.25 V and the
* source's PMOS mirror lost 9 %. L is 0.18 um because the open switch leaked 0.35 uA
* from ibias at fast with 0.15 um. A low-Vt PMOS drops less but leaks 1.1 uA there.
xswn ibias enp nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.580 as=1.160 pd=4.58 ps=9.16
xswp ibias enb nref ibias sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=8 ad=2.900 as=2.320 pd=22.90 ps=18.32
xoff nref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* unit leg, 25 uA/um at 50 uA: gm/ID 7.2 and Vdsat 0.19 V at tt, 0.15 V at slow
* xrd drops 0.4 V, so that the reference sits at 0.49 to 0.52 V, amid the core legs'
* 0.3 to 0.65 V. As a plain diode at 0.86 to 0.93 V it left every core leg 6 to 8 %
* short of its ratio.
xref nrd nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.290 as=0.290 pd=2.29 ps=2.29
xrd nref nrd vss sky130_fd_pr__res_high_po_0p35 l=7.5

* low-power tail leg, 26 units for 1.3 mA
* The extracted row gives 1.16, 1.25 and 1.32 mA at slow, tt and fast, from the bias
* bench's 46, 48 and 49 uA. Written with nf, a leg simulates 3 % stronger at ss and 2 %
* weaker at ff than the same fingers drawn apart, as the extraction has them.
xtl tail nref vss vss sky130_fd_pr__nfet_01v8 w=52 l=0.3 nf=26 ad=7.540 as=7.540 pd=59.54 ps=59.54

* wide tail leg, 32 units for 1.5 mA more
* Extracted, 2.52, 2.74 and 2.90 mA with the low-power leg at slow, tt and fast.
* The leg's gate stays on nref and a drain switch selects it: a gate switch passing
* 0.93 V does not close at the slow corner. The switch drops 20 mV.
* The switch gate is fed through 20 kohm and wide is decoupled, so that the gate
* follows the tail's ripple and wide stays at its rail. Tied to wide, the ripple
* carried wide 24 mV above vdd at the fast corner.
xws tail wideg tw vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.700 as=10.150 pd=63.48 ps=74.06
xrw wide wideg vss sky130_fd_pr__res_high_po_0p35 l=20
xcwide wide vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xtw tw nref vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=32 ad=9.280 as=9.280 pd=73.28 ps=73.28

* buffer tail leg, 8 units for 0.4 mA
* Extracted, 0.38, 0.41 and 0.43 mA at slow, tt and fast. btail sits at 0.67 to 1.12 V,
* above the reference, so the leg runs 3 to 10 % over its ratio.
xtb btail nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=8 ad=2.320 as=2.320 pd=18.32 ps=18.32

* dummies of the mirror row
* The reference shares its drain strip with xdr, whose gate is at vss. The row ends
* and the spare pair beside the reference are tied off.
xdr nrd vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.290 as=0.290 pd=2.29 ps=2.29
xdm vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
xdb1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.580 as=0.290 pd=4.58 ps=2.29
xdb2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.580 as=0.290 pd=4.58 ps=2.29

* vg replica, an M1 copy over a tail-drop resistor
* The tail drop is 0.75 of the headroom left above vg (0.29 V slow, 0.38 V tt, 0.47 V
* fast) and tracks the resistor corner as a ratio. The copy runs at 24 to 46 uA/um,
* near the input pair's 29 uA/um in wide mode.
* With en low the bottom switch opens, no current flows and xru pulls vg, gp and gn
* up to vdd. After en the copy discharges them from above with its full overdrive,
* which settles them faster than charging from below with the 96 to 182 uA branch.
xru vdd vg vss sky130_fd_pr__res_high_po_0p35 l=2.8
xm1r vg vg rt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.580 as=1.160 pd=4.58 ps=9.16
xrr rt rb vss sky130_fd_pr__res_high_po_0p35 l=1.8
xrsw rb enp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.450 as=2.175 pd=11.16 ps=16.74
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends div2_bias

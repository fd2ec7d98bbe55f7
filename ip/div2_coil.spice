* div2 tank coil

* Lumped model, not drawn. Each half is 2.5 nH and the halves couple with k = 0.6,
* as in an interleaved center-tapped spiral, so the differential inductance is
* 2 x 2.5 nH x 1.6 = 8 nH.
* The winding capacitance is the kit's sky130_fd_pr__ind_05_220 (9.92 nH) scaled by
* 8/9.92, with each branch's RC kept: 165 fF and 11.2 ohm across the winding, and
* 180 fF and 6.64 kohm from each end to the substrate. The substrate is node 0,
* because the block has no vss port.
* Driven differentially with ct at ground, the model alone shows 8.42 nH at 1 GHz,
* 11.5 nH and Q = 8.0 at 2.44 GHz (4.17 ohm a half), and self-resonates at 4.38 GHz.
* Driven at p with n grounded and ct open, as the kit's figures are quoted, its Q at
* 2.44 GHz is 7.2.
.subckt div2_coil p n ct

* halves, dots at p and ct
lp p midp 2.5n
ln ct midn 2.5n
kpn lp ln 0.6
rp midp ct 4.17
rn midn n 4.17

* across the winding
cw p wound 165f
rw wound n 11.2

* ends to the substrate
csp p subp 180f
rsp subp 0 6.64k
csn n subn 180f
rsn subn 0 6.64k

.ends div2_coil

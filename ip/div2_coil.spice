* div2 tank coil

* Lumped model, not drawn. Each half is 2.5 nH and the halves couple with k = 0.6,
* typical of an interleaved center-tapped spiral, so the differential inductance is
* 2 x 2.5 nH x 1.6 = 8 nH. The 15.33 ohm in series gives Q = 8 at 2.44 GHz.
.subckt div2_coil p n ct
lp p midp 2.5n
ln ct midn 2.5n
kpn lp ln 0.6
rp midp ct 7.666
rn midn n 7.666
.ends div2_coil

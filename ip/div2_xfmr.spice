* div2 input transformer

* Lumped model, not drawn. The primary is two coupled halves (2.56 nH across p-n,
* about 90 ohm at 4.88 GHz against the 50 ohm source) and the secondary is 5 nH.
* The primary halves couple with k = 0.6. Each half couples to the secondary with
* 0.6 x sqrt(1.6/2) = 0.537, which gives k = 0.6 between the whole primary and the
* secondary (M = 2.15 nH).
* The 5 nH secondary was chosen in block runs of a model without winding capacitance,
* where it gave the most pump at -10 dBm. The 10 to 14 nH that would resonate with
* the quad's source-node capacitance at 4.88 GHz pumped less there, because the
* quad's own conductance damps them, and swung the source nodes by more than 1 V.
*
* Winding capacitance is scaled by inductance from the nearest kit spiral, with each
* branch's RC kept. The substrate is node 0, because the block has no vss port.
* primary, from sky130_fd_pr__ind_03_90 x 1.68: 14 fF and 29.8 ohm across, 90.5 fF
*   and 12.8 ohm from each end to the substrate
* secondary, from sky130_fd_pr__ind_05_125 x 0.864: 89 fF and 10.8 ohm across,
*   308 fF and 4.25 kohm from each end to the substrate
* Each coil alone, driven differentially (primary ct at ground), has Q = 8.0 at
* 4.88 GHz. The primary shows 2.57 nH at 1 GHz and self-resonates at 13.0 GHz, the
* secondary shows 5.08 nH at 1 GHz, 8.5 nH at 4.88 GHz, and self-resonates at 7.54 GHz.
.subckt div2_xfmr p n ct s1 s2

* primary, dots at p and ct
lp1 p mp1 0.8n
rp1 mp1 ct 4.03
lp2 ct mp2 0.8n
rp2 mp2 n 4.03
cpw p pwound 14f
rpw pwound n 29.8
cps1 p psub1 90.5f
rps1 psub1 0 12.8
cps2 n psub2 90.5f
rps2 psub2 0 12.8

* secondary, dot at s2
* With p rising, s2 (srcn) rises and s1 (srcp) falls, which is the way the input pair
* steers, so the two injections add.
ls s2 ms 5n
rs ms s1 6.48
csw s1 swound 89f
rsw swound s2 10.8
css1 s1 ssub1 308f
rss1 ssub1 0 4.25k
css2 s2 ssub2 308f
rss2 ssub2 0 4.25k

* coupling
kpp lp1 lp2 0.6
kps1 lp1 ls 0.537
kps2 lp2 ls 0.537

.ends div2_xfmr

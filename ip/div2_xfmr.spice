* div2 input transformer

* Lumped model, not drawn. The primary is two coupled halves (2.56 nH across p-n,
* 78 ohm at 4.88 GHz against the 50 ohm source), the secondary 5 nH, k = 0.6
* between every pair of coils, and each coil has the series R for Q = 8 at 4.88 GHz.
* The 5 nH secondary gives the most pump at -10 dBm. With the loaded primary it
* resonates with the quad's source-node capacitance near 8 GHz. The 10 to 14 nH that
* would bring that resonance down to 4.88 GHz pump less, because the quad's own
* conductance damps it, and they swing the source nodes by more than 1 V.

.subckt div2_xfmr p n ct s1 s2

* primary, dots at p and ct
lp1 p mp1 0.8n
rp1 mp1 ct 4.9
lp2 ct mp2 0.8n
rp2 mp2 n 4.9

* secondary, dot at s2
* With p rising, s2 (srcn) rises and s1 (srcp) falls, which is the way the input pair
* steers, so the two injections add.
ls s2 ms 5n
rs ms s1 19.2

kpp lp1 lp2 0.6
kps1 lp1 ls 0.6
kps2 lp2 ls 0.6

.ends div2_xfmr

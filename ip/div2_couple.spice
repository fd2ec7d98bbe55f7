* div2 input coupling

.subckt div2_couple rfp rfn gp gn vg vss

* coupling, 0.3 pF a side
* 4 % less gate swing than 0.46 pF, and vg has 0.33 pF less to charge after en
xcp rfp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcn rfn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate bias from vg, 1.76 kohm at tt
* At ff, 1.98 V, 85 C with high R and C, 3.4 kohm left gp and gn settling 12.0 ns
* after en, and 2.2 kohm 10.3 ns in a mismatch sample; 1.76 kohm gives 8.8 ns
* (9.2 ns with mismatch). Beside the 109 ohm of a coupling MIM at 4.88 GHz it
* still shunts little: the band's least swing moved by under 1 mV.
xrp vg gp vss sky130_fd_pr__res_high_po_0p35 l=0.8
xrn vg gn vss sky130_fd_pr__res_high_po_0p35 l=0.8

.ends div2_couple

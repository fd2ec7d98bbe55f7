* div2 input coupling

.subckt div2_couple rfp rfn gp gn vg vss

* coupling, 0.3 pF a side
* 4 % less gate swing than 0.46 pF, and vg has 0.33 pF less to charge after en
xcp rfp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcn rfn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate bias from vg, 3.4 kohm for 1.1 ns settling against the coupling
xrp vg gp vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrn vg gn vss sky130_fd_pr__res_high_po_0p35 l=2.5

.ends div2_couple

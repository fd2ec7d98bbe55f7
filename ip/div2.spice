* div2 top level

.include div2_core.spice
.include div2_bias.spice
.include div2_couple.spice
.include div2_tank.spice
.include div2_buf.spice
.include div2_coil.spice
.include div2_xfmr.spice

.subckt div2 rfp rfn outp outn ibias en mode tune1 tune0 vdd vss

* blocks
xcore tankp tankn srcp srcn gp gn tail vss div2_core
xbias ibias en mode vg tail btail vdd vss div2_bias
xcouple rfp_i rfn_i gp gn vg vss div2_couple
xtank tankp tankn tune1 tune0 vg vdd vss div2_tank
xbuf tankp tankn outp outn btail vdd vss div2_buf

* lumped coils, not drawn
xcoil coilp coiln vdd div2_coil
xxfmr rfp_x rfn_x vss srcp srcn div2_xfmr

* wires of div2_couple
cw_rfp rfp_i vss 10f
cw_rfn rfn_i vss 10f

* wires of div2_buf
cw_outp outp vss 15f
cw_outn outn vss 15f

* vg routing from div2_bias to the tank's switch gates
cw_vgtank vg vss 10f

* routing to the coils and the input pins
rw_coilp tankp coilp 0.5
rw_coiln tankn coiln 0.5
cw_coilp coilp vss 20f
cw_coiln coiln vss 20f
rw_rfp rfp rfp_x 0.5
rw_rfn rfn rfn_x 0.5
cw_rfpx rfp_x vss 20f
cw_rfnx rfn_x vss 20f
rw_rfpi rfp_x rfp_i 1
rw_rfni rfn_x rfn_i 1

.ends div2

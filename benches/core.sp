div2 core tank capacitance bench
.include ip/div2_core.spice

* low-power tail from a mirror leg like the bias block's (26 units)
* The reference is 60.4 uA rather than 50 uA because the leg sits at 0.23 V, well
* below the diode's VDS. It gives 1.30 mA at tt.
iref vdd nref 60.4u
xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.580 as=0.580 pd=4.58 ps=4.58
xtail tail nref 0 0 sky130_fd_pr__nfet_01v8 w=52 l=0.3 nf=26 ad=7.540 as=8.120 pd=59.54 ps=64.12

* supply, tank nodes driven in antiphase around vdd, input gates at their bias
vsup vdd 0 {vdd}
vtp tankp 0 dc {vdd} ac 0.5
vtn tankn 0 dc {vdd} ac 0.5 180
vgp gp 0 1.05
vgn gn 0 1.05

xdut tankp tankn srcp srcn gp gn tail 0 div2_core

.control
set num_threads=1
save i(vtp) i(vtn)
ac lin 1 2.44g 2.44g

* print each tank node's capacitance in fF and the difference between them
let omega = 2 * pi * 2.44e9
let cp = imag(-i(vtp) / 0.5) / omega
let cn = imag(i(vtn) / 0.5) / omega
let c_tank_ff = 1e15 * (cp + cn) / 2
let skew_pct = 100 * (cp - cn) / (cp + cn)
echo c_tank_ff = $&c_tank_ff
echo tank_skew_pct = $&skew_pct

* check the tail current
op
let tail_ma = 1e3 * @m.xtail.msky130_fd_pr__nfet_01v8[id]
echo tail_ma = $&tail_ma
.endc
.end

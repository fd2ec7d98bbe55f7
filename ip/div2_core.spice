* div2 core

.subckt div2_core tankp tankn srcp srcn gp gn tail vss

* input pair
* 13.5 uA/um at 0.65 mA (low power), gm/ID 12 and Vdsat 0.1 V from the tt table.
* At 29 uA/um in wide mode it still stays 0.3 V out of triode at the slow corner.
xm1 srcp gp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.960 as=8.700 pd=50.32 ps=62.90
xm2 srcn gn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.960 as=8.700 pd=50.32 ps=62.90

* cross pair on srcp
* 3 uA/um at 0.33 mA, gm/ID 19 at tt, between the L 0.15 and L 0.3 tables.
* L 0.18 halves the drain conductance of L 0.15 and pumps 10 % more per mA.
* 112 um against the diode pair's 96 um trims the balanced quad's DC loss from
* 0.19 to 0.10 mS at tt
xm3 tankp tankn srcp vss sky130_fd_pr__nfet_01v8 w=112 l=0.18 nf=16 ad=16.240 as=18.270 pd=116.64 ps=131.22
xm4 tankn tankp srcp vss sky130_fd_pr__nfet_01v8 w=112 l=0.18 nf=16 ad=16.240 as=18.270 pd=116.64 ps=131.22

* diode pair on srcn
xm5 tankp tankp srcn vss sky130_fd_pr__nfet_01v8 w=96 l=0.18 nf=16 ad=13.920 as=15.660 pd=100.64 ps=113.22
xm6 tankn tankn srcn vss sky130_fd_pr__nfet_01v8 w=96 l=0.18 nf=16 ad=13.920 as=15.660 pd=100.64 ps=113.22

* row-end dummies
xdq1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.030 as=2.030 pd=14.58 ps=14.58
xdq2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.030 as=2.030 pd=14.58 ps=14.58
xdi1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xdi2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58

.ends div2_core

* div2 output buffer

.subckt div2_buf inp inn outp outn btail vdd vss

* pair, gm/ID 11.6 at 0.2 mA a side, 16 uA/um from the tt table
* switches nearly fully from 0.5 Vpp on the tank and loads the tank with 9 fF differential
xb1 outn inp btail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.2 ps=19.7
xb2 outp inn btail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.2 ps=19.7

* loads, 600 ohm for a 0.12 V drop at 0.2 mA
xrlp vdd outp vss sky130_fd_pr__res_high_po_2p85 l=4
xrln vdd outn vss sky130_fd_pr__res_high_po_2p85 l=4

.ends div2_buf

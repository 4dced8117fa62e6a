.subckt sense_amp BL BLB SAE Q VDD VSS
* TAIL
XT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54

* INPUT PAIR
* Four long fingers a side, in two rows crossed for a common centroid in both directions. The
* pair's channel charge is drawn from VDD on every read and was most of the column's read energy
* at w=2.0, so the area is the least that keeps the offset sigma well under 8 mV.
XI1A X1 BL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.338 as=0.338 pd=3.04 ps=3.04
XI1B X1 BL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.338 as=0.338 pd=3.04 ps=3.04
XI1C X1 BL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.338 as=0.338 pd=3.04 ps=3.04
XI1D X1 BL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.338 as=0.338 pd=3.04 ps=3.04
XI2A X2 BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.338 as=0.338 pd=3.04 ps=3.04
XI2B X2 BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.338 as=0.338 pd=3.04 ps=3.04
XI2C X2 BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.338 as=0.338 pd=3.04 ps=3.04
XI2D X2 BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.338 as=0.338 pd=3.04 ps=3.04

* DUMMIES
* One at each end of both rows of the common-centroid pair, off and on TAIL, so the outer
* fingers see the same diffusion and poly around them as the inner ones
XDUM1 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.18 ad=0.338 as=0.338 pd=3.04 ps=3.04
XDUM2 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.18 ad=0.338 as=0.338 pd=3.04 ps=3.04
XDUM3 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.18 ad=0.338 as=0.338 pd=3.04 ps=3.04
XDUM4 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.18 ad=0.338 as=0.338 pd=3.04 ps=3.04

* LATCH
* The latch NMOS turn on in weak inversion and carry most of the offset, hence l=0.3, and
* w=3.0, which took the drawn slice's offset sigma from 9.7 to 5.6 mV.
XN1 OUT1 OUT2 X1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.81 as=0.81 pd=6.54 ps=6.54
XN2 OUT2 OUT1 X2 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.81 as=0.81 pd=6.54 ps=6.54
XP1 OUT1 OUT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XP2 OUT2 OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* RESET
* X1 and X2 carry the input drains, so their reset devices are wider to clear them within 1 ns at ss.
XR1 OUT1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XR2 OUT2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XR3 X1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XR4 X2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* OUTPUT INVERTERS
* Equal loads on OUT1 and OUT2 whatever Q holds, so the latch state adds no offset.
XPS SET OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNS SET OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XPC CLR OUT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNC CLR OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* OUTPUT LATCH
* NOR set-reset latch. SET and CLR both low while SAE is low, so Q holds between reads.
* The latch is skewed to power up with Q high. A symmetric latch starts at its metastable
* point in the operating point and resolves on the first disturbance, which moved Q in a write.
* XNQ2 and XPB2 are long so that QB has gate capacitance to VSS and Q to VDD. On a slow supply
* ramp the latch decides between 0.2 and 0.6 V, where node capacitance outweighs drive.
XPQ1 PQ CLR VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XPQ2 Q QB PQ VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XNQ1 Q CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNQ2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
XPB1 PB SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XPB2 QB Q PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
XNB1 QB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNB2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
.ends

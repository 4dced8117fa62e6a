* achquad read static noise margin, one word of 16 cells reading

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* WORD LINE
XBWL VDD VSS VSS VDD VDD WL sky130_fd_sc_hd__buf_2

* ONE WORD
* All 16 cells read with their bitlines clamped at VDD, so every finger carries a
* read current. The footer fingers and clamps match those of cell_quad.
X0 VDD VDD WL VG VDD VDD VDD VSS bitcell
X1 VDD VDD WL VG VDD VDD VDD VSS bitcell
X2 VDD VDD WL VG VDD VDD VDD VSS bitcell
X3 VDD VDD WL VG VDD VDD VDD VSS bitcell
X4 VDD VDD WL VG VDD VDD VDD VSS bitcell
X5 VDD VDD WL VG VDD VDD VDD VSS bitcell
X6 VDD VDD WL VG VDD VDD VDD VSS bitcell
X7 VDD VDD WL VG VDD VDD VDD VSS bitcell
X8 VDD VDD WL VG VDD VDD VDD VSS bitcell
X9 VDD VDD WL VG VDD VDD VDD VSS bitcell
X10 VDD VDD WL VG VDD VDD VDD VSS bitcell
X11 VDD VDD WL VG VDD VDD VDD VSS bitcell
X12 VDD VDD WL VG VDD VDD VDD VSS bitcell
X13 VDD VDD WL VG VDD VDD VDD VSS bitcell
X14 VDD VDD WL VG VDD VDD VDD VSS bitcell
X15 VDD VDD WL VG VDD VDD VDD VSS bitcell
XF0 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF1 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF2 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF3 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF4 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF5 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF6 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF7 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF8 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF9 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF10 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF11 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF12 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF13 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF14 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF15 VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XC0 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC1 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC2 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC3 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC4 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC5 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC6 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC7 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC8 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC9 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC10 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC11 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC12 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC13 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC14 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC15 VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
CVG VG VSS 16f          $ 80 um of VG

* STORED DATA
* X0 is the cell under test, and the others hold the same value
.nodeset v(x0.a)=0 v(x0.b)={vdd} v(x0.c)=0 v(x0.d)={vdd} v(x1.a)=0 v(x1.b)={vdd} v(x1.c)=0 v(x1.d)={vdd}
.nodeset v(x2.a)=0 v(x2.b)={vdd} v(x2.c)=0 v(x2.d)={vdd} v(x3.a)=0 v(x3.b)={vdd} v(x3.c)=0 v(x3.d)={vdd}
.nodeset v(x4.a)=0 v(x4.b)={vdd} v(x4.c)=0 v(x4.d)={vdd} v(x5.a)=0 v(x5.b)={vdd} v(x5.c)=0 v(x5.d)={vdd}
.nodeset v(x6.a)=0 v(x6.b)={vdd} v(x6.c)=0 v(x6.d)={vdd} v(x7.a)=0 v(x7.b)={vdd} v(x7.c)=0 v(x7.d)={vdd}
.nodeset v(x8.a)=0 v(x8.b)={vdd} v(x8.c)=0 v(x8.d)={vdd} v(x9.a)=0 v(x9.b)={vdd} v(x9.c)=0 v(x9.d)={vdd}
.nodeset v(x10.a)=0 v(x10.b)={vdd} v(x10.c)=0 v(x10.d)={vdd} v(x11.a)=0 v(x11.b)={vdd} v(x11.c)=0 v(x11.d)={vdd}
.nodeset v(x12.a)=0 v(x12.b)={vdd} v(x12.c)=0 v(x12.d)={vdd} v(x13.a)=0 v(x13.b)={vdd} v(x13.c)=0 v(x13.d)={vdd}
.nodeset v(x14.a)=0 v(x14.b)={vdd} v(x14.c)=0 v(x14.d)={vdd} v(x15.a)=0 v(x15.b)={vdd} v(x15.c)=0 v(x15.d)={vdd}

* LOOP BREAK
* The forcing resistors are switched between 1 ohm and 1 Tohm by alter, so both sweeps
* see the same mismatch draw of the cell under test.
VFORCE FORCE 0 0
RFA FORCE x0.a 1e12
RFB FORCE x0.b 1e12

.csparam sweep_top={vdd}
.save v(x0.a) v(x0.b) v(vg)

* SWEEPS
* ngspice in HSPICE mode solves every point of a dc sweep from scratch, so each point costs a
* whole operating point. Each curve is swept at 20 mV, then again at 5 mV over 300 mV around
* its trip, where a coarse step would move the margin by up to 3 mV at the cold corners. The
* fine points are appended to the same file, and seevinck.py sorts them in.
.control
set wr_singlescale
op
let vg_read = v(vg)*1000
echo vg_read_mv = $&vg_read

alter RFA = 1
dc VFORCE 0 $&sweep_top 20m
wrdata snm_b_of_a.txt v(x0.b)
let high = mean(v(x0.b) gt sweep_top/2) * length(v(x0.b))
let lo = max(high - 8, 0) * 20m
let hi = min(lo + 0.3, sweep_top)
set appendwrite
dc VFORCE $&lo $&hi 5m
wrdata snm_b_of_a.txt v(x0.b)
unset appendwrite

alter RFA = 1e12
alter RFB = 1
dc VFORCE 0 $&sweep_top 20m
wrdata snm_a_of_b.txt v(x0.a)
let high = mean(v(x0.a) gt sweep_top/2) * length(v(x0.a))
let lo = max(high - 8, 0) * 20m
let hi = min(lo + 0.3, sweep_top)
set appendwrite
dc VFORCE $&lo $&hi 5m
wrdata snm_a_of_b.txt v(x0.a)
.endc

.end

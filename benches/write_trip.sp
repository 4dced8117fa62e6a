* achquad write trip: 0 written over a stored 1

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* DRIVE
VWLIN WLIN 0 PWL(0 0 2n 0 2.05n {vdd} 5.55n {vdd} 5.6n 0)
VBLIN BLIN 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
XBWL WLIN VSS VSS VDD VDD WL sky130_fd_sc_hd__buf_2
XBBL BLIN VSS VSS VDD VDD BL sky130_fd_sc_hd__buf_2
XBBLB VDD VSS VSS VDD VDD BLB sky130_fd_sc_hd__buf_2

* CELL WITH ITS FOOTER FINGER AND CLAMP
X1 BL BLB WL VG VDD VSS bitcell
XF VG WL VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.16 ad=2.16 as=2.16 pd=16.54 ps=16.54
XC VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* LOADS
CBL BL VSS 11f          $ 55 um of bitline
CBLB BLB VSS 11f
CWL WL VSS 16f          $ 80 um of word line
CVG VG VSS 1f           $ this column's share of VG

* STORED 1
.ic v(x1.a)={vdd} v(x1.c)={vdd} v(x1.b)=0 v(x1.d)=0 v(vg)=0

.save v(wl) v(x1.a) v(x1.b) v(x1.c) v(x1.d)
.tran 2p 7.8n

* CROSSINGS
.meas tran t_wl when v(wl)={vdd/2} rise=1
.meas tran t_a when v(x1.a)={vdd/2} fall=1
.meas tran t_b when v(x1.b)={vdd/2} rise=1
.meas tran t_c when v(x1.c)={vdd/2} fall=1
.meas tran t_d when v(x1.d)={vdd/2} rise=1
.meas tran t_wl_off when v(wl)={vdd/2} fall=1

* STATE AFTER THE WORD LINE FALLS
* the word line falls through 50% near 5.75 ns, so 7.75 ns is 2 ns later
.meas tran c_final find v(x1.c) at=7.75n
.meas tran d_final find v(x1.d) at=7.75n

* FIGURES
.meas tran write_ns param='(max(max(t_a, t_b), max(t_c, t_d)) - t_wl)*1e9'
.meas tran c_after_mv param='c_final*1e3'
.meas tran d_after_mv param='d_final*1e3'
.meas tran split_mv param='(d_final - c_final)*1e3'

.end

* achquad write trip: 0 written over a stored 1, in a column with its write driver
.include ../cells/cell_quad.spice
.include ../cells/quad_wires.spice
.include ../cells/column_slice.spice

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* DRIVE
* Precharge ends before the word line rises and WEP follows it by 0.1 ns, as in the macro.
VPRE PREIN 0 PWL(0 0 1.5n 0 1.55n {vdd})
VWLIN WLIN 0 PWL(0 0 2n 0 2.05n {vdd} 5.55n {vdd} 5.6n 0)
VWEP WEPIN 0 PWL(0 0 2.1n 0 2.15n {vdd} 5.95n {vdd} 6.0n 0)
XBPRE PREIN VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_2
XBWL WLIN VSS VSS VDD VDD WL sky130_fd_sc_hd__buf_2
XBWEP WEPIN VSS VSS VDD VDD WEP sky130_fd_sc_hd__buf_2

* WRITE ASSIST STROBE
* Rises with WEP and falls 2.9 ns later, about the strobe that control gives at this bench's
* corner, so the write must be complete before the inner supply returns.
VWAS WASIN 0 PWL(0 0 2.1n 0 2.15n {vdd} 5.0n {vdd} 5.05n 0)
XBWAS WASIN VSS VSS VDD VDD WAS sky130_fd_sc_hd__buf_2

* COLUMN
* Word 0 of the drawn slice is written. The other 15 words hold alternating data on the same
* inner supplies.
XS BL BLB VDDC VDDD WL VSS VSS VSS VG0 VG1 VG2 VG3 PRE_N WEP WAS VSS VSS Q VDD VSS column_slice
XQ1 BL BLB VSS VSS VSS VSS VG4 VG5 VG6 VG7 VDDC VDDD VDD VSS cell_quad
XQ2 BL BLB VSS VSS VSS VSS VG8 VG9 VG10 VG11 VDDC VDDD VDD VSS cell_quad
XQ3 BL BLB VSS VSS VSS VSS VG12 VG13 VG14 VG15 VDDC VDDD VDD VSS cell_quad
XW1 BL BLB VDDC VDDD VSS VSS VSS VSS VG4 VG5 VG6 VG7 VSS quad_wires
XW2 BL BLB VDDC VDDD VSS VSS VSS VSS VG8 VG9 VG10 VG11 VSS quad_wires
XW3 BL BLB VDDC VDDD VSS VSS VSS VSS VG12 VG13 VG14 VG15 VSS quad_wires

* LOADS
* The other 15 columns on the word line: 7.7 fF each, 2.78 fF of wire in the cell tile and the
* gates of two access devices and a footer finger
CWL WL VSS 115f

* STORED DATA
* High nodes only, so the low nodes and VG settle in the operating point
.ic v(xs.xquad.x0.a)={vdd} v(xs.xquad.x0.c)={vdd}
.ic v(xs.xquad.x1.b)={vdd} v(xs.xquad.x1.d)={vdd} v(xs.xquad.x2.a)={vdd} v(xs.xquad.x2.c)={vdd} v(xs.xquad.x3.b)={vdd} v(xs.xquad.x3.d)={vdd}
.ic v(xq1.x0.a)={vdd} v(xq1.x0.c)={vdd} v(xq1.x1.b)={vdd} v(xq1.x1.d)={vdd} v(xq1.x2.a)={vdd} v(xq1.x2.c)={vdd} v(xq1.x3.b)={vdd} v(xq1.x3.d)={vdd}
.ic v(xq2.x0.a)={vdd} v(xq2.x0.c)={vdd} v(xq2.x1.b)={vdd} v(xq2.x1.d)={vdd} v(xq2.x2.a)={vdd} v(xq2.x2.c)={vdd} v(xq2.x3.b)={vdd} v(xq2.x3.d)={vdd}
.ic v(xq3.x0.a)={vdd} v(xq3.x0.c)={vdd} v(xq3.x1.b)={vdd} v(xq3.x1.d)={vdd} v(xq3.x2.a)={vdd} v(xq3.x2.c)={vdd} v(xq3.x3.b)={vdd} v(xq3.x3.d)={vdd}

.save v(wl) v(vddc) v(xs.xquad.x0.a) v(xs.xquad.x0.b) v(xs.xquad.x0.c) v(xs.xquad.x0.d)
.save v(xs.xquad.x1.a) v(xs.xquad.x1.b) v(xs.xquad.x2.a) v(xs.xquad.x2.b) v(xs.xquad.x3.a) v(xs.xquad.x3.b)
.save v(xq1.x0.a) v(xq1.x0.b) v(xq1.x1.a) v(xq1.x1.b) v(xq1.x2.a) v(xq1.x2.b) v(xq1.x3.a) v(xq1.x3.b)
.save v(xq2.x0.a) v(xq2.x0.b) v(xq2.x1.a) v(xq2.x1.b) v(xq2.x2.a) v(xq2.x2.b) v(xq2.x3.a) v(xq2.x3.b)
.save v(xq3.x0.a) v(xq3.x0.b) v(xq3.x1.a) v(xq3.x1.b) v(xq3.x2.a) v(xq3.x2.b) v(xq3.x3.a) v(xq3.x3.b)
.tran 2p 8.2n

* CROSSINGS
.meas tran t_wl when v(wl)={vdd/2} rise=1
.meas tran t_a when v(xs.xquad.x0.a)={vdd/2} fall=1
.meas tran t_b when v(xs.xquad.x0.b)={vdd/2} rise=1
.meas tran t_c when v(xs.xquad.x0.c)={vdd/2} fall=1
.meas tran t_d when v(xs.xquad.x0.d)={vdd/2} rise=1
.meas tran vddc_low min v(vddc) from=2n to=6n

* STATE AFTER THE WRITE
* The word line falls through 50% near 5.75 ns and WEP near 6.1 ns, so 8.1 ns is 2 ns after WEP.
.meas tran c_final find v(xs.xquad.x0.c) at=8.1n
.meas tran d_final find v(xs.xquad.x0.d) at=8.1n

* WORDS NOT WRITTEN
* A - B of each, with its sign set by the stored value
.meas tran k1 find par('v(xs.xquad.x1.b) - v(xs.xquad.x1.a)') at=8.1n
.meas tran k2 find par('v(xs.xquad.x2.a) - v(xs.xquad.x2.b)') at=8.1n
.meas tran k3 find par('v(xs.xquad.x3.b) - v(xs.xquad.x3.a)') at=8.1n
.meas tran k4 find par('v(xq1.x0.a) - v(xq1.x0.b)') at=8.1n
.meas tran k5 find par('v(xq1.x1.b) - v(xq1.x1.a)') at=8.1n
.meas tran k6 find par('v(xq1.x2.a) - v(xq1.x2.b)') at=8.1n
.meas tran k7 find par('v(xq1.x3.b) - v(xq1.x3.a)') at=8.1n
.meas tran k8 find par('v(xq2.x0.a) - v(xq2.x0.b)') at=8.1n
.meas tran k9 find par('v(xq2.x1.b) - v(xq2.x1.a)') at=8.1n
.meas tran k10 find par('v(xq2.x2.a) - v(xq2.x2.b)') at=8.1n
.meas tran k11 find par('v(xq2.x3.b) - v(xq2.x3.a)') at=8.1n
.meas tran k12 find par('v(xq3.x0.a) - v(xq3.x0.b)') at=8.1n
.meas tran k13 find par('v(xq3.x1.b) - v(xq3.x1.a)') at=8.1n
.meas tran k14 find par('v(xq3.x2.a) - v(xq3.x2.b)') at=8.1n
.meas tran k15 find par('v(xq3.x3.b) - v(xq3.x3.a)') at=8.1n

* FIGURES
.meas tran write_ns param='(max(max(t_a, t_b), max(t_c, t_d)) - t_wl)*1e9'
.meas tran c_after_mv param='c_final*1e3'
.meas tran d_after_mv param='d_final*1e3'
.meas tran split_mv param='(d_final - c_final)*1e3'
.meas tran vddc_low_mv param='vddc_low*1e3'
.meas tran others_kept_mv param='min(min(min(min(k1, k2), min(k3, k4)), min(min(k5, k6), min(k7, k8))), min(min(min(k9, k10), min(k11, k12)), min(min(k13, k14), k15)))*1e3'

.end

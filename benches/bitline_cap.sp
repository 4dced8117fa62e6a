bitline_cap: capacitance of BL and BLB of a whole 16-cell column, near VDD
.include ../cells/bitcell.spice
.include ../cells/cell_quad.spice
.include ../cells/quad_wires.spice
.include ../cells/column_slice.spice

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* CONTROLS
* Precharge on until 2 ns, then off with every word line, WEP, WAS and SAE low
VPRE pres 0 pwl(0 0 2n 0 2.05n {vdd})
XBPRE pres vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_2
VLO lo 0 0
XBLO lo vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* COLUMN
* The drawn slice and the three quads above it, as in cells/column.spice, with the bitlines at the top
XS bl blb vddc vddd low low low low vg0 vg1 vg2 vg3 pre_n low low low low q vdd vss column_slice
XQ1 bl blb low low low low vg4 vg5 vg6 vg7 vddc vddd vdd vss cell_quad
XQ2 bl blb low low low low vg8 vg9 vg10 vg11 vddc vddd vdd vss cell_quad
XQ3 bl blb low low low low vg12 vg13 vg14 vg15 vddc vddd vdd vss cell_quad
XW1 bl blb vddc vddd low low low low vg4 vg5 vg6 vg7 vss quad_wires
XW2 bl blb vddc vddd low low low low vg8 vg9 vg10 vg11 vss quad_wires
XW3 bl blb vddc vddd low low low low vg12 vg13 vg14 vg15 vss quad_wires
CQ q vss 10f

* DISCHARGE
* A constant current out of each bitline from 3 ns. C = I dt / dV between 0.1 V and 0.3 V below VDD.
.param idis = 20u
IBL bl 0 pwl(0 0 3n 0 3.01n {idis})
IBLB blb 0 pwl(0 0 3n 0 3.01n {idis})

.save v(bl) v(blb)
.tran 5p 6n

* MEASURES
.meas tran bl_hi when v(bl)={vdd-0.1} fall=1
.meas tran bl_lo when v(bl)={vdd-0.3} fall=1
.meas tran blb_hi when v(blb)={vdd-0.1} fall=1
.meas tran blb_lo when v(blb)={vdd-0.3} fall=1
.meas tran bl_ff param='idis*(bl_lo - bl_hi)/0.2*1e15'
.meas tran blb_ff param='idis*(blb_lo - blb_hi)/0.2*1e15'
.end

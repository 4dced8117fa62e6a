sa_offset: sense-amplifier offset of one column slice
.include ../cells/cell_quad.spice
.include ../cells/column_slice.spice

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* RAMP
* The difference BL - BLB climbs from -50 mV to +50 mV over 50 SAE cycles (2 mV per cycle),
* about a common mode 50 mV below VDD, which holds about nine sigmas of the spread.
.param cm={vdd-0.05} span=200n
VBL bls 0 pwl(0 {cm-0.025} {span} {cm+0.025})
VBLB blbs 0 pwl(0 {cm+0.025} {span} {cm-0.025})
RBL bls bl 5k
RBLB blbs blb 5k

* CONTROLS
VHI hi 0 {vdd}
VLO lo 0 0
* SAE low 3 ns between decisions, as in a read cycle. With 1 ns the latch still leaned toward its
* last decision, which the rising ramp read as offset (doc/notes/sa-offset-reset-time.md).
VSAE saes 0 pulse(0 {vdd} 1n 50p 50p 0.95n 4n)
XBSAE saes vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
XBPRE hi vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_2
XBLO lo vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* SLICE
XDUT bl blb vddc vddd low low low low vg0 vg1 vg2 vg3 pre_n low low low sae q vdd vss column_slice

* OUTPUT LOAD
XREG low q vss vss vdd vdd qr sky130_fd_sc_hd__dfxtp_1
CQ q vss 10f

.save v(q)
.tran 10p 202n

* MEASURES
* The first cycle resolves at -100 mV and clears Q, so the first rise of Q marks the offset.
* The difference is taken at the SAE edge that set Q.
.meas tran q_set_time when v(q)={vdd/2} rise=1 td=5n
.meas tran offset_mv param='-50 + 0.5e9*(1e-9 + 4e-9*floor((q_set_time-1e-9)/4e-9))'
.end

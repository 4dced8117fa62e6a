sa_offset: sense-amplifier offset of one column slice
.include ../cells/cell_quad.spice
.include ../cells/column_slice.spice

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* RAMP
* The difference BL - BLB climbs from -100 mV to +100 mV over 100 SAE cycles (2 mV per cycle),
* about a common mode 50 mV below VDD. The range holds the drawn slice's systematic offset as
* well as its spread.
.param cm={vdd-0.05} span=200n
VBL bls 0 pwl(0 {cm-0.05} {span} {cm+0.05})
VBLB blbs 0 pwl(0 {cm+0.05} {span} {cm-0.05})
RBL bls bl 5k
RBLB blbs blb 5k

* CONTROLS
VHI hi 0 {vdd}
VLO lo 0 0
VSAE saes 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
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
.meas tran q_set_time when v(q)={vdd/2} rise=1 td=3n
.meas tran offset_mv param='-100 + 1e9*(1e-9 + 2e-9*floor((q_set_time-1e-9)/2e-9))'
.end

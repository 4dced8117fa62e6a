threshold of a 0.42/0.15 nfet and pfet
* corner.spice is written by scripts/dev_deck.py with the corner's models, temperature and vdd
.include corner.spice

VDD vdd 0 {vdd}
VGN gn 0 0.9
VGP gp 0 0.9
XN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
* drains 50 mV from the source, so the threshold is the linear-region one
VDN dn 0 0.05
VDP dp vdd -0.05

.control
op
let vtn_mv = @m.xn.msky130_fd_pr__nfet_01v8[vth]*1000
let vtp_mv = @m.xp.msky130_fd_pr__pfet_01v8[vth]*1000
echo "vtn_mv = $&vtn_mv"
echo "vtp_mv = $&vtp_mv"
.endc
.end

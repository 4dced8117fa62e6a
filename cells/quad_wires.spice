.subckt quad_wires BL BLB VDDC VDDD WL0 WL1 WL2 WL3 VG0 VG1 VG2 VG3 VSS
* WIRE LOADS OF A QUAD NOT DRAWN
* Total wiring capacitance of the drawn slice (Magic, capacitance only), lumped to VSS. The
* bitlines and inner supplies are those of its four cell stages extracted alone, the word lines
* and VG those of the whole slice, whose width the undrawn quads share.
CBL BL VSS 12.7f
CBLB BLB VSS 14.1f
CVDDC VDDC VSS 15.9f
CVDDD VDDD VSS 17.7f
CWL0 WL0 VSS 6.2f
CWL1 WL1 VSS 6.2f
CWL2 WL2 VSS 6.2f
CWL3 WL3 VSS 6.2f
CVG0 VG0 VSS 9.4f
CVG1 VG1 VSS 9.4f
CVG2 VG2 VSS 9.4f
CVG3 VG3 VSS 9.4f
.ends

.subckt quad_wires BL BLB VDDC VDDD WL0 WL1 WL2 WL3 VG0 VG1 VG2 VG3 VSS
* WIRE LOADS OF A QUAD NOT DRAWN
* Four cell tiles of layout/cell_tile.tcl, extracted alone (Magic, capacitance only), each net's
* total lumped to VSS. A word line and VG are those of one tile, the width of one column.
CBL BL VSS 5.46f
CBLB BLB VSS 5.42f
CVDDC VDDC VSS 4.76f
CVDDD VDDD VSS 4.73f
CWL0 WL0 VSS 2.78f
CWL1 WL1 VSS 2.78f
CWL2 WL2 VSS 2.78f
CWL3 WL3 VSS 2.78f
CVG0 VG0 VSS 5.49f
CVG1 VG1 VSS 5.49f
CVG2 VG2 VSS 5.49f
CVG3 VG3 VSS 5.49f
.ends

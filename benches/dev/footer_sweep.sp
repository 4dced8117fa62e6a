* achquad footer finger length sweep, off current against on resistance

* corner.spice is written by the Makefile with the model .lib line, .temp and .param vdd
.include corner.spice
.include $ROOT/cells/bitcell.spice

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* READ CURRENT OF ONE CELL
* stored 0 (A low), bitlines clamped at VDD, VG held at VSS through a 0 V probe
XCELL VDD VDD VDD VGCELL VDD VDD VDD VSS bitcell
VCELL VGCELL 0 0
.nodeset v(xcell.a)=0 v(xcell.b)={vdd} v(xcell.c)=0 v(xcell.d)={vdd}

* FINGERS 1 UM WIDE
* on: gate at VDD, 50 mV across; off: gate at VSS, VDD or 0.25 V across
.param length=0.15
VON DON 0 0.05
VOFF DOFF 0 {vdd}
VOFFLOW DOFFLOW 0 0.25
XON DON VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l={length} ad=0.27 as=0.27 pd=2.54 ps=2.54
XOFF DOFF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l={length} ad=0.27 as=0.27 pd=2.54 ps=2.54
XOFFLOW DOFFLOW VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l={length} ad=0.27 as=0.27 pd=2.54 ps=2.54

* The finger width is the one that holds VG to 100 mV at one cell's read current,
* and the word's off current is that of 16 such fingers at 0.25 V.
.control
op
let iread = i(VCELL)*1e6
let target = 0.1e6/iread
set target = $&target
echo cell_read_ua = $&iread
echo finger_max_ohm = $target
foreach l 0.15 0.16 0.17 0.18 0.2 0.25 0.3 0.35 0.5
  alterparam length = $l
  reset
  op
  let ron = -0.05/i(VON)
  let ioff = -i(VOFF)*1e12
  let iofflow = -i(VOFFLOW)*1e12
  let width = ron/$target
  let word = 16*width*iofflow/1e3
  echo l_um = $l ron_ohm_um = $&ron ioff_vdd_pa_um = $&ioff ioff_250mv_pa_um = $&iofflow width_um = $&width word_off_na = $&word
end
.endc

.end

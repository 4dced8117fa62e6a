made-up bench
.include cells.spice
VDD VDD 0 1.8
XB IN OUT VDD 0 block
.end

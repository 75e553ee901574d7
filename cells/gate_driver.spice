* stub
.subckt gate_driver cmp vbp gate out vss
.ends gate_driver

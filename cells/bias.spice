* stub
.subckt bias vbn vbp out vss
.ends bias

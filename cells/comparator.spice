* stub
.subckt comparator anode out vbn cmp vss
.ends comparator

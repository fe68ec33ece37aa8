.subckt core pgate vss
.ends core
.subckt other pgate vss
.ends other

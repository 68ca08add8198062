* lumped coil, q set at the 450 MHz carrier
.subckt coil a b l=40n q=30
l1 a mid {l}
r1 mid b {2*3.14159265*450e6*l/q}
.ends coil

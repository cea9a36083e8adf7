.subckt coil p n l=300p
* Q = 15 at 24 GHz, and the same R at DC, which is pessimistic for headroom
L1 p x {l}
R1 x n {2*3.14159265358979*24e9*l/15}
.ends coil

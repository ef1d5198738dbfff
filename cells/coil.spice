.subckt coil LP LN
* 2 nh off-core coil, q 10 at 4.2 ghz
lcoil LP lmid 2n
rcoil lmid LN 5.28
.ends coil

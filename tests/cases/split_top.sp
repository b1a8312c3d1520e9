* two buffers in a top, for the loop bench's supply split
.subckt buffer in out vdd vss
Mp out in vdd vdd pmos_lvt nfin=2
Mn out in vss vss nmos_lvt nfin=2
.ends buffer

.subckt hurtleclk in out
+ vdd vss

* stages
Xfirst in mid vdd vss buffer   $ vdd in a comment stays
Xsecond mid
+ out vdd vss buffer
Cw_mid mid vss {cwire*cscale}
Rleak out vdd 1meg
.ends hurtleclk

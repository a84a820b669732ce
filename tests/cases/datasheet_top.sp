.subckt top vdd vss ref
+ en out
xbuf vdd vss ref out buf
.ends

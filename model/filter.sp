* Loop filter with the R, C1 and C2 measured at the corner.
.subckt filter vc zero
r1 vc zero {lpf_r}
c1 zero 0 {lpf_c1}
c2 vc 0 {lpf_c2}
.ends filter

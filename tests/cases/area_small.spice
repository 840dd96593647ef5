* area_small.spice  two blocks for the area estimate's test
.subckt unit a b
xm1  a b b b sky130_fd_pr__nfet_01v8 w=2 l=20 m=4 mult=4
.ends unit
.subckt drawn a b
xc1  a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1  a b unit
.ends drawn
.subckt other a b
xr1  a b b sky130_fd_pr__res_high_po w=0.35 l=100
.ends other
.subckt top a b
xd   a b drawn
xo1  a b other
xo2  a b other
.ends top

pair of cells
.subckt pair in out vdd
Xa in mid vdd amp
Xc mid out vdd core gain=2
.ends pair
Xtop a b vdd pair
V1 vdd 0 1.2
.end

.subckt divider top bottom rtop=1k
r1 top bottom {rtop}
r2 bottom 0 1k
.ends divider

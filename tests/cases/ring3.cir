three-stage transconductor ring with a known return ratio
* each stage inverts with gain gm*r and a pole at 1/(2*pi*r*c)
.param gm=1.5m
g1 n2 0 n1 0 {gm}
r1 n1 0 1k
c1 n1 0 1n
g2 n3 0 n2 0 {gm}
r2 n2 0 1k
c2 n2 0 1n
g3 n1 0 n3 0 {gm}
r3 n3 0 1k
c3 n3 0 1n

* planted slow node, 1 ms time constant, no kit models
v1 in 0 1
r1 in out 1g
c1 out 0 1p
.control
op
echo "point = 0"
print v(out)
.endc
.end

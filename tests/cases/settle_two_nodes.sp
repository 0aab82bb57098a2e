* two planted slow nodes, 1 ms time constant each, no kit models
v1 in 0 1
r1 in first 1g
c1 first 0 1p
r2 in second 1g
c2 second 0 1p
.control
op
echo "point = 0"
print v(first) v(second)
.endc
.end

* a divider solved at three points in two groups of options, no kit models
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
echo "point = 0"
print v(out)
option gmin=1e-13
alter v1 dc = 2
op
echo "point = 1"
print v(out)
alter v1 dc = 3
op
echo "point = 2"
print v(out)
.endc
.end

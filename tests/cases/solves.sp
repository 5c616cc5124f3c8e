* a divider, which solves at once
v1 1 0 1
r1 1 2 1k
r2 2 0 1k
.control
op
echo "v2 = $&v(2)"
.endc
.end

* a current source into a capacitor, which has no operating point
i1 0 1 1
c1 1 0 1n
.control
op
echo "v1 = $&v(1)"
.endc
.end

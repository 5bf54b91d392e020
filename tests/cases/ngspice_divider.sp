resistive divider
v1 a 0 1
r1 a b 3k
r2 b 0 1k
.control
op
let ratio = v(b)
print ratio
.endc
.end

device of an unknown model
v1 a 0 1
m1 a a 0 0 nosuchmodel w=1u l=1u
.control
op
let current = i(v1)
print current
.endc
.end

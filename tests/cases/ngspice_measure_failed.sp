measure out of range
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.control
ac dec 10 1k 1e6
meas ac corner when vdb(b)=-300
print corner
.endc
.end

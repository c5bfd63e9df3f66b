divider case
v1 a 0 1.8
r1 a b 2k
r2 b 0 1k
.control
set num_threads=1
op
let vout = v(b)
print vout
.endc
.end

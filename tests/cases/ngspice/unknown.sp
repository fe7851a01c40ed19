* unknown.sp : a control command that does not exist
v1 a 0 1
r1 a 0 1k
.control
op
nosuchcommand v(a)
.endc
.end

* divider.sp : divider with a subcircuit, both plots written as ASCII
v1 a 0 1
r1 a b 1k
x1 b c half
r5 c 0 1k
.subckt half p q
r3 p n 1k
r4 n q 1k
.ends
.control
set filetype=ascii
op
write divider_op.raw
tran 1u 3u
write divider_tran.raw
.endc
.end

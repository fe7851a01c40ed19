* template.sp : two tokens to fill
v1 a 0 @SUPPLY@
r1 a 0 @LOAD@
.end

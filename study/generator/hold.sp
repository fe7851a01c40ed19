* -----------------------------------------------------------------------------
* hold.sp : bulk hold from power-up and its release by EN
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@HOLD@"

* supplies ramped from 0 V over 1 us, EN raised at 20 us; each bulk carries
* its capacitors and a 1 nA pull away from its rail, so that a hold that
* lets go shows as a bulk that leaves the rail
vdd     vdd     0  pwl(0 0 1u {vdd})
vddbb   vddbb   0  pwl(0 0 1u {vddbb})
vssbb   vssbb   0  pwl(0 0 1u -2.5)
vref    vref    0  pwl(0 0 1u {vdd/2})
ven     en      0  pwl(0 0 20u 0 20.1u {vdd})
cp      bulkp   0  3p
ip      bulkp   0  1n
cn      bulkn   0  3p
in      0       bulkn  1n
xh      en bulkp bulkn vdd 0 vddbb vssbb vref dpref dnref portil_hold

.control
set noaskquit
tran 0.1u 200u 0 0.1u uic
let away = v(bulkp) - v(vdd)
meas tran held_p find away at=19u
meas tran held_n find v(bulkn) at=19u
meas tran release when v(xh.hold)=1.65 fall=1
meas tran free_p find away at=200u
meas tran free_n find v(bulkn) at=200u
echo "held_p held_n release free_p free_n" > @OUTPUT@
echo "$&held_p $&held_n $&release $&free_p $&free_n" >> @OUTPUT@
quit
.endc
.end

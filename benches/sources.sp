* -----------------------------------------------------------------------------
* sources.sp : ideal bench sources of the replica loop benches
* -----------------------------------------------------------------------------

* Supplies, VREF, the load cells' inputs and supplies, the replica feeds of
* 64 x IREF and the amplifier bias of 16 x IREF each. VSSBB comes from the
* bench; EN is each deck's own.
vdd     vdd     0  {vdd}
vss     vss     0  0
vddbb   vddbb   0  {vddbb}
vssbb   vssbb   0  {vssbb}
vref    vref    0  {vdd/2}
va1     a1      0  {vdd/2}
va4     a4      0  {vdd/2}
vpwr1   vdd     vpwr1  0
vpwr4   vdd     vpwr4  0
idp     dp      0  {64*iref}
idn     0       dn {64*iref}
ibp     ibp     0  {16*iref}
ibn     ibn     0  {16*iref}

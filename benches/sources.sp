* -----------------------------------------------------------------------------
* sources.sp : ideal bench sources of the replica loop benches
* -----------------------------------------------------------------------------

* Supplies, VREF, the load cells' inputs and supplies, the replica feeds of
* 64 x IREF, the amplifier bias of 16 x IREF each and the bias selection
* bits. VSSBB comes from the bench; EN is each deck's own.
vdd     vdd     0  {vdd}
vss     vss     0  0
vddbb   vddbb   0  {vddbb}
vssbb   vssbb   0  {vssbb}
vref    vref    0  {vdd/2}
va1     a1      0  {vdd/2}
va4     a4      0  {vdd/2}
vpwr1   vdd     vpwr1  0
vpwr4   vdd     vpwr4  0
ibp     ibp     0  {16*iref}
ibn     ibn     0  {16*iref}
vsp0    sp0     0  {sp0}
vsp1    sp1     0  {sp1}
vsn0    sn0     0  {sn0}
vsn1    sn1     0  {sn1}

* Feeds fall to nothing at the rails, as a copy's does within a few UT of
* its source, so that neither drain is pulled past VSS or VDD while its
* loop cannot take the feed. Past the rail the current turns round, bounded.
bdp     dp      0  i = {64*iref} * tanh(v(dp) / 0.025)
bdn     vdd     dn i = {64*iref} * tanh((v(vdd) - v(dn)) / 0.025)

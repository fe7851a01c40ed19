* -----------------------------------------------------------------------------
* ports.spice : a replica unit instance with its body node left out
* -----------------------------------------------------------------------------

xrep d d 0 unit_n

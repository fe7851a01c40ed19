* -----------------------------------------------------------------------------
* chain.sp : IREF chain alone, first guess of the op bench
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.param iin = @IIN@
.param d0 = @D0@ d1 = @D1@ d2 = @D2@ d3 = @D3@ d4 = @D4@

* DP and DN at VREF, where the settled loops hold them; the bias sinks
* into a source near the amplifiers' VDDBB diodes
vdd     vdd     0  {vdd}
vss     vss     0  0
vref    vref    0  {vdd/2}
vdp     dp      0  {vdd/2}
vdn     dn      0  {vdd/2}
vibp    ibp     0  {vddbb - 0.8}
vibn    ibn     0  {vddbb - 0.8}
iin     0       iin  {iin}
vd0     d0      0  {d0}
vd1     d1      0  {d1}
vd2     d2      0  {d2}
vd3     d3      0  {d3}
vd4     d4      0  {d4}

xd iin iout g d0 d1 d2 d3 d4 vref vdd vss portil_dac
xc iout g vref dp dn ibp ibn pg nf ng vdd vss portil_iref

.nodeset v(iin)={vdd/2} v(iout)={vdd/2} v(nf)={vdd/2}

.control
set noaskquit
op
set filetype = ascii
write @RAW@
quit
.endc
.end

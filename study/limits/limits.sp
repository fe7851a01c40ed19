* -----------------------------------------------------------------------------
* limits.sp : trip points and currents of the two bulk limits
* -----------------------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
@NETLIST@
.param supply = @SUPPLY@
.param iref = @IREF@
.temp @TEMPERATURE@
* The cold rows run the limiters on tens of fA, so abstol sits well below.
.option gmin=1e-15 abstol=1e-17

* bench supplies
vdd     vdd     0  {supply}
vss     vss     0  0
vddbb   vddbb   0  3.3
vssbb   vssbb   0  -2.5

* Each limiter has sources of its own, so that its currents read apart
* from the bias diodes and the switches.
vddp    vddp    0  {supply}
vssp    vssp    0  0
vddbbp  vddbbp  0  3.3
vddn    vddn    0  {supply}
vssn    vssn    0  0
vddbbn  vddbbn  0  3.3
vssbbn  vssbbn  0  -2.5

* amplifier bias diodes at 16 x IREF
xdiodep ibp     ibp    vddbb  vddbb  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
iibp    ibp     0      {16 * iref}
xdioden ibn     ibn    vddbb  vddbb  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
iibn    ibn     0      {16 * iref}

* bulks, each at its first operating point, ramped by the control script
vbulkp  bulkp   0  dc {supply - 0.067} pwl(0 {supply - 0.067} 1 {supply - 0.067})
vbulkn  bulkn   0  dc -0.12 pwl(0 -0.12 1 -0.12)

xp      bulkp   downp  upbp   ibp    vddp   vssp   vddbbp         portil_limit_p
xn      bulkn   downn  upbn   ibn    vddn   vssn   vddbbn vssbbn  portil_limit_n

* series switches of the output stages
xswdp   swdp    downp  vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
vswdp   swdp    0      1
xswup   swup    upbp   vddbb  vddbb  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
vswup   swup    0      2
xswdn   swdn    downn  vssbb  vssbb  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
vswdn   swdn    0      -1.5
xswun   swun    upbn   vddbb  vddbb  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
vswun   swun    0      1

.control
set noaskquit
* OMP_NUM_THREADS=1 alone left a second thread in the transients
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 10

* currents at the two operating points of each bulk, positive into the limiter
reset
dc vbulkp @P_LOW_OP@ @P_HIGH_OP@ @P_OP_STEP@
let bulk = v(bulkp)
let from_vddbb = -i(vddbbp)
let from_vdd = -i(vddp)
let from_vss = -i(vssp)
let from_bulk = -i(vbulkp)
setscale bulk
wrdata @OUTPUT@_p_currents.txt from_vddbb from_vdd from_vss from_bulk

reset
dc vbulkn -1.62 -0.12 1.5
let bulk = v(bulkn)
let from_vddbb = -i(vddbbn)
let from_vdd = -i(vddn)
let from_vss = -i(vssn)
let from_vssbb = -i(vssbbn)
let from_bulk = -i(vbulkn)
setscale bulk
wrdata @OUTPUT@_n_currents.txt from_vddbb from_vdd from_vss from_vssbb from_bulk

* Slow triangles across each band and across the whole range. The rate
* follows IREF, so that the comparators keep up at every row, and each
* limit is crossed once on the way out and once on the way back.
reset
alter @vbulkp[pwl] = [ @P_FORWARD_PWL@ ]
tran @P_FORWARD_STEP@ @P_FORWARD_STOP@ 0 @P_FORWARD_STEP@
let bulk = v(bulkp)
let down = v(downp)
let upb = v(upbp)
wrdata @OUTPUT@_p_forward.txt bulk down upb

reset
alter @vbulkp[pwl] = [ @P_REVERSE_PWL@ ]
tran @P_REVERSE_STEP@ @P_REVERSE_STOP@ 0 @P_REVERSE_STEP@
let bulk = v(bulkp)
let down = v(downp)
let upb = v(upbp)
wrdata @OUTPUT@_p_reverse.txt bulk down upb

reset
alter @vbulkp[pwl] = [ @P_RANGE_PWL@ ]
tran @P_RANGE_STEP@ @P_RANGE_STOP@ 0 @P_RANGE_STEP@
let bulk = v(bulkp)
let down = v(downp)
let upb = v(upbp)
let switch_down = i(vswdp)
let switch_up = -i(vswup)
wrdata @OUTPUT@_p_range.txt bulk down upb switch_down switch_up

reset
alter @vbulkn[pwl] = [ @N_FORWARD_PWL@ ]
tran @N_FORWARD_STEP@ @N_FORWARD_STOP@ 0 @N_FORWARD_STEP@
let bulk = v(bulkn)
let down = v(downn)
let upb = v(upbn)
wrdata @OUTPUT@_n_forward.txt bulk down upb

reset
alter @vbulkn[pwl] = [ @N_REVERSE_PWL@ ]
tran @N_REVERSE_STEP@ @N_REVERSE_STOP@ 0 @N_REVERSE_STEP@
let bulk = v(bulkn)
let down = v(downn)
let upb = v(upbn)
wrdata @OUTPUT@_n_reverse.txt bulk down upb

reset
alter @vbulkn[pwl] = [ @N_RANGE_PWL@ ]
tran @N_RANGE_STEP@ @N_RANGE_STOP@ 0 @N_RANGE_STEP@
let bulk = v(bulkn)
let down = v(downn)
let upb = v(upbn)
let switch_down = i(vswdn)
let switch_up = -i(vswun)
wrdata @OUTPUT@_n_range.txt bulk down upb switch_down switch_up
quit
.endc
.end

* -----------------------------------------------------------------------------
* loop_p.sp : P replica loop gain at tt 27 C
* -----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/extracted/portil_prep.spice
.option gmin=1e-15
.temp 27

* supplies
vdd vdd 0 0.8
vref vref 0 0.4

* replica array, 64 units
xreplica dp vref vdd bulk portil_prep
isink dp 0 6.4n

* amplifier input break, exact check
vsense sense dp dc 0 ac 0
* amplifier, current into output node
gamplifier 0 output sense vref 5n
* bulk capacitor, 1 mohm stands for no zero
rz output capacitor_top 1m
cb capacitor_top 0 3p

* bulk break, voltage and current injection
vinject bulk output dc 0 ac 0
iinject 0 bulk dc 0 ac 0

.nodeset v(bulk)=1.0

.control
set num_threads=1
let target = 5 / (2 * pi * 70u)
set target_value = $&target
echo "RESULT target_crossover $target_value"

* closed loop operating point
op
let unit_gmb = @m.xreplica.x0.msky130_fd_pr__pfet_01v8_hvt[gmbs]
let unit_gds = @m.xreplica.x0.msky130_fd_pr__pfet_01v8_hvt[gds]
let unit_gm = @m.xreplica.x0.msky130_fd_pr__pfet_01v8_hvt[gm]
let unit_id = @m.xreplica.x0.msky130_fd_pr__pfet_01v8_hvt[id]
let unit_ratio = unit_gmb / unit_gds
set unit_gds_keep = $&unit_gds
echo "RESULT op v_dp $&v(dp) v_bulk $&v(bulk) unit_id $&unit_id"
echo "RESULT op unit_gmb $&unit_gmb unit_gds $&unit_gds unit_gm $&unit_gm gmb_over_gds $&unit_ratio"

* case 0 given gm, 1 raised, 2 with zero
set gm_value = 5n
set rz_value = 1m
foreach case 0 1 2

  if $case = 1
    * one linear step, loop gain scales with gm
    alter @vsense[acmag] = 1
    ac lin 1 $target_value $target_value
    let scale = 1 / mag(-v(dp) / v(sense))
    let gm_new = $gm_value * scale
    set gm_value = $&gm_new
    alter @vsense[acmag] = 0
  end
  if $case = 2
    let rz_new = 1 / (2 * pi * $dp_pole_value * 3p)
    set rz_value = $&rz_new
    alter rz resistance = $rz_value
    alter @vsense[acmag] = 1
    ac lin 1 $target_value $target_value
    let scale = 1 / mag(-v(dp) / v(sense))
    let gm_new = $gm_value * scale
    set gm_value = $&gm_new
    alter @vsense[acmag] = 0
  end
  alter gamplifier gain = $gm_value

  * bulk voltage injection
  alter @vinject[acmag] = 1
  ac dec 20 1 10meg
  let loop_voltage = -v(output) / v(bulk)
  let forward = v(dp) / v(bulk)
  * replica bulk capacitance, point 60 is 1 khz
  let bulk_admittance = -i(vinject) / v(bulk)
  let bulk_cap = imag(bulk_admittance[60]) / (2 * pi * frequency[60])
  set bulk_cap_value = $&bulk_cap
  set plot_voltage = $curplot
  alter @vinject[acmag] = 0

  * bulk current injection
  alter @iinject[acmag] = 1
  ac dec 20 1 10meg
  let loop_current = i(vinject) / (1 - i(vinject))
  alter @iinject[acmag] = 0

  * combined bulk loop gain
  let loop_voltage = {$plot_voltage}.loop_voltage
  let forward = {$plot_voltage}.forward
  let loop = (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let forward_db = db(forward)
  let forward_corner = forward_db[0] - 3.0103
  let bulk_to_dp = mag(forward[0])
  meas ac crossover when loop_db = 0
  meas ac phase_cross find loop_phase at = crossover
  meas ac dp_pole when forward_db = forward_corner
  * highest crossover for 60 degrees, same shape
  meas ac limit_60 when loop_phase = -120
  let dp_cap = 64 * $unit_gds_keep / (2 * pi * dp_pole)
  let margin = 180 + phase_cross
  let settle = 5 / (2 * pi * crossover)
  let gain_1hz = loop_db[0]
  let phase_1hz = loop_phase[0]
  let voltage_error_db = db(loop_voltage[0]) - gain_1hz
  if $case = 0
    set dp_pole_value = $&dp_pole
  end
  echo "RESULT case $case gm $gm_value rz $rz_value"
  echo "RESULT case $case bulk_break gain_1hz_db $&gain_1hz phase_1hz $&phase_1hz crossover $&crossover margin $&margin settle_5tau $&settle"
  echo "RESULT case $case crossover_cap_60deg $&limit_60 replica_bulk_cap $bulk_cap_value"
  echo "RESULT case $case dp_pole $&dp_pole dp_cap $&dp_cap bulk_to_dp_ratio $&bulk_to_dp voltage_only_excess_db_1hz $&voltage_error_db"

  * exact break at amplifier input
  alter @vsense[acmag] = 1
  ac dec 20 1 10meg
  let loop = -v(dp) / v(sense)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossover when loop_db = 0
  meas ac phase_cross find loop_phase at = crossover
  let margin = 180 + phase_cross
  let gain_1hz = loop_db[0]
  echo "RESULT case $case input_break gain_1hz_db $&gain_1hz crossover $&crossover margin $&margin"

  * loop gain near dc
  ac lin 1 1n 1n
  let loop = -v(dp) / v(sense)
  let gain_1nhz = db(loop)
  let phase_1nhz = 180 / pi * cph(loop)
  echo "RESULT case $case input_break gain_1nhz_db $&gain_1nhz phase_1nhz $&phase_1nhz"
  alter @vsense[acmag] = 0

end
.endc
.end

* -----------------------------------------------------------------------------
* iref_room.sp : IREF window from body sweeps at tt 27 C
* -----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 27

* supplies
vdd vdd 0 0.8
vmiddle middle 0 0.4

* n unit, drain and gate at middle
vdrain_n drain_n middle 0
vbody_n body_n 0 0
xunit_n drain_n middle 0 body_n sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82

* p unit, body offset above vdd
vdrain_p middle drain_p 0
vbody_p body_p vdd 0
xunit_p drain_p middle vdd body_p sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52

.control
set num_threads=1
let margin = 1.25
let supplies = vector(3)
let supplies[0] = 0.72
let supplies[1] = 0.80
let supplies[2] = 0.88
let common_low = 0
let common_high = 1
let index = 0
while index < 3
  let supply = supplies[index]
  let half = supply / 2
  alter vdd dc = supply
  alter vmiddle dc = half
  * drain current into n drain
  dc vbody_n -1.95 0.3 0.005
  let current_n = -i(vdrain_n)
  let n_min = vecmin(current_n)
  let n_max = vecmax(current_n)
  let n_at_low = current_n[0]
  let n_at_high = current_n[length(current_n) - 1]
  * keep n results across plots
  set keep_n = ( $&n_min $&n_max $&n_at_low $&n_at_high )
  * drain current out of p drain
  dc vbody_p -0.1 1.95 0.005
  let current_p = -i(vdrain_p)
  let p_min = vecmin(current_p)
  let p_max = vecmax(current_p)
  let p_at_low = current_p[length(current_p) - 1]
  let p_at_high = current_p[0]
  let n_min = $keep_n[1]
  let n_max = $keep_n[2]
  let n_at_low = $keep_n[3]
  let n_at_high = $keep_n[4]
  let low = n_min
  if p_min > n_min
    let low = p_min
  end
  let high = n_max
  if p_max < n_max
    let high = p_max
  end
  let fits_100 = (1.25 * low <= 100p) & (100p * 1.25 <= high)
  let fits_60 = (1.25 * low <= 60p) & (60p * 1.25 <= high)
  echo "RESULT vdd $&supply"
  echo "RESULT n_min $&n_min n_max $&n_max n_at_reverse $&n_at_low n_at_forward $&n_at_high"
  echo "RESULT p_min $&p_min p_max $&p_max p_at_reverse $&p_at_low p_at_forward $&p_at_high"
  echo "RESULT window_low $&low window_high $&high"
  let room_100_low = 100p / low
  let room_100_high = high / 100p
  let room_60_low = 60p / low
  let room_60_high = high / 60p
  echo "RESULT fits_100p $&fits_100 fits_60p $&fits_60"
  echo "RESULT room_100p below $&room_100_low above $&room_100_high"
  echo "RESULT room_60p below $&room_60_low above $&room_60_high"
  set keep_window = ( $&low $&high )
  setplot const
  if $keep_window[1] > common_low
    let common_low = $keep_window[1]
  end
  if $keep_window[2] < common_high
    let common_high = $keep_window[2]
  end
  let index = index + 1
end
let iref_low = common_low * margin
let iref_high = common_high / margin
let iref_center = sqrt(common_low * common_high)
let center_room = sqrt(common_high / common_low)
echo "RESULT common_low $&common_low common_high $&common_high"
echo "RESULT iref_range_low $&iref_low iref_range_high $&iref_high iref_center $&iref_center center_room $&center_room"
.endc
.end

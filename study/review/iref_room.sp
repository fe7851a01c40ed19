* -----------------------------------------------------------------------------
* iref_room.sp : IREF window from body sweeps at tt 27 C
* -----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 27

* supplies
vdd vdd 0 0.8
vmid mid 0 0.4

* n unit, drain and gate at mid
vdn dn mid 0
vbn bn 0 0
xn dn mid 0 bn sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82

* p unit, body offset above vdd
vdp mid dp 0
vbp bp vdd 0
xp dp mid vdd bp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52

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
  alter vmid dc = half
  * drain current into n drain
  dc vbn -1.95 0.3 0.005
  let current_n = -i(vdn)
  let n_min = vecmin(current_n)
  let n_max = vecmax(current_n)
  let n_at_low = current_n[0]
  let n_at_high = current_n[length(current_n) - 1]
  * drain current out of p drain
  dc vbp -0.1 1.95 0.005
  let current_p = -i(vdp)
  let p_min = vecmin(current_p)
  let p_max = vecmax(current_p)
  let p_at_low = current_p[length(current_p) - 1]
  let p_at_high = current_p[0]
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
  echo "RESULT fits_100p $&fits_100 fits_60p $&fits_60"
  if low > common_low
    let common_low = low
  end
  if high < common_high
    let common_high = high
  end
  let index = index + 1
end
let iref_low = common_low * margin
let iref_high = common_high / margin
let iref_center = sqrt(common_low * common_high)
echo "RESULT common_low $&common_low common_high $&common_high"
echo "RESULT iref_range_low $&iref_low iref_range_high $&iref_high iref_center $&iref_center"
.endc
.end

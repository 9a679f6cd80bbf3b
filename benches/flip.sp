* CITAR flip bench: one cell read at nominal and at eight supply and temperature extremes
* ==============================================================================
* flip.sp   Response flips over supply and temperature, same instance
* ==============================================================================
* Reads A and B at 1.2 V and 27 C, then at each corner and edge of the
* supply and temperature ranges. Mismatch is drawn once for the run and
* kept across alterparam and reset, which the bench checks on one device.

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* supply and line sources
* ------------------------------------------------------------------------------
VDD   vdd  0  {vdd}
.include $ROOT/tests/cases/flip_lines.spice
.include $ROOT/benches/cell_fixture.spice

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(xdut.q) v(xdut.qb) v(seval) v(pre) v(vdd)

* conditions: nominal first, then the extremes
let supplies = ( 1.2, 1.08, 1.32, 1.08, 1.32, 1.08, 1.32, 1.2, 1.2 )
let temperatures = ( 27, -20, -20, 85, 85, 27, 27, -20, 85 )
let conditions = length(supplies)
let bit_a = vector(conditions)
let bit_b = vector(conditions)
let pre_delay = vector(conditions)
let drawn = vector(conditions)
let response_ok = 1
let k = 0
let supply = 0
let temperature = 0
let half = 0
let t_in = 0
let t_out = 0

while k lt conditions
  let supply = supplies[k]
  let temperature = temperatures[k]
  alterparam vdd = $&supply
  reset
  option temp = $&temperature
  tran 0.1n 400n 0 5n

  let half = supply/2
  meas tran q_a find v(xdut.q) at=149n
  meas tran qb_a find v(xdut.qb) at=149n
  meas tran q_b find v(xdut.q) at=349n
  meas tran qb_b find v(xdut.qb) at=349n
  let bit_a[k] = q_a gt qb_a
  let bit_b[k] = q_b gt qb_b
  if abs(q_a - qb_a) lt 0.8*supply | abs(q_b - qb_b) lt 0.8*supply
    let response_ok = 0
  end

  let t_in = -1
  let t_out = -1
  meas tran t_in when v(seval)=half rise=1 from=100n to=140n
  meas tran t_out when v(pre)=half rise=1 from=100n to=140n
  if t_in lt 0 | t_out lt 0
    echo "flip bench: PRE did not rise at condition $&k"
    quit 1
  end
  let pre_delay[k] = t_out - t_in
  let drawn[k] = @n.xdut.xl0.xmni.nsg13_lv_nmos[delvto]
  let k = k + 1
end

* figures
let flip_a = 0
let flip_b = 0
let k = 1
while k lt conditions
  if bit_a[k] ne bit_a[0]
    let flip_a = 1
  end
  if bit_b[k] ne bit_b[0]
    let flip_b = 1
  end
  let k = k + 1
end
let flipped = (flip_a + flip_b)/2
let mismatch_kept = 1
if vecmax(drawn) ne vecmin(drawn)
  let mismatch_kept = 0
end
let pre_delay_cold_ps = pre_delay[7]*1e12
let pre_delay_hot_ps = pre_delay[8]*1e12
let temperature_effect_ps = pre_delay_hot_ps - pre_delay_cold_ps
let response_a = bit_a[0]
let response_b = bit_b[0]

echo "flipped = $&flipped"
echo "flip_a = $&flip_a"
echo "flip_b = $&flip_b"
echo "response_a = $&response_a"
echo "response_b = $&response_b"
echo "resolved = $&response_ok"
echo "mismatch_kept = $&mismatch_kept"
echo "pre_delay_cold_ps = $&pre_delay_cold_ps"
echo "pre_delay_hot_ps = $&pre_delay_hot_ps"
echo "temperature_effect_ps = $&temperature_effect_ps"
.endc
.end

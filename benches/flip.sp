* CITAR flip bench: one cell read at nominal and at eight supply and temperature extremes
* ==============================================================================
* flip.sp   Response flips over supply and temperature, same instance
* ==============================================================================

* benches/flip.py runs this deck with the cell's netlist, and puts the path of
* one inverter NMOS, found by its nets, in place of PROBE_DEVICE.
* The 1 Tohm shunt holds the stack nodes and VG while they float, which
* otherwise stopped a run with a time step too small (Design failures, section 4).
.option method=gear reltol=1e-4 rshunt=1e12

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
save v(xdut.q) v(xdut.qb) v(pre) v(vdd)

* conditions: nominal first, then the extremes; the last two are at 1.2 V
compose supplies values 1.2 1.08 1.32 1.08 1.32 1.08 1.32 1.2 1.2
compose temperatures values 27 (-20) (-20) 85 85 27 27 (-20) 85
let conditions = length(supplies)
let k = 0
let supply = 0
let temperature = 0
let nominal_a = 0
let nominal_b = 0
let flip_a = 0
let flip_b = 0
let resolved = 1
let drawn_first = 0
let drawn_now = 0
let mismatch_kept = 1
let fall_cold = 0
let fall_hot = 0

while k lt conditions
  let supply = supplies[k]
  let temperature = temperatures[k]
  alterparam vdd = $&supply
  reset
  option temp = $&temperature
  * Ends before the READ phase of B, which no figure uses. The pace source
  * of the line file keeps the steps short through each race, so the maximum
  * step only bounds the quiet phases; with 5 ns steps and no pace source one
  * instance was held balanced through EVALUATE at 1.08 V (Design failures,
  * section 7).
  tran 0.1n 350n 0 20n

  let half = supply/2
  meas tran q_a find v(xdut.q) at=149n
  meas tran qb_a find v(xdut.qb) at=149n
  meas tran q_b find v(xdut.q) at=349n
  meas tran qb_b find v(xdut.qb) at=349n
  let now_a = q_a gt qb_a
  let now_b = q_b gt qb_b
  if abs(q_a - qb_a) lt 0.8*supply
    let resolved = 0
  end
  if abs(q_b - qb_b) lt 0.8*supply
    let resolved = 0
  end

  * common-mode fall of read A, a time set by the devices alone
  let common = (v(xdut.q) + v(xdut.qb))/2
  let level = 0.8*supply
  let t_pre = -1
  let t_common = -1
  meas tran t_pre when v(pre)=half rise=1 from=100n to=140n
  meas tran t_common when common=level fall=1 from=100n to=140n
  if t_pre lt 0 | t_common lt 0
    echo "flip bench: read A did not start at condition $&k"
    quit 1
  end

  let drawn_now = PROBE_DEVICE[delvto]
  if k eq 0
    let nominal_a = now_a
    let nominal_b = now_b
    let drawn_first = drawn_now
  else
    if now_a ne nominal_a
      let flip_a = 1
    end
    if now_b ne nominal_b
      let flip_b = 1
    end
    if drawn_now ne drawn_first
      let mismatch_kept = 0
    end
  end
  if k eq 7
    let fall_cold = t_common - t_pre
  end
  if k eq 8
    let fall_hot = t_common - t_pre
  end
  let k = k + 1
end

* figures
let flipped = (flip_a + flip_b)/2
let fall_cold_ps = fall_cold*1e12
let fall_hot_ps = fall_hot*1e12
let temperature_effect_ps = abs(fall_hot_ps - fall_cold_ps)

echo "flipped = $&flipped"
echo "flip_a = $&flip_a"
echo "flip_b = $&flip_b"
echo "response_a = $&nominal_a"
echo "response_b = $&nominal_b"
echo "resolved = $&resolved"
echo "mismatch_kept = $&mismatch_kept"
echo "fall_cold_ps = $&fall_cold_ps"
echo "fall_hot_ps = $&fall_hot_ps"
echo "temperature_effect_ps = $&temperature_effect_ps"
.endc
.end

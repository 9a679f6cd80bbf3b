* CITAR cell bench: one puf_cell with line drives and column load, eleven read slots
* ==============================================================================
* cell.sp   One cell and its column, reads and history
* ==============================================================================

* Keep reltol at 1e-4. Looser settings held one instance metastable past WL
* and flipped another (Design failures, section 5). The pace source of the
* line file keeps the steps short through each race, where a 5 ns maximum
* step held one instance at a crossing (Design failures, sections 7 and 10),
* so the maximum step of the run only bounds the quiet phases.
.option method=gear reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* supply and line sources
* ------------------------------------------------------------------------------
VDD   vdd  0  {vdd}
.include $ROOT/tests/cases/cell_lines.spice
.include $ROOT/benches/cell_fixture.spice

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(xdut.q) v(xdut.qb) v(pre) v(wl) v(resp) v(vdd)
tran 0.1n 2200n 0 20n

let supply = v(vdd)[0]
let half = supply/2
let split = abs(v(xdut.q) - v(xdut.qb))
let reads = 11
let bit = vector(reads)*0
let read_bit = vector(reads)*0
let decide = vector(reads)*0
let low_rise = vector(reads)*0

* slots: B clean, A, B, A and T1 on another row, B, T1, T0, B after test
* mode, 0x0101, 0x0303; slots 3 and 4 do not read this cell
compose own_slots values 0 1 2 5 6 7 8 9 10
let slot = 0
let k = 0
while slot lt length(own_slots)
  let k = own_slots[slot]
  let t_start = k*200n
  let t_eval = t_start + 100n
  let t_wl = t_start + 150n
  let t_end = t_start + 200n
  let t_before_wl = t_wl - 1n
  let t_capture = t_end - 1n

  meas tran q_now find v(xdut.q) at=$&t_before_wl
  meas tran qb_now find v(xdut.qb) at=$&t_before_wl
  let bit[k] = q_now gt qb_now
  meas tran resp_now find v(resp) at=$&t_capture
  let read_bit[k] = resp_now gt half

  let t_pre = -1
  meas tran t_pre when v(pre)=half rise=1 from=$&t_start to=$&t_wl
  let t_split = -1
  let split_level = 0.8*supply
  meas tran t_split when split=split_level rise=1 from=$&t_eval to=$&t_wl
  if t_pre lt 0 | t_split lt 0
    echo "cell bench: read $&k did not resolve before WL"
    quit 1
  end
  let decide[k] = t_split - t_pre

  let low_before = q_now
  if bit[k]
    let low_before = qb_now
  end
  let t_read_end = t_end - 0.5n
  if bit[k]
    meas tran low_max max v(xdut.qb) from=$&t_wl to=$&t_read_end
  else
    meas tran low_max max v(xdut.q) from=$&t_wl to=$&t_read_end
  end
  let low_rise[k] = low_max - low_before
  let slot = slot + 1
end

* figures
let response_b = bit[0]
let response_a = bit[1]
let history = bit[2] eq bit[0]
let history_rows = bit[5] eq bit[0]
let test_one = bit[6]
let test_zero = bit[7]
let history_test = bit[8] eq bit[0]
let read_ok = 1
let slot = 0
while slot lt length(own_slots)
  let k = own_slots[slot]
  if read_bit[k] ne bit[k]
    let read_ok = 0
  end
  let slot = slot + 1
end
let decide_a_ns = decide[1]*1e9
let decide_b_ns = decide[0]*1e9
let resolve_ns = vecmax(decide)*1e9
let low_node_mv = vecmax(low_rise)*1e3
let low_node_one_branch_mv = low_rise[9]*1e3

echo "response_a = $&response_a"
echo "response_b = $&response_b"
echo "history = $&history"
echo "history_rows = $&history_rows"
echo "history_test = $&history_test"
echo "test_one = $&test_one"
echo "test_zero = $&test_zero"
echo "read_ok = $&read_ok"
echo "decide_a_ns = $&decide_a_ns"
echo "decide_b_ns = $&decide_b_ns"
echo "resolve_ns = $&resolve_ns"
echo "low_node_mv = $&low_node_mv"
echo "low_node_one_branch_mv = $&low_node_one_branch_mv"
.endc
.end

* CITAR waveform bench: one cell reading A and then B, nodes written for a plot
* ==============================================================================
* waveform.sp   One read's waveform for the datasheet
* ==============================================================================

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
save v(xdut.q) v(xdut.qb) v(pre) v(wl) v(bl) v(blb)
tran 0.02n 400n 0 0.5n

* the B read, from its PRECHARGE edge
linearize
wrdata waveform.txt v(pre) v(xdut.q) v(xdut.qb) v(wl) v(bl) v(blb)
meas tran q_b find v(xdut.q) at=349n
meas tran qb_b find v(xdut.qb) at=349n
let split_b = q_b - qb_b
echo "split_b = $&split_b"
.endc
.end

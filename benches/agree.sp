* CITAR agree bench: one sampled cell reads A and B, then a block run on mismatch-free copies
* ==============================================================================
* agree.sp   Transistor responses and drawn values of one instance
* ==============================================================================

* benches/agree.py runs this deck with the cell's netlist. It puts the lines
* that print the drawn values of every model device in place of DRAWN_VALUES,
* and the block run, which loads its own circuit, in place of BLOCK_RUN.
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
save v(xdut.q) v(xdut.qb)

* A is decided at 100 ns and B at 300 ns, each read just before its WL rises.
* The pace source of the line file keeps the steps short through each race,
* so the maximum step only bounds the quiet phases.
tran 0.1n 350n 0 20n
meas tran q_a find v(xdut.q) at=149n
meas tran qb_a find v(xdut.qb) at=149n
meas tran q_b find v(xdut.q) at=349n
meas tran qb_b find v(xdut.qb) at=349n
let response_a_cell = q_a gt qb_a
let response_b_cell = q_b gt qb_b
let split_a_mv = (q_a - qb_a)*1e3
let split_b_mv = (q_b - qb_b)*1e3
echo "response_a_cell = $&response_a_cell"
echo "response_b_cell = $&response_b_cell"
echo "split_a_mv = $&split_a_mv"
echo "split_b_mv = $&split_b_mv"

* drawn values
DRAWN_VALUES

* block run
BLOCK_RUN
quit 0
.endc
.end

* CITAR challenge driver bench: CB across the array and CG to the row gates
* ==============================================================================
* chal_driver.sp   CB and CG edges of one challenge driver
* ==============================================================================
.include $ROOT/spice/wire.spice
.include $ROOT/benches/chal_driver_load.spice

* ------------------------------------------------------------------------------
* supply and inputs
* ------------------------------------------------------------------------------
* CH and CEN are flop outputs of the sequencer, 2 kohm with 0.3 ns edges.
* CEN rises and falls once with CH low (CB edges), then once with CH high
* (CG edges).
VDD   vdd     0  {vdd}
VCH   ch_src  0  PWL(0 0 20n 0 20.3n {vdd})
VCEN  cen_src 0  PWL(0 0 2n 0 2.3n {vdd} 11n {vdd} 11.3n 0 22n 0 22.3n {vdd} 31n {vdd} 31.3n 0)
RCH   ch_src  ch   2k
RCEN  cen_src cen  2k

* CEN gates and wire of the 15 other drivers. The leaf holds its own 13.5 um.
XMCP  vdd  cen  vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=30   $ two 0.30 um PMOS gates a driver
XMCN  0    cen  0    0    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=30   $ two 0.30 um NMOS gates a driver
XLCEN cen  0    cparasitic  C=44f   $ 2.91 fF a driver from the extraction of this leaf

* ------------------------------------------------------------------------------
* driver and lines
* ------------------------------------------------------------------------------
XDUT  ch cen cg cb vdd 0 chal_driver
XCB   cb cb_far vdd 0 cb_line
XCG   cg cg_far vdd 0 cg_line

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(cb_far) v(cg_far) v(vdd)
tran 10p 40n 0 20p

let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply

let cb_r10 = -1
let cb_r90 = -1
let cb_f90 = -1
let cb_f10 = -1
let cg_r10 = -1
let cg_r90 = -1
let cg_f90 = -1
let cg_f10 = -1
meas tran cb_r10 when v(cb_far)=low rise=1 from=2n to=11n
meas tran cb_r90 when v(cb_far)=high rise=1 from=2n to=11n
meas tran cb_f90 when v(cb_far)=high fall=1 from=11n to=20n
meas tran cb_f10 when v(cb_far)=low fall=1 from=11n to=20n
meas tran cg_r10 when v(cg_far)=low rise=1 from=22n to=31n
meas tran cg_r90 when v(cg_far)=high rise=1 from=22n to=31n
meas tran cg_f90 when v(cg_far)=high fall=1 from=31n to=40n
meas tran cg_f10 when v(cg_far)=low fall=1 from=31n to=40n
if cb_r10 lt 0 | cb_r90 lt 0 | cb_f90 lt 0 | cb_f10 lt 0
  echo "chal_driver bench: a CB edge did not complete"
  quit 1
end
if cg_r10 lt 0 | cg_r90 lt 0 | cg_f90 lt 0 | cg_f10 lt 0
  echo "chal_driver bench: a CG edge did not complete"
  quit 1
end

* figures
compose cb_edges values 0 0
let cb_edges[0] = cb_r90 - cb_r10
let cb_edges[1] = cb_f10 - cb_f90
compose cg_edges values 0 0
let cg_edges[0] = cg_r90 - cg_r10
let cg_edges[1] = cg_f10 - cg_f90
let cb_edge_ns = vecmax(cb_edges)*1e9
let cg_edge_ns = vecmax(cg_edges)*1e9
echo "cb_edge_ns = $&cb_edge_ns"
echo "cg_edge_ns = $&cg_edge_ns"
.endc
.end

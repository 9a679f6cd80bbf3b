* CITAR decoder row bench: two rows, one selected, WL edges and the unselected WL
* ==============================================================================
* decoder_row.sp   WL edge and unselected WL of two decoder rows
* ==============================================================================
.include $ROOT/spice/wire.spice
.include $ROOT/benches/decoder_row_load.spice

* ------------------------------------------------------------------------------
* supply and inputs
* ------------------------------------------------------------------------------
* Row U takes the complement of address bit 2 and row S the true bit, so U is
* read first and S after the address changes at 20 ns. Each read raises EVAL,
* then WL_EN, and drops them in the reverse order.
VDD   vdd      0  {vdd}
VA    a_src    0  {vdd}
VA2S  a2s_src  0  PWL(0 0 20n 0 20.3n {vdd})
VA2U  a2u_src  0  PWL(0 {vdd} 20n {vdd} 20.3n 0)
VEVAL eval_src 0  PWL(0 0 2n 0 2.3n {vdd} 16n {vdd} 16.3n 0 24n 0 24.3n {vdd} 38n {vdd} 38.3n 0)
VWLEN wlen_src 0  PWL(0 0 6n 0 6.3n {vdd} 12n {vdd} 12.3n 0 28n 0 28.3n {vdd} 34n {vdd} 34.3n 0)

* Address buffers (0.6/0.3 um) stand for 3 kohm, the EVAL and WL_EN buffers
* (0.8/0.4 um) for 2 kohm.
RA0   a_src    a0    3k
RA1   a_src    a1    3k
RA2S  a2s_src  a2s   3k
RA2U  a2u_src  a2u   3k
REVAL eval_src eval  2k
RWLEN wlen_src wl_en 2k

* the 6 other rows' gates and 216 um of bus, 0.46 fF/um from a Magic
* extraction of a 0.21 um Metal2 line between two neighbours
XMA0P  vdd  a0     vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=2   $ 2 more NAND3 inputs
XMA0N  0    a0     0    0    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=2   $ 2 more NAND3 inputs
XMA1P  vdd  a1     vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=2   $ 2 more NAND3 inputs
XMA1N  0    a1     0    0    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=2   $ 2 more NAND3 inputs
XMA2SP vdd  a2s    vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=3   $ 3 more NAND3 inputs
XMA2SN 0    a2s    0    0    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=3   $ 3 more NAND3 inputs
XMA2UP vdd  a2u    vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=3   $ 3 more NAND3 inputs
XMA2UN 0    a2u    0    0    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=3   $ 3 more NAND3 inputs
XMEP   vdd  eval   vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=6   $ 6 more PRE_IN NAND2 inputs
XMEN   0    eval   0    0    sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=6   $ 6 more PRE_IN NAND2 inputs
XMWP   vdd  wl_en  vdd  vdd  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=6   $ 6 more WL NAND2 inputs
XMWN   0    wl_en  0    0    sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=6   $ 6 more WL NAND2 inputs
XLA0   a0     0  cparasitic  C=99f
XLA1   a1     0  cparasitic  C=99f
XLA2S  a2s    0  cparasitic  C=99f
XLA2U  a2u    0  cparasitic  C=99f
XLEVAL eval   0  cparasitic  C=99f
XLWLEN wl_en  0  cparasitic  C=99f

* ------------------------------------------------------------------------------
* decoder rows and their loads
* ------------------------------------------------------------------------------
XS    a0 a1 a2s eval wl_en pre_in_s wl_s rsel_s vdd 0 decoder_row
XU    a0 a1 a2u eval wl_en pre_in_u wl_u rsel_u vdd 0 decoder_row
XLS   pre_in_s wl_s rsel_s wl_far_s vdd 0 decoder_load
XLU   pre_in_u wl_u rsel_u wl_far_u vdd 0 decoder_load

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(wl_s) v(wl_u) v(wl_far_s) v(wl_far_u)
tran 10p 42n 0 20p

let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply

let u_r10 = -1
let u_r90 = -1
let u_f90 = -1
let u_f10 = -1
let s_r10 = -1
let s_r90 = -1
let s_f90 = -1
let s_f10 = -1
meas tran u_r10 when v(wl_far_u)=low rise=1 from=6n to=12n
meas tran u_r90 when v(wl_far_u)=high rise=1 from=6n to=12n
meas tran u_f90 when v(wl_far_u)=high fall=1 from=12n to=18n
meas tran u_f10 when v(wl_far_u)=low fall=1 from=12n to=18n
meas tran s_r10 when v(wl_far_s)=low rise=1 from=28n to=34n
meas tran s_r90 when v(wl_far_s)=high rise=1 from=28n to=34n
meas tran s_f90 when v(wl_far_s)=high fall=1 from=34n to=40n
meas tran s_f10 when v(wl_far_s)=low fall=1 from=34n to=40n
if u_r10 lt 0 | u_r90 lt 0 | u_f90 lt 0 | u_f10 lt 0
  echo "decoder_row bench: the first read's WL did not switch"
  quit 1
end
if s_r10 lt 0 | s_r90 lt 0 | s_f90 lt 0 | s_f10 lt 0
  echo "decoder_row bench: the second read's WL did not switch"
  quit 1
end

* the row not read, from the address change to the end of the read
let s_max = -1
let u_max = -1
meas tran s_max max v(wl_s) from=1n to=20n
meas tran u_max max v(wl_u) from=20n to=42n
if s_max lt -0.5 | u_max lt -0.5
  echo "decoder_row bench: no unselected WL measured"
  quit 1
end

* figures
compose edges values 0 0 0 0
let edges[0] = u_r90 - u_r10
let edges[1] = u_f10 - u_f90
let edges[2] = s_r90 - s_r10
let edges[3] = s_f10 - s_f90
compose peaks values 0 0
let peaks[0] = s_max
let peaks[1] = u_max
let wl_edge_ns = vecmax(edges)*1e9
let wl_unselected_pct = 100*vecmax(peaks)/supply
echo "wl_edge_ns = $&wl_edge_ns"
echo "wl_unselected_pct = $&wl_unselected_pct"
.endc
.end

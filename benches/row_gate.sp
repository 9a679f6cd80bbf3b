* CITAR row gate bench: 16 true lines beside the complement lines of their stack
* ==============================================================================
* row_gate.sp   Edges of the true lines and their rest while held low
* ==============================================================================

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* supply and drives
* ------------------------------------------------------------------------------
VDD   vdd  0  {vdd}
.include $ROOT/spice/wire.spice
.include $ROOT/spice/chal_driver.spice
.include $ROOT/benches/chal_driver_load.spice
.include $ROOT/benches/row_gate_load.spice

* Bits 3, 7, 11 and 15 are enabled and the others disabled until 19 ns, so
* that C0, C1, C4, C5, C8, C9, C12 and C13 have both CB neighbours rising.
* CEN rises and falls with RSEL low, again with RSEL high, and then with
* every bit enabled, RSEL falling and rising between.
VCEN  cen_src  0  PWL(0 0 1.5n 0 1.8n {vdd} 6n {vdd} 6.3n 0 11n 0 11.3n {vdd} 16n {vdd} 16.3n 0
+                     21n 0 21.3n {vdd} 31n {vdd} 31.3n 0)
VOFF  off_src  0  PWL(0 0 19n 0 19.3n {vdd})
VON   on_src   0  {vdd}
VSEL  ssel     0  PWL(0 0 9n 0 9.3n {vdd} 25n {vdd} 25.3n 0 28n 0 28.3n {vdd})

* CH and CEN are flop outputs of the sequencer, 2 kohm with 0.3 ns edges
RCEN  cen_src  cen  2k
XLCEN cen      0    cparasitic  C=46.6f   $ 16 drivers of 2.91 fF from the extraction of the driver
RCH0  off_src  ch0   2k
RCH1  off_src  ch1   2k
RCH2  off_src  ch2   2k
RCH3  on_src   ch3   2k
RCH4  off_src  ch4   2k
RCH5  off_src  ch5   2k
RCH6  off_src  ch6   2k
RCH7  on_src   ch7   2k
RCH8  off_src  ch8   2k
RCH9  off_src  ch9   2k
RCH10 off_src  ch10  2k
RCH11 on_src   ch11  2k
RCH12 off_src  ch12  2k
RCH13 off_src  ch13  2k
RCH14 off_src  ch14  2k
RCH15 on_src   ch15  2k

* decoder row's RSEL inverter (wn 0.6 um), then about 30 um up the centre line
* past the pre-charge tree root
RSEL  ssel      rsel_drv  1.5k
XRSEL rsel_drv  rsel  0  wire  length=30

* ------------------------------------------------------------------------------
* row gate and the lines of its stack
* ------------------------------------------------------------------------------
XDUT  cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15 rsel
+     c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd 0 row_gate

XS0   ch0  cen cg0  c0  cm0  cf0  cbn0  cbm0  cbf0  vdd 0 strip  cb_rest=0.90e-15
XS1   ch1  cen cg1  c1  cm1  cf1  cbn1  cbm1  cbf1  vdd 0 strip
XS2   ch2  cen cg2  c2  cm2  cf2  cbn2  cbm2  cbf2  vdd 0 strip
XS3   ch3  cen cg3  c3  cm3  cf3  cbn3  cbm3  cbf3  vdd 0 strip
XS4   ch4  cen cg4  c4  cm4  cf4  cbn4  cbm4  cbf4  vdd 0 strip
XS5   ch5  cen cg5  c5  cm5  cf5  cbn5  cbm5  cbf5  vdd 0 strip
XS6   ch6  cen cg6  c6  cm6  cf6  cbn6  cbm6  cbf6  vdd 0 strip
XS7   ch7  cen cg7  c7  cm7  cf7  cbn7  cbm7  cbf7  vdd 0 strip  c_rest=0.89e-15
XS8   ch8  cen cg8  c8  cm8  cf8  cbn8  cbm8  cbf8  vdd 0 strip  cb_rest=0.90e-15
XS9   ch9  cen cg9  c9  cm9  cf9  cbn9  cbm9  cbf9  vdd 0 strip
XS10  ch10 cen cg10 c10 cm10 cf10 cbn10 cbm10 cbf10 vdd 0 strip
XS11  ch11 cen cg11 c11 cm11 cf11 cbn11 cbm11 cbf11 vdd 0 strip
XS12  ch12 cen cg12 c12 cm12 cf12 cbn12 cbm12 cbf12 vdd 0 strip
XS13  ch13 cen cg13 c13 cm13 cf13 cbn13 cbm13 cbf13 vdd 0 strip
XS14  ch14 cen cg14 c14 cm14 cf14 cbn14 cbm14 cbf14 vdd 0 strip
XS15  ch15 cen cg15 c15 cm15 cf15 cbn15 cbm15 cbf15 vdd 0 strip  c_rest=0.89e-15

* C[i] beside CB[i+1]
XK0   c0  cm0  cf0  cbn1  cbm1  cbf1  beside  tile=0.52e-15
XK1   c1  cm1  cf1  cbn2  cbm2  cbf2  beside  tile=0.52e-15
XK2   c2  cm2  cf2  cbn3  cbm3  cbf3  beside  tile=0.52e-15
XK3   c3  cm3  cf3  cbn4  cbm4  cbf4  beside  tile=0.52e-15
XK4   c4  cm4  cf4  cbn5  cbm5  cbf5  beside  tile=0.52e-15
XK5   c5  cm5  cf5  cbn6  cbm6  cbf6  beside  tile=0.52e-15
XK6   c6  cm6  cf6  cbn7  cbm7  cbf7  beside  tile=0.52e-15
XK8   c8  cm8  cf8  cbn9  cbm9  cbf9  beside  tile=0.52e-15
XK9   c9  cm9  cf9  cbn10 cbm10 cbf10 beside  tile=0.52e-15
XK10  c10 cm10 cf10 cbn11 cbm11 cbf11 beside  tile=0.52e-15
XK11  c11 cm11 cf11 cbn12 cbm12 cbf12 beside  tile=0.52e-15
XK12  c12 cm12 cf12 cbn13 cbm13 cbf13 beside  tile=0.52e-15
XK13  c13 cm13 cf13 cbn14 cbm14 cbf14 beside  tile=0.52e-15
XK14  c14 cm14 cf14 cbn15 cbm15 cbf15 beside  tile=0.52e-15

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(cf0) v(cf1) v(cf2) v(cf3) v(cf4) v(cf5) v(cf6) v(cf7) v(cf8) v(cf9) v(cf10) v(cf11)
+    v(cf12) v(cf13) v(cf14) v(cf15)
tran 10p 35n 0 50p

let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply

* edges at the far tile: CEN rise and fall on the enabled bits, then CEN
* rise, RSEL fall and rise and CEN fall on every bit
compose enabled values 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1
compose starts values 11n 16n 21n 25n 28n 31n
compose ends values 15.9n 20.9n 24.9n 27.9n 30.9n 35n
compose rising values 1 0 1 0 1 0
compose everyone values 0 0 1 1 1 1
let worst = 0
let unselected = 0
let disabled = 0
let k = 0
while k lt 16
  let e = 0
  while e lt length(starts)
    if everyone[e] | enabled[k]
      let t_from = starts[e]
      let t_to = ends[e]
      let t_low = -1
      let t_high = -1
      if rising[e]
        meas tran t_low when v(cf$&k)=low rise=1 from=$&t_from to=$&t_to
        meas tran t_high when v(cf$&k)=high rise=1 from=$&t_from to=$&t_to
      else
        meas tran t_high when v(cf$&k)=high fall=1 from=$&t_from to=$&t_to
        meas tran t_low when v(cf$&k)=low fall=1 from=$&t_from to=$&t_to
      end
      if t_low lt 0 | t_high lt 0
        echo "row_gate bench: C$&k did not switch in edge $&e"
        quit 1
      end
      let edge = abs(t_high - t_low)
      if edge gt worst
        let worst = edge
      end
    end
    let e = e + 1
  end

  * held low: every line while RSEL is low, the disabled bits while it is high
  let c_max = -1
  let c_min = 1
  meas tran c_max max v(cf$&k) from=1n to=10.9n
  meas tran c_min min v(cf$&k) from=1n to=10.9n
  if c_max lt -0.5 | c_min gt 0.5
    echo "row_gate bench: no range for C$&k in the unselected row"
    quit 1
  end
  if c_max gt unselected
    let unselected = c_max
  end
  if -c_min gt unselected
    let unselected = -c_min
  end
  if enabled[k] eq 0
    let c_max = -1
    let c_min = 1
    meas tran c_max max v(cf$&k) from=10.9n to=20.9n
    meas tran c_min min v(cf$&k) from=10.9n to=20.9n
    if c_max lt -0.5 | c_min gt 0.5
      echo "row_gate bench: no range for C$&k in the selected row"
      quit 1
    end
    if c_max gt disabled
      let disabled = c_max
    end
    if -c_min gt disabled
      let disabled = -c_min
    end
  end
  let k = k + 1
end

let unselected_pct = unselected/supply*100
let disabled_pct = disabled/supply*100
echo "row_gate bench: held low in the unselected row $&unselected_pct %, as a disabled bit $&disabled_pct %"
let c_edge_ns = worst*1e9
let c_unselected_pct = unselected_pct
if disabled_pct gt unselected_pct
  let c_unselected_pct = disabled_pct
end
echo "c_edge_ns = $&c_edge_ns"
echo "c_unselected_pct = $&c_unselected_pct"
.endc
.end

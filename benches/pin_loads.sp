* CITAR pin loads: charge drawn by each row pin that the sequencer drives, tt, 1.2 V
* ==============================================================================
* pin_loads.sp   Load of citar_row on each sequencer-driven pin
* ==============================================================================

* A plain deck, run as `ngspice -b benches/pin_loads.sp` with PDK_ROOT set. The
* includes are relative to this file and the cell netlist comes from xschem, so
* `make netlist` must have been run. The flow's SDC holds a copy of the figures;
* the flow bench runs this deck and stops when a copy differs by over 0.1 fF.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.option method=gear reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* row under test
* ------------------------------------------------------------------------------
.include ../build/netlist/puf_cell.spice
.include ../spice/inverter.spice
.include ../spice/nand2.spice
.include ../spice/nand3.spice
.include ../spice/and2.spice
.include ../spice/wire.spice
.include ../spice/chal_driver.spice
.include ../spice/decoder_row.spice
.include ../spice/row_decoder.spice
.include ../spice/pre_branch.spice
.include ../spice/pre_tree.spice
.include ../spice/row_gate.spice
.include ../spice/read_buffer.spice
.include ../spice/column_load.spice
.include ../spice/row_load.spice
.include ../spice/citar_row.spice

XROW ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15
+    cen a0 a1 a2 eval read oe
+    resp0 resp1 resp2 resp3 resp4 resp5 resp6 resp7 resp8 resp9 resp10 resp11 resp12 resp13 resp14 resp15
+    vdd 0 citar_row

XLRESP0  resp0   0 cparasitic C=20f
XLRESP1  resp1   0 cparasitic C=20f
XLRESP2  resp2   0 cparasitic C=20f
XLRESP3  resp3   0 cparasitic C=20f
XLRESP4  resp4   0 cparasitic C=20f
XLRESP5  resp5   0 cparasitic C=20f
XLRESP6  resp6   0 cparasitic C=20f
XLRESP7  resp7   0 cparasitic C=20f
XLRESP8  resp8   0 cparasitic C=20f
XLRESP9  resp9   0 cparasitic C=20f
XLRESP10 resp10  0 cparasitic C=20f
XLRESP11 resp11  0 cparasitic C=20f
XLRESP12 resp12  0 cparasitic C=20f
XLRESP13 resp13  0 cparasitic C=20f
XLRESP14 resp14  0 cparasitic C=20f
XLRESP15 resp15  0 cparasitic C=20f

* ------------------------------------------------------------------------------
* supply and pin drive
* ------------------------------------------------------------------------------
* Every pin rests low, as after reset, behind 500 ohm with 100 ps edges as in
* the row bench. Each pin has a 10 ns slot of its own, in the order below: up
* at 5 ns into the slot, down at its end.
VDD    vdd      0  {vdd}

VCH0   ch0_s    0  PULSE(0 {vdd}   5n 100p 100p 4.9n 1)
VCH1   ch1_s    0  PULSE(0 {vdd}  15n 100p 100p 4.9n 1)
VCH2   ch2_s    0  PULSE(0 {vdd}  25n 100p 100p 4.9n 1)
VCH3   ch3_s    0  PULSE(0 {vdd}  35n 100p 100p 4.9n 1)
VCH4   ch4_s    0  PULSE(0 {vdd}  45n 100p 100p 4.9n 1)
VCH5   ch5_s    0  PULSE(0 {vdd}  55n 100p 100p 4.9n 1)
VCH6   ch6_s    0  PULSE(0 {vdd}  65n 100p 100p 4.9n 1)
VCH7   ch7_s    0  PULSE(0 {vdd}  75n 100p 100p 4.9n 1)
VCH8   ch8_s    0  PULSE(0 {vdd}  85n 100p 100p 4.9n 1)
VCH9   ch9_s    0  PULSE(0 {vdd}  95n 100p 100p 4.9n 1)
VCH10  ch10_s   0  PULSE(0 {vdd} 105n 100p 100p 4.9n 1)
VCH11  ch11_s   0  PULSE(0 {vdd} 115n 100p 100p 4.9n 1)
VCH12  ch12_s   0  PULSE(0 {vdd} 125n 100p 100p 4.9n 1)
VCH13  ch13_s   0  PULSE(0 {vdd} 135n 100p 100p 4.9n 1)
VCH14  ch14_s   0  PULSE(0 {vdd} 145n 100p 100p 4.9n 1)
VCH15  ch15_s   0  PULSE(0 {vdd} 155n 100p 100p 4.9n 1)
VCEN   cen_s    0  PULSE(0 {vdd} 165n 100p 100p 4.9n 1)
VA0    a0_s     0  PULSE(0 {vdd} 175n 100p 100p 4.9n 1)
VA1    a1_s     0  PULSE(0 {vdd} 185n 100p 100p 4.9n 1)
VA2    a2_s     0  PULSE(0 {vdd} 195n 100p 100p 4.9n 1)
VEVAL  eval_s   0  PULSE(0 {vdd} 205n 100p 100p 4.9n 1)
VREAD  read_s   0  PULSE(0 {vdd} 215n 100p 100p 4.9n 1)
VOE    oe_s     0  PULSE(0 {vdd} 225n 100p 100p 4.9n 1)

RCH0   ch0_s    ch0   500
RCH1   ch1_s    ch1   500
RCH2   ch2_s    ch2   500
RCH3   ch3_s    ch3   500
RCH4   ch4_s    ch4   500
RCH5   ch5_s    ch5   500
RCH6   ch6_s    ch6   500
RCH7   ch7_s    ch7   500
RCH8   ch8_s    ch8   500
RCH9   ch9_s    ch9   500
RCH10  ch10_s   ch10  500
RCH11  ch11_s   ch11  500
RCH12  ch12_s   ch12  500
RCH13  ch13_s   ch13  500
RCH14  ch14_s   ch14  500
RCH15  ch15_s   ch15  500
RCEN   cen_s    cen   500
RA0    a0_s     a0    500
RA1    a1_s     a1    500
RA2    a2_s     a2    500
REVAL  eval_s   eval  500
RREAD  read_s   read  500
ROE    oe_s     oe    500

* ------------------------------------------------------------------------------
* charge integrators
* ------------------------------------------------------------------------------
* Each source's current charges 1 pF, so 1 V is 1 pC. The capacitor is
* integrated by the same method as the row, so its charge follows the row's
* own and does not depend on the step.
BQCH0   0  q_ch0   I=-i(VCH0)
BQCH1   0  q_ch1   I=-i(VCH1)
BQCH2   0  q_ch2   I=-i(VCH2)
BQCH3   0  q_ch3   I=-i(VCH3)
BQCH4   0  q_ch4   I=-i(VCH4)
BQCH5   0  q_ch5   I=-i(VCH5)
BQCH6   0  q_ch6   I=-i(VCH6)
BQCH7   0  q_ch7   I=-i(VCH7)
BQCH8   0  q_ch8   I=-i(VCH8)
BQCH9   0  q_ch9   I=-i(VCH9)
BQCH10  0  q_ch10  I=-i(VCH10)
BQCH11  0  q_ch11  I=-i(VCH11)
BQCH12  0  q_ch12  I=-i(VCH12)
BQCH13  0  q_ch13  I=-i(VCH13)
BQCH14  0  q_ch14  I=-i(VCH14)
BQCH15  0  q_ch15  I=-i(VCH15)
BQCEN   0  q_cen   I=-i(VCEN)
BQA0    0  q_a0    I=-i(VA0)
BQA1    0  q_a1    I=-i(VA1)
BQA2    0  q_a2    I=-i(VA2)
BQEVAL  0  q_eval  I=-i(VEVAL)
BQREAD  0  q_read  I=-i(VREAD)
BQOE    0  q_oe    I=-i(VOE)

CQCH0   q_ch0   0  1p
CQCH1   q_ch1   0  1p
CQCH2   q_ch2   0  1p
CQCH3   q_ch3   0  1p
CQCH4   q_ch4   0  1p
CQCH5   q_ch5   0  1p
CQCH6   q_ch6   0  1p
CQCH7   q_ch7   0  1p
CQCH8   q_ch8   0  1p
CQCH9   q_ch9   0  1p
CQCH10  q_ch10  0  1p
CQCH11  q_ch11  0  1p
CQCH12  q_ch12  0  1p
CQCH13  q_ch13  0  1p
CQCH14  q_ch14  0  1p
CQCH15  q_ch15  0  1p
CQCEN   q_cen   0  1p
CQA0    q_a0    0  1p
CQA1    q_a1    0  1p
CQA2    q_a2    0  1p
CQEVAL  q_eval  0  1p
CQREAD  q_read  0  1p
CQOE    q_oe    0  1p

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
* A pin's load is the charge drawn from its source from 0.1 ns before its rise
* to 0.1 ns before its fall, over VDD. A measure that fails leaves its 1e9, which
* the range check turns into an error.
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
save v(vdd) v(q_ch0) v(q_ch1) v(q_ch2) v(q_ch3) v(q_ch4) v(q_ch5) v(q_ch6) v(q_ch7) v(q_ch8) v(q_ch9) v(q_ch10) v(q_ch11) v(q_ch12) v(q_ch13) v(q_ch14) v(q_ch15) v(q_cen) v(q_a0) v(q_a1) v(q_a2) v(q_eval) v(q_read) v(q_oe)
tran 100p 231n 0 1n

let supply = v(vdd)[0]
let slot = 0
foreach pin ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 cen a0 a1 a2 eval read oe
  let t_from = slot*10n + 4.9n
  let t_to = slot*10n + 9.9n
  let charge_from = 1e9
  let charge_to = 1e9
  meas tran charge_from find v(q_{$pin}) at=$&t_from
  meas tran charge_to find v(q_{$pin}) at=$&t_to
  let load_ff = (charge_to - charge_from)/supply*1e3
  if load_ff le 0 | load_ff gt 1000
    echo "pin loads: no charge measured on $pin"
    quit 1
  end
  echo "load_{$pin}_ff = $&load_ff"
  let slot = slot + 1
end
.endc
.end

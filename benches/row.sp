* CITAR row bench: row 0 of the macro at 20 MHz with the sequencer acting
* ==============================================================================
* row.sp   One row, every block in transistors, sequencer in Icarus
* ==============================================================================

* The 1 Tohm shunt and the 2 ns maximum step left every column, test mode and
* response unchanged against 0.5 ns without shunt (Design failures, section 5).
* reltol 1e-3: this bench's figures are each column's capture of its own
* cell's state, test mode and energy, and none depends on which way a
* near-balanced cell falls. At tt, instance 1, 1e-3 read the same three words
* and test mode as 1e-4 with 43% fewer iterations, and 0.5% less energy
* (Design failures, section 10). The ratio, history and flip rows keep 1e-4 in
* their own benches.
.option method=gear reltol=1e-3 klu rshunt=1e12

* ------------------------------------------------------------------------------
* supply, clock and reset
* ------------------------------------------------------------------------------
* The supply ramps up from zero with every node at rest, because the operating
* point of 16 cross-coupled cells fails to converge for some mismatch draws.
VDD   vdd      0  PWL(0 0 20n {vdd})
VCLK  clk_src  0  PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
RCLK  clk_src  clk  500
XLCLK clk      0  cparasitic C=5f
* The reset pulse starts with a falling edge at 1 ns, because the sequencer
* sees no event for a level held from time zero and no clock edge falls
* inside the pulse.
VRST  rst_src  0  PWL(0 {vdd} 1n {vdd} 1.1n 0 21n 0 21.1n {vdd})
RRST  rst_src  rst  500
XLRST rst      0  cparasitic C=5f

* The corners of the pace source are breakpoints, one every 1 ns for 12 ns
* from each EVAL edge of the sequencer's schedule (reset released at 21 ns,
* 20 MHz clock), so the solver takes no long step while a cell sits balanced.
* The requests are A, B, a test (T1, T0), 0x0180, a test and 0x0101.
* The measurement checks each EVAL edge against the start of its window.
VPACE pace 0 PWL(0 0
+ 325n 0 326n 0 327n 0 328n 0 329n 0 330n 0 331n 0 332n 0 333n 0 334n 0 335n 0 336n 0 337n 0
+ 675n 0 676n 0 677n 0 678n 0 679n 0 680n 0 681n 0 682n 0 683n 0 684n 0 685n 0 686n 0 687n 0
+ 1025n 0 1026n 0 1027n 0 1028n 0 1029n 0 1030n 0 1031n 0 1032n 0 1033n 0 1034n 0 1035n 0 1036n 0 1037n 0
+ 1225n 0 1226n 0 1227n 0 1228n 0 1229n 0 1230n 0 1231n 0 1232n 0 1233n 0 1234n 0 1235n 0 1236n 0 1237n 0
+ 1575n 0 1576n 0 1577n 0 1578n 0 1579n 0 1580n 0 1581n 0 1582n 0 1583n 0 1584n 0 1585n 0 1586n 0 1587n 0
+ 1925n 0 1926n 0 1927n 0 1928n 0 1929n 0 1930n 0 1931n 0 1932n 0 1933n 0 1934n 0 1935n 0 1936n 0 1937n 0
+ 2125n 0 2126n 0 2127n 0 2128n 0 2129n 0 2130n 0 2131n 0 2132n 0 2133n 0 2134n 0 2135n 0 2136n 0 2137n 0
+ 2475n 0 2476n 0 2477n 0 2478n 0 2479n 0 2480n 0 2481n 0 2482n 0 2483n 0 2484n 0 2485n 0 2486n 0 2487n 0)

* ------------------------------------------------------------------------------
* sequencer
* ------------------------------------------------------------------------------
.model half_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                         t_rise=100p t_fall=100p)
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/row_host.vvp"] delay=100p

ATESTER [clk rst] [clk_d rst_d] half_in
ARESP   [resp15 resp14 resp13 resp12 resp11 resp10 resp9 resp8 resp7 resp6 resp5 resp4 resp3 resp2 resp1 resp0]
+       [resp_d15 resp_d14 resp_d13 resp_d12 resp_d11 resp_d10 resp_d9 resp_d8 resp_d7 resp_d6 resp_d5 resp_d4 resp_d3 resp_d2 resp_d1 resp_d0] half_in
AHOST   [clk_d rst_d resp_d15 resp_d14 resp_d13 resp_d12 resp_d11 resp_d10 resp_d9 resp_d8 resp_d7 resp_d6 resp_d5 resp_d4 resp_d3 resp_d2 resp_d1 resp_d0]
+       [ch_d15 ch_d14 ch_d13 ch_d12 ch_d11 ch_d10 ch_d9 ch_d8 ch_d7 ch_d6 ch_d5 ch_d4 ch_d3 ch_d2 ch_d1 ch_d0 cen_d row_d2 row_d1 row_d0 eval_d read_d oe_d
+        ra_d15 ra_d14 ra_d13 ra_d12 ra_d11 ra_d10 ra_d9 ra_d8 ra_d7 ra_d6 ra_d5 ra_d4 ra_d3 ra_d2 ra_d1 ra_d0
+        rb_d15 rb_d14 rb_d13 rb_d12 rb_d11 rb_d10 rb_d9 rb_d8 rb_d7 rb_d6 rb_d5 rb_d4 rb_d3 rb_d2 rb_d1 rb_d0
+        rc_d15 rc_d14 rc_d13 rc_d12 rc_d11 rc_d10 rc_d9 rc_d8 rc_d7 rc_d6 rc_d5 rc_d4 rc_d3 rc_d2 rc_d1 rc_d0
+        rd_d15 rd_d14 rd_d13 rd_d12 rd_d11 rd_d10 rd_d9 rd_d8 rd_d7 rd_d6 rd_d5 rd_d4 rd_d3 rd_d2 rd_d1 rd_d0
+        pass_d fail_d15 fail_d14 fail_d13 fail_d12 fail_d11 fail_d10 fail_d9 fail_d8 fail_d7 fail_d6 fail_d5 fail_d4 fail_d3 fail_d2 fail_d1 fail_d0 done_d] host

* macro pins through the sequencer's output impedance
APINS   [ch_d15 ch_d14 ch_d13 ch_d12 ch_d11 ch_d10 ch_d9 ch_d8 ch_d7 ch_d6 ch_d5 ch_d4 ch_d3 ch_d2 ch_d1 ch_d0 cen_d row_d2 row_d1 row_d0 eval_d read_d oe_d]
+       [ch_s15 ch_s14 ch_s13 ch_s12 ch_s11 ch_s10 ch_s9 ch_s8 ch_s7 ch_s6 ch_s5 ch_s4 ch_s3 ch_s2 ch_s1 ch_s0 cen_s a2_s a1_s a0_s eval_s read_s oe_s] pin_out
RCH0   ch_s0   ch0   500
RCH1   ch_s1   ch1   500
RCH2   ch_s2   ch2   500
RCH3   ch_s3   ch3   500
RCH4   ch_s4   ch4   500
RCH5   ch_s5   ch5   500
RCH6   ch_s6   ch6   500
RCH7   ch_s7   ch7   500
RCH8   ch_s8   ch8   500
RCH9   ch_s9   ch9   500
RCH10  ch_s10  ch10  500
RCH11  ch_s11  ch11  500
RCH12  ch_s12  ch12  500
RCH13  ch_s13  ch13  500
RCH14  ch_s14  ch14  500
RCH15  ch_s15  ch15  500
RCEN   cen_s cen 500
RA2    a2_s a2 500
RA1    a1_s a1 500
RA0    a0_s a0 500
REVAL  eval_s eval 500
RREAD  read_s read 500
ROE    oe_s oe 500

* results kept by the sequencer, for reading at the end
AOBS    [ra_d15 ra_d14 ra_d13 ra_d12 ra_d11 ra_d10 ra_d9 ra_d8 ra_d7 ra_d6 ra_d5 ra_d4 ra_d3 ra_d2 ra_d1 ra_d0
+        rb_d15 rb_d14 rb_d13 rb_d12 rb_d11 rb_d10 rb_d9 rb_d8 rb_d7 rb_d6 rb_d5 rb_d4 rb_d3 rb_d2 rb_d1 rb_d0
+        rc_d15 rc_d14 rc_d13 rc_d12 rc_d11 rc_d10 rc_d9 rc_d8 rc_d7 rc_d6 rc_d5 rc_d4 rc_d3 rc_d2 rc_d1 rc_d0
+        rd_d15 rd_d14 rd_d13 rd_d12 rd_d11 rd_d10 rd_d9 rd_d8 rd_d7 rd_d6 rd_d5 rd_d4 rd_d3 rd_d2 rd_d1 rd_d0
+        pass_d done_d]
+       [ra15 ra14 ra13 ra12 ra11 ra10 ra9 ra8 ra7 ra6 ra5 ra4 ra3 ra2 ra1 ra0
+        rb15 rb14 rb13 rb12 rb11 rb10 rb9 rb8 rb7 rb6 rb5 rb4 rb3 rb2 rb1 rb0
+        rc15 rc14 rc13 rc12 rc11 rc10 rc9 rc8 rc7 rc6 rc5 rc4 rc3 rc2 rc1 rc0
+        rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+        pass done] pin_out

* ------------------------------------------------------------------------------
* macro row under test
* ------------------------------------------------------------------------------
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/citar_row.spice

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
* measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(xrow.xcell0.q) v(xrow.xcell0.qb) v(xrow.xcell1.q) v(xrow.xcell1.qb) v(xrow.xcell2.q) v(xrow.xcell2.qb) v(xrow.xcell3.q) v(xrow.xcell3.qb) v(xrow.xcell4.q) v(xrow.xcell4.qb) v(xrow.xcell5.q) v(xrow.xcell5.qb) v(xrow.xcell6.q) v(xrow.xcell6.qb) v(xrow.xcell7.q) v(xrow.xcell7.qb) v(xrow.xcell8.q) v(xrow.xcell8.qb) v(xrow.xcell9.q) v(xrow.xcell9.qb) v(xrow.xcell10.q) v(xrow.xcell10.qb) v(xrow.xcell11.q) v(xrow.xcell11.qb) v(xrow.xcell12.q) v(xrow.xcell12.qb) v(xrow.xcell13.q) v(xrow.xcell13.qb) v(xrow.xcell14.q) v(xrow.xcell14.qb) v(xrow.xcell15.q) v(xrow.xcell15.qb)
save v(eval) v(vdd) i(vdd) v(done) v(pass) v(ra0) v(rb0) v(rc0) v(rd0) v(ra1) v(rb1) v(rc1) v(rd1) v(ra2) v(rb2) v(rc2) v(rd2) v(ra3) v(rb3) v(rc3) v(rd3) v(ra4) v(rb4) v(rc4) v(rd4) v(ra5) v(rb5) v(rc5) v(rd5) v(ra6) v(rb6) v(rc6) v(rd6) v(ra7) v(rb7) v(rc7) v(rd7) v(ra8) v(rb8) v(rc8) v(rd8) v(ra9) v(rb9) v(rc9) v(rd9) v(ra10) v(rb10) v(rc10) v(rd10) v(ra11) v(rb11) v(rc11) v(rd11) v(ra12) v(rb12) v(rc12) v(rd12) v(ra13) v(rb13) v(rc13) v(rd13) v(ra14) v(rb14) v(rc14) v(rd14) v(ra15) v(rb15) v(rc15) v(rd15)
tran 0.1n 2750n 0 2n uic

let supply = vecmax(v(vdd))
let half = supply/2
let power = -v(vdd)*i(vdd)
let done_at = -1
meas tran done_at when v(done)=half rise=1
if done_at lt 0
  echo "row bench: the sequencer never finished"
  quit 1
end
let t_end = done_at + 20n

* each read and each half of a test starts 100 ns before its EVAL edge
let t_eval = vector(8)
let edge = 0
let k = 0
while k lt 8
  let edge = k + 1
  let t_found = -1
  meas tran t_found when v(eval)=half rise=$&edge
  if t_found lt 0
    echo "row bench: EVAL edge $&edge missing"
    quit 1
  end
  let t_eval[k] = t_found
  let k = k + 1
end

* each EVAL edge within 1 ns after the start of its paced window
compose pace_start values 325e-9 675e-9 1025e-9 1225e-9 1575e-9 1925e-9 2125e-9 2475e-9
let late = t_eval - pace_start
if vecmin(late) lt 0 | vecmax(late) gt 1n
  echo "row bench: an EVAL edge lies outside its paced window"
  quit 1
end

* columns that captured the state their cell resolved to, in the reads of
* A, B, 0x0180 and 0x0101 (EVAL edges 1, 2, 5 and 8)
compose read_edge values 0 1 4 7
let columns = vector(4)
let split_min = 10
let k = 0
while k lt 4
  let index = read_edge[k]
  let t_sample = t_eval[index] + 49n
  let good = 0
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q_now find v(xrow.xcell{$column}.q) at=$&t_sample
    meas tran qb_now find v(xrow.xcell{$column}.qb) at=$&t_sample
    if k eq 0
      meas tran captured find v(ra{$column}) at=$&t_end
    end
    if k eq 1
      meas tran captured find v(rb{$column}) at=$&t_end
    end
    if k eq 2
      meas tran captured find v(rc{$column}) at=$&t_end
    end
    if k eq 3
      meas tran captured find v(rd{$column}) at=$&t_end
    end
    let resolved = abs(q_now - qb_now)
    if resolved lt split_min
      let split_min = resolved
    end
    let state = q_now gt qb_now
    let read_back = captured gt half
    if state eq read_back
      if resolved gt 0.8*supply
        let good = good + 1
      end
    end
  end
  let columns[k] = good
  let k = k + 1
end
let columns_ok = vecmin(columns)
let columns_a = columns[0]
let columns_b = columns[1]
let columns_0180 = columns[2]
let columns_0101 = columns[3]

meas tran pass_level find v(pass) at=$&t_end
let test_ok = pass_level gt half

* energy of a whole read, from its PRECHARGE edge to the next request's; B
* changes 8 challenge bits, and 0x0180 and 0x0101 each raise 14 complement
* lines right after a test request. Nothing follows 0x0101, so its window
* is as long as the others, 350 ns.
let t_from = t_eval[1] - 100n
let t_to = t_eval[2] - 100n
meas tran energy_b integ power from=$&t_from to=$&t_to
let t_from = t_eval[4] - 100n
let t_to = t_eval[5] - 100n
meas tran energy_0180 integ power from=$&t_from to=$&t_to
let t_from = t_eval[7] - 100n
let t_to = t_eval[7] + 250n
meas tran energy_0101 integ power from=$&t_from to=$&t_to
let energy_per_bit = energy_b/16*1e12
let energy_0180_pj = energy_0180/16*1e12
let energy_0101_pj = energy_0101/16*1e12
let split_min_v = split_min

* captured responses as 16-bit words, bit j from column j
let response_a_word = 0
let response_b_word = 0
let response_0180_word = 0
let response_0101_word = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran captured find v(ra{$column}) at=$&t_end
  let response_a_word = response_a_word + (captured gt half)*2^{$column}
  meas tran captured find v(rb{$column}) at=$&t_end
  let response_b_word = response_b_word + (captured gt half)*2^{$column}
  meas tran captured find v(rc{$column}) at=$&t_end
  let response_0180_word = response_0180_word + (captured gt half)*2^{$column}
  meas tran captured find v(rd{$column}) at=$&t_end
  let response_0101_word = response_0101_word + (captured gt half)*2^{$column}
end

echo "columns_ok = $&columns_ok"
echo "columns_a = $&columns_a"
echo "columns_b = $&columns_b"
echo "columns_0180 = $&columns_0180"
echo "columns_0101 = $&columns_0101"
echo "test_ok = $&test_ok"
echo "energy_per_bit = $&energy_per_bit"
echo "energy_0180_pj = $&energy_0180_pj"
echo "energy_0101_pj = $&energy_0101_pj"
echo "split_min_v = $&split_min_v"
echo "response_a_word = $&response_a_word"
echo "response_b_word = $&response_b_word"
echo "response_0180_word = $&response_0180_word"
echo "response_0101_word = $&response_0101_word"
.endc
.end

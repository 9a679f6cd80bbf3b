* CITAR read buffer bench: keeper hold, read delay and keeper override
* ==============================================================================
* read_buffer.sp   One read buffer on its column, three reads and two holds
* ==============================================================================

* ------------------------------------------------------------------------------
* schedule (ns)
* ------------------------------------------------------------------------------
* Three READ phases of 50 ns: a 0 that sets RESP low, a 1 that overrides the
* keeper, and a 0 that pulls RESP down against it. OE low for 10 us between
* them is the idle state, with both lines pre-charged.
.param t_a=10n  t_b=10100n  t_c=20200n

* ------------------------------------------------------------------------------
* supply and control inputs
* ------------------------------------------------------------------------------
VDD    vdd  0  {vdd}

VOE    soe  0  PWL(0 0
+                  {t_a} 0 {t_a+0.1n} {vdd} {t_a+50n} {vdd} {t_a+50.1n} 0
+                  {t_b} 0 {t_b+0.1n} {vdd} {t_b+50n} {vdd} {t_b+50.1n} 0
+                  {t_c} 0 {t_c+0.1n} {vdd} {t_c+50n} {vdd} {t_c+50.1n} 0)
ROE    soe  oe  500
XLOE   oe   0   cparasitic C=8.4f                                    $ 115 um up the buffer column, Metal2 at 0.073 fF/um (Magic tech file)
XGOEN  0    oe  0   0  sg13_lv_nmos w=0.65u l=0.13u ng=1 m=15        $ OE gates of the other 15 buffers
XGOEP  vdd  oe  vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=15

* Released 0.5 ns into READ and returned 3 ns after it, as the decoder's delay
* line does
VBLP   sblp 0  PWL(0 0
+                  {t_a+0.5n} 0 {t_a+0.6n} {vdd} {t_a+53n} {vdd} {t_a+53.1n} 0
+                  {t_b+0.5n} 0 {t_b+0.6n} {vdd} {t_b+53n} {vdd} {t_b+53.1n} 0
+                  {t_c+0.5n} 0 {t_c+0.6n} {vdd} {t_c+53n} {vdd} {t_c+53.1n} 0)
RBLP   sblp blpre_b 500
XLBLP  blpre_b 0  cparasitic C=24f                                   $ 216 um from the decoders and 115 um up the column at 0.073 fF/um
XGBLP  vdd blpre_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=30    $ pre-charge gates of the other 15 buffers

VWL    swl  0  PWL(0 0
+                  {t_a+3n} 0 {t_a+3.1n} {vdd} {t_a+50n} {vdd} {t_a+50.1n} 0
+                  {t_b+3n} 0 {t_b+3.1n} {vdd} {t_b+50n} {vdd} {t_b+50.1n} 0
+                  {t_c+3n} 0 {t_c+3.1n} {vdd} {t_c+50n} {vdd} {t_c+50.1n} 0)
RWL    swl  wl  2.5k
XLWL   wl   0   cparasitic C=9.5f                                    $ 16 tiles at 0.594 fF (extraction of the drawn cell)
XGWL   0    wl  0   0  sg13_lv_nmos w=0.15u l=1.0u ng=1 m=30         $ access gates of the other 15 cells

* The corners of the pace source are breakpoints, every 0.1 ns from the rise
* of WL in the last read to the end, so that the 10 ns maximum step of the
* holds never spans the crossings that resp_delay reads.
VPACE  pace 0  PULSE(0 0 {t_c+3n} 0.1n 0.1n 0.1n 0.4n)

* ------------------------------------------------------------------------------
* selected cell
* ------------------------------------------------------------------------------
* One enabled branch on each node, its inverter input driven as the other
* node would. dq high stores a 0 on the BL side.
VDQ    sdq  0  PWL(0 {vdd} {t_b-20n} {vdd} {t_b-19.9n} 0 {t_c-20n} 0 {t_c-19.9n} {vdd})
RDQ    sdq  dq  1k                                                   $ the other node of the cell
VDQB   sdqb 0  PWL(0 0 {t_b-20n} 0 {t_b-19.9n} {vdd} {t_c-20n} {vdd} {t_c-19.9n} 0)
RDQB   sdqb dqb 1k

XMAQ   bl   wl  q    0  sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1         $ access devices, as drawn in the cell
XMAQB  blb  wl  qb   0  sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1

XMPIQ  q_p  dq  vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1       $ one branch of node q, as drawn
XMPSQ  q    0   q_p  vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNSQ  q    vdd q_s  0   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNIQ  q_s  dq  q_f  0   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMFQ   q_f  vdd 0    0   sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

XMPIQB qb_p dqb vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1       $ one branch of node qb, as drawn
XMPSQB qb   0   qb_p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNSQB qb   vdd qb_s 0   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNIQB qb_s dqb qb_f 0   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMFQB  qb_f vdd 0    0   sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* column load
* ------------------------------------------------------------------------------
* access devices of the 7 unselected cells, their nodes low
XMBL   bl   0   0   0  sg13_lv_nmos w=0.15u l=1.0u ng=1 m=7
XMBLB  blb  0   0   0  sg13_lv_nmos w=0.15u l=1.0u ng=1 m=7

* 8 tiles at 0.651 fF (extraction of the drawn cell) and 216 um of Metal4 at
* 0.060 fF/um (Magic tech file, 0.21 um over substrate)
XLBL   bl   0   cparasitic C=18.2f
XLBLB  blb  0   cparasitic C=18.2f

* ------------------------------------------------------------------------------
* read buffer and its load
* ------------------------------------------------------------------------------
XDUT   bl blb blpre_b oe resp vdd 0 read_buffer
XLRESP resp 0   cparasitic C=20f                                     $ route to the sequencer and its input

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(bl) v(oe) v(resp) v(vdd)
tran 0.01n 20270n 0 10n

let supply = v(vdd)[0]
let half = supply/2
let t_a = 10n
let t_b = 10100n
let t_c = 20200n

* holds, from 1 ns after OE falls to the next read
let low_start = t_a + 51n
let high_start = t_b + 51n
let low_max = -1000
let low_min = -1000
let high_max = -1000
let high_min = -1000
meas tran low_max max v(resp) from=$&low_start to=$&t_b
meas tran low_min min v(resp) from=$&low_start to=$&t_b
meas tran high_max max v(resp) from=$&high_start to=$&t_c
meas tran high_min min v(resp) from=$&high_start to=$&t_c
if low_max lt -999 | low_min lt -999 | high_max lt -999 | high_min lt -999
  echo "read_buffer bench: a hold window was not measured"
  quit 1
end
let departure = vector(4)
let departure[0] = abs(low_max)
let departure[1] = abs(low_min)
let departure[2] = abs(supply - high_max)
let departure[3] = abs(supply - high_min)
let keeper_hold_pct = 100*vecmax(departure)/supply
echo "keeper_hold_pct = $&keeper_hold_pct"

* keeper override: RESP held low, the cell reads 1
let override = -1
meas tran override trig v(oe) val=$&half rise=1 td=$&t_b targ v(resp) val=$&half rise=1 td=$&t_b
if override gt 0
  let keeper_override_ns = override*1e9
  echo "keeper_override_ns = $&keeper_override_ns"
else
  echo "read_buffer bench: RESP did not rise in the read of 1"
end

* read delay: RESP held high, the cell reads 0
let delay = -1
meas tran delay trig v(bl) val=$&half fall=1 td=$&t_c targ v(resp) val=$&half fall=1 td=$&t_c
if delay gt 0
  let resp_delay_ns = delay*1e9
  echo "resp_delay_ns = $&resp_delay_ns"
else
  let t_read_end = t_c + 50n
  meas tran resp_end find v(resp) at=$&t_read_end
  echo "read_buffer bench: RESP did not fall in the read of 0, $&resp_end V at its end"
end
.endc
.end

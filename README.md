# CITAR

CITAR is a hard macro for the authentication chip of a disposable ECG or glucose patch. It is a reconfigurable SRAM challenge-response PUF on IHP SG13G2 with 8 rows of 16 cells. A 16-bit challenge reconfigures every cell of the addressed row, and the row answers with 16 response bits that come from device mismatch. The patch answers its reader without a stored key, and a test mode lets a production tester prove that every cell works before any response is trusted.

Each cell is a pair of cross-coupled arrays of eight challenge-gated inverters with a PRE-gated NMOS footer. The cell is pre-charged, then configured while the footer cuts it off from VSS, then evaluated, and read one cycle later, one phase per cycle of a 20 MHz clock.

## 1. Block diagram

The macro and the sequencer that runs it are shown below.

```
 CH[15:0], CEN -> chal_driver x16 -> CB[15:0] (whole array) --------------------+
                                  -> CG[15:0] -> row_gate x8 -> C[r][15:0] ----+
 ROW[2:0], EVAL, READ -> row_decoder -> RSEL[7:0] ---^                          v
                                     -> PRE_IN[7:0] -> pre_tree x8 -> PRE[r][15:0]
                                     -> WL[7:0] ----------------------> puf_cell 8 x 16
                                     -> BLPRE_B (column pre-charge)          |
                                                                        BL[15:0], BLB[15:0]
 OE ---------------------------------------------------> read_buffer x16 <---+
                                                               |
                                                          RESP[15:0] -> citar_seq (SystemVerilog)
```

| block | file | contents |
|---|---|---|
| puf_cell | cells/puf_cell/*.sch (xschem) | 16 inverter columns, 2 pre-charge PMOS, 2 access NMOS, 4 dummy columns, 104 devices |
| chal_driver | spice/chal_driver.spice | CG = CH and CEN to the row gates, CB = not CH and CEN across the array (about 300 fF) |
| row_gate | spice/row_gate.spice | C = CG and RSEL for the 16 cells of one row, so the true lines of unselected rows stay low |
| pre_tree | spice/pre_tree.spice | H-tree of buffers, one root to 16 PRE leaves, equal wire to each |
| row_decoder | spice/row_decoder.spice | 3 to 8 decode, row selects for the row gates, PRE_IN and WL gated by EVAL and READ, column pre-charge control |
| read_buffer | spice/read_buffer.spice | bit-line pre-charge and tristate buffer from BL to RESP |
| row_load | spice/row_load.spice | the 7 unselected rows as kit devices on the bit and challenge lines |
| citar_row | spice/citar_row.spice | row 0 with every block above, for the row bench |

The regular netlists (pre_tree, row_decoder, row_gate, row_load, citar_row) and the cell's xschem views are written by the generators in spice/generators/ and cells/puf_cell/, and a test checks that the committed files equal what the generators write.
| citar_seq | rtl/citar_seq.sv | four-phase sequencer, response capture and test mode |

## 2. Ports and timing

The macro's digital inputs are full-swing CMOS at VDD.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CH[15:0] | in | challenge. CH[7:0] enable left inverters L0 to L7, CH[15:8] enable right inverters R0 to R7. Changes only in PRECHARGE, while CEN is low |
| CEN | in | challenge enable. Low in PRECHARGE, when every NMOS challenge switch is off and every PMOS challenge switch on |
| ROW[2:0] | in | row address. Changes only in PRECHARGE, while CEN is low |
| EVAL | in | high in EVALUATE and READ. Raises PRE of the addressed row |
| READ | in | high in READ. Raises WL of the addressed row and releases the column pre-charge |
| OE | in | enables the read buffers onto RESP |
| RESP[15:0] | out, tristate | response of the addressed row. Bit j is 1 when node Q of column j is high |

The sequencer changes CEN, EVAL, READ and OE on the rising clock edge, and CH and ROW on the falling edge in the middle of PRECHARGE, after CEN has fallen. No true line can then pulse when the challenge or the row changes. The phases of one read are listed below.

| phase | CH, ROW | CEN | EVAL | READ | OE |
|---|---|---|---|---|---|
| PRECHARGE | new values 25 ns into the phase | 0 | 0 | 0 | 0 |
| CONFIGURE | held | 1 | 0 | 0 | 0 |
| EVALUATE | held | 1 | 1 | 0 | 0 |
| READ | held | 1 | 1 | 1 | 1 |

RESP is captured on the edge that ends READ. Test mode reads T1 = 0xFF01 and then T0 = 0x01FF on the addressed row, and every column must read 1 and then 0.

## 3. Results

RESULTS_TABLE

## 4. Use

The project needs the `signoff` command, which is installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in signoff/pending.

The tools are ngspice 45, xschem, Icarus Verilog, Yosys, Verilator and the IHP SG13G2 kit under `PDK_ROOT`. Python 3.11 with numpy and pytest runs the measurements and tests.

Run the whole row at typical, with the sequencer acting, and print its responses:

```
make row
```

Pass the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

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
| puf_cell | cells/puf_cell/*.sch (xschem), cells/puf_cell/puf_cell.tcl (Magic) | 16 inverter columns, 2 pre-charge PMOS, 2 access NMOS, 4 dummy columns, 104 devices, drawn and extracted |
| chal_driver | spice/chal_driver.spice | CG = CH and CEN to the row gates, CB = not CH and CEN across the array (about 300 fF) |
| row_gate | spice/row_gate.spice | C = CG and RSEL for the 16 cells of one row, so the true lines of unselected rows stay low |
| pre_tree | spice/pre_tree.spice | H-tree of buffers, one root to 16 PRE leaves, equal wire to each |
| row_decoder | spice/row_decoder.spice | 3 to 8 decode, row selects for the row gates, PRE_IN and WL gated by EVAL and READ, column pre-charge control |
| read_buffer | spice/read_buffer.spice | bit-line pre-charge and tristate buffer from BL to RESP |
| row_load | spice/row_load.spice | the 7 unselected rows as kit devices on the bit and challenge lines |
| citar_row | spice/citar_row.spice | row 0 with every block above, for the row bench |
| citar_seq | rtl/citar_seq.sv | four-phase sequencer, response capture and test mode |

The periphery netlists are built from a few small gate subcircuits, each in its own file in spice/ (inverter, nand2, nand3, and2, decoder_row, pre_branch, wire, column_load).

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

## 3. Operating conditions and corners

The macro is specified over the following operating conditions.

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| clock (one phase a cycle) | | 20 | | MHz |
| response time, four phases | | 200 | | ns |

Every row is judged at the five sign-off corners below, with fixed-seed mismatch where a row samples instances. Corner files are those of the IHP SG13G2 kit under `PDK_ROOT`.

| corner | MOS | VDD (V) | temperature (C) | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typical |
| ss_cold | ss | 1.08 | -20 | wcs |
| ff_hot | ff | 1.32 | 85 | bcs |
| sf | sf | 1.20 | 27 | typical |
| fs | fs | 1.20 | 27 | typical |

The shortest bench of each block was also run once at the crossings of the ranges that the five corners leave out. Every block worked at every crossing, and the results are kept in the document Crossings of the supply and temperature ranges. They are defined in signoff/crossings/crossings.toml and run by `make crossings`, outside CI.

| crossing | MOS | VDD (V) | temperature (C) | resistors, capacitors |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 | 85 | typical |
| ff_high_cold | ff | 1.32 | -20 | typical |
| ss_high_hot | ss | 1.32 | 85 | typical |
| ss_low_hot | ss | 1.08 | 85 | typical |
| sf_low_cold | sf | 1.08 | -20 | typical |
| sf_high_hot | sf | 1.32 | 85 | typical |
| fs_low_cold | fs | 1.08 | -20 | typical |
| fs_high_hot | fs | 1.32 | 85 | typical |
| ss_passives_fast | ss | 1.20 | 27 | bcs |
| ff_passives_slow | ff | 1.20 | 27 | wcs |

## 4. Layout

The cell is drawn by one Magic script, cells/puf_cell/puf_cell.tcl, which `make` runs into build/layout/puf_cell.gds. The strips run from two dummies over L7 to L0, a centre strip with the pre-charge and access devices, R0 to R7 and two more dummies, each Ri the mirror image of Li. Q and QB swap tracks at the centre line, VG is one shared track, and PRE comes down the centre line on Metal5. The challenge lines run over their strips on Metal3.

![puf_cell layout](doc/puf_cell_layout.png)

The drawn cell gives the following figures, all from its extraction (capacitance only, every coupling kept) in the CI run named in section 5.

| figure | value | budget |
|---|---|---|
| cell area | 194.4 um2 | about 220 um2 |
| PRE-to-Q less PRE-to-QB coupling | -2.3 aF | within 10 aF |
| capacitance of Q less that of QB | -17.2 aF | within 40 aF |
| capacitance of Q, of QB | 18.58 fF, 18.60 fF | |
| DRC (KLayout deck of the kit), LVS (Magic, Netgen) | no violation, 104 devices and 38 ports match | |

The two budgets hold the systematic offset near 0.05 of its mismatch sigma. A mirror copy of the PRE via stack sits between the two cross links, because the stack at the pre-charge gates lies nearer the QB link than the Q link and put 28 aF more on QB without it.

## 5. Results

The figures of signoff/citar.toml below come from a run of `.ci/run` on a clean clone of commit 5bee734, on 2026-12-23 (signoff 1.6c, ngspice 45, ihp-sg13g2), with an empty HOME. In that run the cell is the extracted layout in every bench, while the periphery (drivers, decoder, PRE tree, read buffers, row load) is simulated from its SPICE netlists, which signoff labels "schematic". Its spec check ended OPEN with every row that was measured met except `resolve` (section 5.3). Its fault run crashed, because the device finder then asked the pre-charge PMOS of QB for a gate on PRE, which the fault moves. The finder now finds that device by its drain and source alone, and the fault runs of section 5.2 were made on the tree of the commit that mended it, the fault of citar.toml by `signoff sim signoff/citar.toml offset` at the five corners on a patched copy. The figures of signoff/puf_cell.toml, which ended SIGNOFF OPEN with DRC, LVS, extraction, the offset row and two of its three faults passed, come from `signoff run signoff/puf_cell.toml` on that tree.

### 5.1 Rows of the specification

| row | bench | limit | figure (worst) | where | netlist | status |
|---|---|---|---|---|---|---|
| ratio_a | cell, 200 instances | 0.40 to 0.60 | 0.565 | ss_cold | extracted cell | met |
| ratio_b | cell, 200 instances | 0.40 to 0.60 | 0.515 | ss_cold, sf | extracted cell | met |
| ratio_a_tight (stretch) | cell | 0.45 to 0.55 | 0.565 | ss_cold (0.55 to 0.565 at all five) | extracted cell | missed, gates nothing |
| ratio_b_tight (stretch) | cell | 0.45 to 0.55 | 0.515 | ss_cold | extracted cell | met |
| test_one | cell | 1 in every instance | 1 in 1000 of 1000 | all corners | extracted cell | met |
| test_zero | cell | 0 in every instance | 0 in 1000 of 1000 | all corners | extracted cell | met |
| offset (citar.toml and puf_cell.toml) | offset, mismatch off | at most 0.2 | 0.040 | ff_hot | extracted cell | met |
| flips | flip, 200 instances | at most 0.10 | 0.0525 | tt | extracted cell | met |
| function_tt | row, 2 instances | 16 columns | 16 | tt | extracted cell, periphery schematic | met |
| function | row, 2 instances | 16 columns | 16 in all 10 runs | all corners | extracted cell, periphery schematic | met |
| test_mode | row | 1 | 1 in all 10 runs | all corners | extracted cell, periphery schematic | met |
| energy | row | at most 1.0 pJ per bit | 0.477 pJ | tt, instance 2 | extracted cell, periphery schematic | met |
| hd_model, agreement, intra_hd_model | model, agree | | not measured | | | pending |
| logic_bench, logic_reset | sequencer bench | | not measured | | | pending |
| flow_setup, flow_hold, flow_route | flow | | not measured | | | pending |

The offset bench bisects the trip current of each challenge and weights the sensitivity of every enabled device, found by its nets, by the kit's mismatch. The systematic offset of the extracted cell is 0.010 to 0.040 of its mismatch sigma (862 nA at ss_cold to 1,579 nA at ff_hot), inside the 0.05 design target. The '1' ratio of A sits at 0.55 to 0.565 at every corner for the same 200 instances, which is 1.4 to 1.9 sampling sigmas (0.035) above one half, while the offset bench would place it near 0.51.

### 5.2 The project's own rows and the faults

| row | bench | limit | figure (worst) | where | status |
|---|---|---|---|---|---|
| history (B after A equals B clean) | cell | 1 | 1 in 1000 of 1000 | all corners | met |
| history_rows (B after two reads of other rows) | cell | 1 | 1 in 1000 of 1000 | all corners | met |
| history_test (B after T1 and T0 equals B clean) | cell | 1 | 1 in 1000 of 1000 | all corners | met |
| read_ok (bit line value equals Q before WL, every read) | cell | 1 | 1 in 1000 of 1000 | all corners | met |
| low_node (rise of the low node when WL opens) | cell | at most 150 mV | 114.2 mV | ff_hot, instance 38 | met |
| resolve (PRE at 50% to a split of 0.8 VDD) | cell | at most 20 ns | 24.0 ns | ss_cold, instance 109, read 0x0101 | missed, pending |
| sign_nmos, sign_pmos (left NMOS or PMOS 30 mV high) | offset | 1, 0 | 1, 0 | all corners | met |
| footer (VG over VDD, 0xFFFF) | offset | at most 0.1 | 0.012 | ss_cold | met |
| flip_resolved, flip_mismatch_kept | flip | 1 | 1 in 200 of 200 | tt | met |
| flip_temperature | flip | at least 1 ps | 4.1 ps | tt | met |
| pre_coupling_match (puf_cell.toml) | offset | within 10 aF | -2.3 aF | every corner | met |
| node_match (puf_cell.toml) | offset | within 40 aF | -17.2 aF | every corner | met |

The planted faults and what they did are listed below.

| fault | patch | must fail | result |
|---|---|---|---|
| precharge_buffer (citar.toml) | the right pre-charge PMOS takes PRE through an extra buffer pair, in the schematic and the layout script alike (LVS matches 108 devices in the copy) | offset | caught at all five corners: trip current 1.5 to 6.5 uA against a clean mismatch sigma of 0.86 to 1.58 uA. The printed ratio (1.5 to 188) overstates it, because the sensitivity readings leave their linear range in so unbalanced a cell |
| q_detour (puf_cell.toml) | the Q cross wire takes a Metal4 detour, 0.85 fF more on Q (19.43 against 18.58 fF) and 37 aF more PRE-to-Q | offset | caught at all five corners, 0.28 to 0.72 |
| pre_coupling (puf_cell.toml) | a PRE stub beside the Q node wire, 50.2 aF more PRE-to-Q | offset | not caught, 0.06 to 0.12 at the five corners; listed in the pending list |
| pre_coupling_budget (puf_cell.toml) | the same patch | pre_coupling_match | caught, 50.2 aF against 10 aF |

Mean '1' ratio of the cell bench at each corner (200 instances each, extracted cell):

| corner | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| challenge A | 0.560 | 0.565 | 0.550 | 0.555 | 0.560 |
| challenge B | 0.510 | 0.515 | 0.510 | 0.515 | 0.500 |

Energy of the row bench in pJ per response bit, each integrated from a read's PRECHARGE edge to the next read's, instances 1 and 2. The B read changes 8 challenge bits, and the 0x0101 read raises 14 complement lines. The specification sets energy at tt, and the other corners are printed for information.

| corner | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| B read | 0.474, 0.477 | 0.388, 0.389 | 0.615, 0.620 | 0.475, 0.477 | 0.474, 0.477 |
| 0x0101 read | 0.564, 0.564 | 0.470, 0.467 | 0.712, 0.706 | 0.565, 0.564 | 0.564, 0.564 |

The responses captured by the sequencer at tt were 0xE78E, 0x6D06 and 0xE388 for A, B and 0x0101 in instance 1, and 0xBD59, 0xD849 and 0x9D69 in instance 2.

### 5.3 Not built or not met

signoff/pending lists each item with its reason, and CI prints it. Not met:
- `resolve` reaches 24.0 ns at ss_cold in the one-branch read on the extracted cell (Design failures, section 6).
- The fault `pre_coupling` (50 aF of PRE-to-Q coupling) moves the offset of the extracted cell by 0.06 to 0.12 sigma and does not fail the offset row. The same patch fails `pre_coupling_match`.
- The bench CPU budget of 7,000 s (section 5.4).

Not built yet: the real-number model and its model bench, the agree bench, the noise estimate, the sequencer bench around the model and its reset test, the OpenROAD flow of the sequencer, faults 2 and 4, the datasheet, and per-row test challenges that find a stuck true line.

### 5.4 Bench CPU time

Each bench run is one single-threaded ngspice process, and signoff ran 8 of them at once on the 8 processors of the CI machine. The times are the sums of each run's time, taken from its deck and log files of the CI run named above. The puf_cell configuration did not run there, and its offset runs (25 with the three layout faults) took about 60 s each in a separate run.

| bench | runs | CPU time |
|---|---|---|
| cell | 1000 (200 at each of 5 corners) | 5,945 s |
| row | 10 (2 at each of 5 corners) | 4,257 s |
| flip | 200 (tt, 9 conditions each) | 2,794 s |
| offset | 5 (one at each corner) | 285 s |
| all of citar.toml | | 13,282 s; the spec check took 1,966 s of wall time |

With the offset runs of puf_cell.toml and of the faults the total is about 15,000 s, twice the 7,000 s budget. Looser solver settings changed responses (Design failures, section 5), and no sample, corner or read is dropped, so the budget is listed as not met.

## 6. Use

The project needs the `signoff` command, which is installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in signoff/pending, which CI prints.

The tools are ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, Verilator and the IHP SG13G2 kit under `PDK_ROOT`. Python 3.11 with numpy and pytest runs the measurements and tests. The layout picture is drawn with the klayout module of `$PYTHON_EXE`.

`make` builds the cell's netlist from its schematic, its layout from the Magic script and the sequencer for the row bench. Run the whole row at typical, with the sequencer acting, and print the captured responses to A, B and 0x0101 of both instances:

```
make row
```

It takes about 6 minutes and ends with lines such as `tt instance 1  response to A      (0x0F0F) = 0xE78E`.

The other targets are listed below.

| target | does |
|---|---|
| `make test` | builds everything and runs the pytest cases |
| `make signoff` | runs `signoff run` on signoff/citar.toml |
| `make crossings` | runs the cell, offset and row benches at each crossing, about 25 minutes on 8 cores |
| `make plots` | redraws doc/puf_cell_layout.png from the built layout |
| `make lint` | Verilator and Yosys checks of the sequencer |

`.ci/run` is what CI runs. It also runs `signoff run signoff/puf_cell.toml`, the drawn cell alone with DRC, LVS, extraction, the offset row and the layout faults.

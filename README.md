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
| chal_driver | spice/chal_driver.spice, cells/chal_driver/chal_driver.tcl | CG = CH and CEN to the row gates, CB = not CH and CEN across the array (about 500 fF), drawn and extracted |
| row_gate | spice/row_gate.spice, cells/row_gate/row_gate.tcl | C = CG and RSEL for the 16 cells of one row, so the true lines of unselected rows stay low, drawn and extracted |
| pre_tree | spice/pre_tree.spice | H-tree of buffers, one root to 16 PRE leaves, equal wire to each |
| row_decoder | spice/row_decoder.spice | address and control buffers, the read timing of WL and the column pre-charge, and 8 decoder rows |
| decoder_row | spice/decoder_row.spice, cells/decoder_row/decoder_row.tcl | one row of the decoder: row select, RSEL, PRE_IN and the WL driver, drawn and extracted |
| read_buffer | spice/read_buffer.spice, cells/read_buffer/read_buffer.tcl | bit-line pre-charge, Schmitt input with its dummy, tristate buffer from BL to RESP and a keeper that holds RESP, drawn and extracted |
| row_load | spice/row_load.spice | the 7 unselected rows as kit devices on the bit and challenge lines |
| citar_row | spice/citar_row.spice | row 0 with every block above, for the row bench |
| citar_seq | rtl/citar_seq.sv | four-phase sequencer, response capture and test mode |
| citar_macro_model | rtl/citar_model.sv | real-number model of the cell and the 8 by 16 macro, on MF = WF dP - (1 - WF) dN |

The periphery netlists are built from a few small gate subcircuits, each in its own file in spice/ (inverter, nand2, nand3, and2, pre_branch, wire, column_load). A drawn leaf draws its gates as devices.

## 2. Results

The datasheet (doc/datasheet.rst) holds the electrical characteristics, each with its corner, its source (extracted layout, schematic, model or logic) and the run that made it, with the plots of the '1' ratio by corner, one read's waveform, the model's HD and the layouts. The table below summarises the rows of the specification from the CI run of commit f9dc145 on 2026-12-25 (`.ci/run` on a clean clone with an empty HOME, signoff 1.6c, ngspice 45), which ended SIGNOFF PASS on all six configurations: signoff/citar.toml, signoff/puf_cell.toml and the four leaves'. The cell and the read buffer are extracted layouts in every bench that holds them, so signoff labels the cell bench's rows met. The row bench also holds the PRE tree, the row decoder's buffers and read timing, the load of the other rows and the wiring of citar_row as SPICE netlists, so its rows stay met on the schematic.

| row | limit | figure (worst) | corner | signoff's label; source |
|---|---|---|---|---|
| ratio_a, ratio_b | 0.40 to 0.60 | 0.575, 0.540 | ss_cold | met; extracted cell and read buffer |
| ratio_a_tight, ratio_b_tight (stretch) | 0.45 to 0.55 | 0.575 missed, 0.540 met | ss_cold | A missed, B met (stretch); extracted cell and read buffer |
| test_one, test_zero | every instance | 1000 of 1000 | all | met; extracted cell and read buffer |
| offset (both configurations) | at most 0.2 | 0.035 | ff_hot | met; extracted |
| flips, noiseless transient. The evaluation noise of the datasheet's section 8 adds to this on a chip | at most 0.10 | 0.045 | tt | met; extracted cell and read buffer |
| function_tt, function, test_mode | 16 columns, pass | 16, pass in all 10 runs | all | met on the schematic; extracted cell and four leaves, rest of the periphery schematic |
| energy, drawn from the macro's VDD alone. The charge that the sequencer's outputs put into the macro's input pins is the sequencer's, and is not included | at most 1.0 pJ per bit | 0.806 pJ | tt | met on the schematic; as above, on the floorplan's wire loads |
| hd_model | 0.40 to 0.60 | 0.511 to 0.515 | all | met; model |
| agreement | at least 0.90 | 0.978 | tt | met; model, extracted cell and read buffer |
| intra_hd_model (stretch) | below 0.03 | 0.088 missed (0.062 against a noise-free enrolment; 0.047 for a five-read majority against a five-read enrolment) | ff_hot | missed (stretch); model, noise estimate, noisy enrolment |
| logic_bench, logic_reset | 0 | 0 of 3,700 checks, 0 | | met; logic |
| flow_setup, flow_hold, flow_route | at least 0 ns, 0 | 13.66 ns, 0.021 ns, 0 | slow | met; logic |

The project's rows `energy_0180_after_test` and `energy_0101_after_test` hold the worst reads measured to 1 pJ per bit at tt: a read of each of those challenges, which raise 14 complement lines, the most that a balanced challenge can, right after a test request. Test mode leaves every RESP at 0, which costs each read buffer the most in the next read (datasheet, section 6). They read 0.976 and 0.980 pJ, met on the schematic with 2% of margin. The specification sets energy at tt alone. At ff_hot the row bench printed 0.986 pJ for B and 1.179 pJ for 0x0101 after a test request, and no row judges them. The floorplan's complement lines, about 500 fF each and pulsed for every disabled bit in every read, take most of it, and gating them per row is listed in signoff/pending (cb_row_gating). Against the CI run of 5041958, every figure of the ratio, test, offset, flip, cell-bench, agreement, model and logic rows is the same. The energy rows, the read buffer's rows and `history_shift` (0.0034 against 0.0035 at sf, since its deck holds the read buffer's netlist) moved with the narrower keeper (Design failures, section 26). That run's folders were not kept, so the two runs were compared by their printed figures and not sample by sample. At tt the row bench captured the same four words and passed both tests before and after the keeper changed (runs outside CI).

The leaves' rows are listed below from the same run, each leaf's configuration ending SIGNOFF PASS.

| leaf | row | limit | figure (worst) | corner |
|---|---|---|---|---|
| read_buffer | keeper_hold: RESP's departure from its rail over 10 us with OE low | at most 10% of VDD | 1.08% | ff_hot |
| read_buffer | resp_delay: BL past 50% to RESP past 50%, BL falling at the cell's rate, 20 fF, keeper holding RESP high | at most 5 ns | 1.525 ns | ss_cold |
| read_buffer | keeper_override: OE past 50% to RESP past 50%, keeper holding the other value (the project's) | at most 2 ns | 0.450 ns | ss_cold |
| chal_driver | cb_edge: CB 10 to 90% at the far end of its line | at most 2 ns | 1.330 ns | ss_cold |
| chal_driver | cg_edge: CG 10 to 90% at the farthest row gate (the project's) | at most 2 ns | 1.262 ns | ss_cold |
| row_gate | c_edge: C 10 to 90% at the far tile, 16 bits switching | at most 2 ns | 0.675 ns | ss_cold |
| row_gate | c_unselected: a held-low C line kicked by its CB neighbours (the project's) | at most 10% of VDD | 5.56% | ff_hot |
| decoder_row | wl_edge: WL 10 to 90% at the far end of its line | at most 0.5 ns | 0.229 ns | ss_cold |
| decoder_row | wl_unselected: WL of an unselected row while the selected one switches (the project's) | at most 10% of VDD | 0.026% | ss_cold |

Every project row was met in the same run. Labelled met, on the extracted cell and read buffer: `resolve` at 10.4 ns (ss_cold, limit 20 ns), `low_node` at 129.6 mV (ff_hot, limit 150 mV), and history, history_rows, history_test and read_ok in 1000 of 1000 instances, and the flip bench's three rows. Labelled met, on the extracted cell alone: the sign rows at every corner (one left inverter NMOS 30 mV high reads 1, a PMOS 30 mV high reads 0, an NMOS with factuo 1.10 reads 0, a PMOS with factuo 12 reads 1, an NMOS 10 nm wider reads 1), `history_shift` at 0.0034 of the noise-equivalent offset (sf), and `footer` at 0.011. Labelled met, for the logic: `logic_formal` with all 5 SymbiYosys tasks proved (CH and ROW stable while CEN is high, READ and OE inside EVAL inside CEN, the EVAL pulses and one strobe that votes asks for and none for a refused read, T1 before T0, and a cover that reaches a whole test request and a whole five-read request), and `flow_electrical` with no slew, capacitance or fanout violation at either corner, the macro pins loaded as citar_row loads them (CEN 67.3 fF, OE 48.4 fF, measured by benches/pin_loads.sp). Labelled met, for the model: `model_known` with 0 of 10 cases differing at every corner, the HD at distances 2, 4 and 6 within 0.014 of arccos(1 - d/8)/pi, and `ab_distance` at +0.005.

## 3. Views

The macro ships the views below. The array of 8 by 16 cells and the assembly of the whole macro are not drawn yet, so the macro has no GDS, LEF or extracted netlist of its own.

| view | state |
|---|---|
| cell (puf_cell) | xschem schematic, Magic layout, DRC and LVS clean, extracted with every coupling capacitance, signed off alone in signoff/puf_cell.toml |
| read_buffer, chal_driver, row_gate, decoder_row | hand-written SPICE and a Magic layout each, DRC and LVS clean, extracted (capacitance only), signed off alone in signoff/LEAF.toml and simulated extracted in every bench of signoff/citar.toml |
| pre_tree, row_decoder's buffers and read timing, row_load, citar_row | hand-written SPICE with estimated wire loads, not drawn |
| tile, array and assembly | not drawn. The pitches of the leaves follow the floorplan of 27.0 by 7.2 um tiles stacked 16 high, one stack a row |
| model | real-number SystemVerilog (rtl/citar_model.sv), parameters from block runs at each corner |
| logic | citar_seq in synthesisable SystemVerilog, through the kit's OpenROAD flow as a separate block |

## 4. Ports and timing

The macro's digital inputs are full-swing CMOS at VDD.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CH[15:0] | in | challenge. CH[7:0] enable left inverters L0 to L7, CH[15:8] enable right inverters R0 to R7. Changes only in PRECHARGE, while CEN is low. A read must be balanced, with as many ones in CH[15:8] as in CH[7:0] and at least one, since an unbalanced one follows from its popcount. The sequencer refuses any other read, and only test mode applies T1 and T0 |
| CEN | in | challenge enable. Low in PRECHARGE, when every NMOS challenge switch is off and every PMOS challenge switch on |
| ROW[2:0] | in | row address. Changes only in PRECHARGE, while CEN is low |
| EVAL | in | high in EVALUATE and READ. Raises PRE of the addressed row |
| READ | in | high in READ. Raises WL of the addressed row and releases the column pre-charge |
| OE | in | enables the read buffers onto RESP |
| RESP[15:0] | out, tristate, held | response of the addressed row. Bit j is 1 when node Q of column j is high. A weak keeper in each read buffer holds the last value while OE is low |

The sequencer changes CEN, EVAL, READ and OE on the rising clock edge, and CH and ROW on the falling edge in the middle of PRECHARGE, after CEN has fallen. No true line can then pulse when the challenge or the row changes. The phases of one read are listed below.

| phase | CH, ROW | CEN | EVAL | READ | OE |
|---|---|---|---|---|---|
| PRECHARGE | new values 25 ns into the phase | 0 | 0 | 0 | 0 |
| CONFIGURE | held | 1 | 0 | 0 | 0 |
| EVALUATE | held | 1 | 1 | 0 | 0 |
| READ | held | 1 | 1 | 1 | 1 |

RESP is captured on the edge that ends READ. Test mode reads T1 = 0xFF01 and then T0 = 0x01FF on the addressed row, and every column must read 1 and then 0.

The sequencer citar_seq is the only block that drives the macro. A request is a one-cycle pulse of start_read or start_test, taken on a rising edge while busy is low. Its ports are listed below.

| port | direction | function |
|---|---|---|
| clk | in | 20 MHz, one phase a cycle |
| rst_n | in | reset, asserted at once. Its release passes a two-flop synchroniser, so it needs no timing against clk |
| start_read, start_test | in | one-cycle requests. A test request wins when both are raised, and the read request is dropped |
| request_challenge[15:0] | in | challenge of a read, sampled with start_read. An unbalanced one is refused |
| request_row[2:0] | in | row, sampled with either request |
| votes[1:0] | in | sampled with start_read. 0 or 1 gives one read, 2 gives three and 3 gives five, back to back, and response is their bitwise majority. Test mode ignores it |
| busy | out | high in reset and until the release has passed the synchroniser, and from the edge that takes a request to the edge that ends its last READ |
| response[15:0] | out | response of the last request, or the majority of its reads. After a test request, the word read with T0 |
| response_valid | out | high for one cycle once per taken request, after the edge that ends its last READ |
| refused | out | high for one cycle in place of response_valid, after the edge that samples an unbalanced read. No macro pin moves and busy stays low |
| test_fail[15:0], test_pass, test_done | out | test result of the addressed row: columns that read 0 with T1 or 1 with T0, pass when there is none, done from the strobe after T0 until the next request is taken |

busy falls on the edge that raises response_valid, so the next request can be raised in the strobe cycle and a single read repeats every five cycles (250 ns). After reset, busy falls on the third rising edge after rst_n rises.

The modes are listed below, with the model's intra-HD (noise estimate) from the CI run of commit f9dc145, the same as in those of 5041958, 8213bf8, ca7acbf and eadcfad. The single read's intra-HD is the stretch row `intra_hd_model`, which signoff labels missed (stretch); the majority figures are printed by the model bench and judged by no row. Energy per bit is the row bench's B read at tt, the `energy` row that signoff labels met on the schematic (0.806 pJ on the floorplan's wire loads, in the CI run named in section 2), times the number of reads; no majority request was simulated on transistors. Masking, authentication error rates and the other corners are in the datasheet, section 3.

| mode | request | reads | time | energy per bit, tt | model intra-HD, tt and ff_hot |
|---|---|---|---|---|---|
| single read | start_read, votes 0 or 1 | 1 | 200 ns | 0.806 pJ | 0.054, 0.088 against one noisy enrolment read |
| majority of three | start_read, votes 2 | 3 | 600 ns | 2.42 pJ | not computed |
| majority of five | start_read, votes 3 | 5 | 1,000 ns | 4.03 pJ | 0.030, 0.047 against a five-read enrolment |
| test mode | start_test | 2 (T1, T0) | 400 ns | not measured | |
| refused read | start_read, unbalanced challenge | 0 | refused after one edge | none in the macro | |

## 5. Operating conditions and corners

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

The shortest bench of each block was also run once at the crossings of the ranges that the five corners leave out. Every block worked at every crossing, on the first drawing of the cell and again on the lighter node tracks, except one cell-bench run at sf_high_hot held balanced by the bench's 5 ns step. Since the benches keep their steps short through each race (Design failures, section 10), a rerun on the tree of commit 3169466 finished every run, and 200 instances at the two crossings with the highest 40-instance ratios read A 0.575 and 0.580 and B 0.535 and 0.540. The results are kept in the document Crossings of the supply and temperature ranges. They are defined in signoff/crossings/crossings.toml and run by `make crossings`, outside CI.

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

## 6. Layout

The cell is drawn by one Magic script, cells/puf_cell/puf_cell.tcl, which `make` runs into build/layout/puf_cell.gds. The strips run from two dummies over L7 to L0, a centre strip with the pre-charge and access devices, R0 to R7 and two more dummies, each Ri the mirror image of Li. Q and QB swap tracks at the centre line, VG is one shared track, and PRE comes down the centre line on Metal5. The inverter gates take no Metal1 wire along the strip: the PMOS gates sit on an upper IN track and the NMOS gates on a lower one, tied on Metal3 past the last strip at each end. The challenge lines run over their strips on Metal3.

![puf_cell layout](doc/puf_cell_layout.png)

The drawn cell gives the following figures, all from its extraction (capacitance only, every coupling kept) in the CI run named in section 2.

| figure | value | budget |
|---|---|---|
| cell area | 194.4 um2 | about 220 um2 |
| PRE-to-Q less PRE-to-QB coupling | -0.8 aF | within 10 aF |
| VG-to-Q less VG-to-QB coupling | 3.0 aF | within 15 aF |
| capacitance of Q less that of QB | -4.3 aF | within 40 aF |
| capacitance of Q, of QB; Q to QB | 10.19 fF, 10.19 fF; 0.88 fF | |
| DRC (KLayout deck of the kit), LVS (Magic, Netgen) | no violation, 104 devices and 38 ports match | |

The first drawing ran the two node tracks side by side and each input gate wire beside its column's output stack, which put 18.6 fF on each node, 7.7 fF of it from Q to QB, and slowed a one-branch read at ss_cold to 24 ns (Design failures, section 6).

### 6.1 Periphery leaves

The four leaves that border the array are drawn by one short Magic script each (cells/LEAF/LEAF.tcl), pitch-matched to the floorplan. The cell's script and the four leaves' share their shape helpers (rectangles, wires, cuts and port labels) from cells/paint.tcl. Each leaf has its ports labelled on metal at the edges where the assembly will meet them. Below each stack stand its row gate, against the bottom tile, the root of its PRE tree and its decoder row, each 27.0 um wide. Below them run the CB and CG buses and the 16 challenge drivers at 13.5 um. The read buffer of column j stands right of the array at the height of tile j. The CB and CG lines pass through the row gate and the decoder row on free Metal3 tracks at the cell's strip positions, and Metal5 stays free for PRE and WL.

| leaf | size (um) | area (um2) | devices | ports |
|---|---|---|---|---|
| read_buffer | 20.05 x 7.2 | 144.4 | 24 | BL, BLB on Metal4 at the left edge (y = 3.0 and 4.2), RESP on Metal3 at the right edge, OE and BLPRE_B vertical on Metal2 across the whole height |
| chal_driver | 13.5 x 3.76 | 50.8 | 14 | CH on Metal3 at the bottom edge, CEN on Metal2 across the whole width, CG (x = 1.01) and CB (x = 12.5) on Metal3 at the top edge |
| row_gate | 27.0 x 8.83 | 238.4 | 96 | CG[i] on Metal3 at the bottom edge and C[i] at the top edge on the cell's true-line tracks, RSEL on Metal4 at the bottom edge on the centre line |
| decoder_row | 27.0 x 4.25 | 114.8 | 22 | A0 to A2, EVAL and WL_EN on Metal2 at the bottom edge, WL on Metal5 at the top edge as a pair at x = -1.0 and +1.0, PRE_IN on Metal3 and RSEL on Metal4 at the top edge on the centre line |

Every leaf has VSS on Metal1 along its bottom edge and VDD along its top edge. The pictures are drawn by `make plots`.

![read_buffer layout](doc/read_buffer_layout.png)

![chal_driver layout](doc/chal_driver_layout.png)

![row_gate layout](doc/row_gate_layout.png)

![decoder_row layout](doc/decoder_row_layout.png)

## 7. Faults

The planted faults and what they did are listed below. The fault's own share of a layout fault is its faulty trip current less the clean one, over sigma, from the same run.

| fault | configuration | must fail | result |
|---|---|---|---|
| precharge_buffer: the right pre-charge PMOS takes PRE through a buffer pair, schematic and layout | citar | offset | caught, 44.6 to 119.5 at the five corners |
| challenge_swap: bits 3 and 11 swapped inside the cell, schematic and layout | citar | model_known | caught, 4 of 10 cases differ at every corner (the B reads of the cases that must read 1) |
| read_with_eval: the sequencer raises READ together with EVAL | citar | logic_bench | caught, 322 failed checks (and 1 of 5 proof tasks) |
| cen_decoded: CEN decoded from the phase register by gates, with the timing of its flop | citar | logic_bench | caught, 1 failed check: CEN comes from an OR gate in the synthesised netlist (the proof tasks pass, since a zero-delay model cannot show the glitch) |
| request_priority: a read request wins over a test request raised in the same cycle | citar | logic_bench | caught, 58 failed checks (and 2 of 5 proof tasks) |
| q_detour: the Q wire takes a Metal4 detour, 0.72 fF more on Q | puf_cell | offset | caught, 0.52 to 1.00; own share 0.545 (ss_cold, B) to 0.984 (ff_hot, A) |
| pre_coupling: a PRE stub 1 um down the Q side, across the Q cross link, 120 aF more PRE-to-Q | puf_cell | offset | caught at every corner, 0.36 to 0.51; own share 0.360 (ss_cold, B) to 0.478 (ff_hot, A) |
| pre_coupling_budget: the same patch | puf_cell | pre_coupling_match | caught, 120.2 aF |
| keeper_strong: the keeper's feedback devices drawn with width and length swapped, 1.00/0.15 um in place of 0.15/1.00 um, netlist and layout | read_buffer | resp_delay | caught at every corner in the CI run named in section 2: RESP stays low in the read of 1, and the bench finds no fall of RESP in the read of 0 |

signoff/puf_cell.toml ended SIGNOFF PASS: DRC, LVS, extraction, the offset row (0.035 worst), `pre_coupling_match` (-0.8 aF), `vg_coupling_match` (3.0 aF), `node_match` (-4.3 aF) and its three faults.

## 8. Bench CPU time

Each bench run is one single-threaded process, and signoff ran as many at once as the machine has processors (8). The six configurations ran side by side. The CI run of commit f9dc145 on 2026-12-25 took 13,440 s of CPU (13,278 s user and 162 s system, from `/usr/bin/time` around `.ci/run`) and 33 minutes 16 seconds of wall time for the build, 356 tests and all six configurations with their nine faults. The bench times below are the wall times of each run's folder (from its first file to its last, links left out), summed over the runs of f9dc145, against the budget of the plan. They add up to 14,239 s, more than the CPU time, because up to 48 runs of the six configurations shared the 8 processors. The leaves' own simulations took about 2 to 8 s of CPU a corner when rerun alone, so most of their folder time is that sharing. The DRC, LVS and extraction of each leaf are not in the table (the DRC of the challenge driver took 41 s in the CI run of 8213bf8).

| bench | runs | seconds | plan budget, CPU s |
|---|---|---|---|
| cell | 1,000 | 5,358 | 5,400 |
| flip | 200 | 2,008 | 2,100 |
| row | 10 | 3,871 | 2,300 |
| offset, both configurations, with faults precharge_buffer, q_detour and pre_coupling | 5 + 5 and 3 x 5 | 726 (71 + 212, and 224, 109, 110) | 800 |
| sign | 5 | 70 | (in the offset budget) |
| agree | 200 (6.5 s a run) | 1,300 | 600 |
| known, and fault challenge_swap on it | 5 + 5 | 79 (28 + 51) | 300 |
| model | 5 | 133 | 300 |
| drawn leaves: read_buffer with fault keeper_strong, chal_driver, row_gate, decoder_row | 5 + 5, 5, 5, 5 | 332 (54 + 22, 42, 156, 58) | 300 |
| flow with the pin-load deck, sequencer with its proof and faults read_with_eval, cen_decoded and request_priority, matching with fault pre_coupling_budget | 1, 1 + 3, 5 + 5 | 362 (232, 76, 54) | 400 with the build and tests |
| total | | 14,239 (13,440 CPU s by `/usr/bin/time`) | 12,500 |

The row bench makes two test requests and reads 0x0180 and 0x0101 right after them, besides A and B, so it took 42% more folder time than in the CI run of 5041958 (2,725 s), and one of its runs alone at tt took 420 s of CPU against 264 s before (outside CI). The cell and flip benches, which changed only in the read buffer's keeper, took 22% and 21% less folder time than in that run, and the whole run 8% less CPU (14,569 s then, and 16,429 s for the same benches in the CI run of 8213bf8), so the measure moves by up to a fifth between runs on this machine.

The budget of 12,500 CPU s is not met, by 940 s (8%), and the wall time of 32 minutes is missed by 1 minute 16 seconds. The row two_core_budget stays in signoff/pending with this figure (Design failures, sections 7, 10 and 16). Two solver settings for the cell and flip benches (a charge tolerance of 2e-14 or 5e-14 C with trtol 10) cut their iterations by 12 to 23%, but changed the responses or history rows of 3 and 6 of the 40 most balanced instances of the run of ac5273a, so neither was kept. A clean clone of commit d178c88 run on 2 cores (`taskset -c 6,7 bash .ci/run`, empty HOME) took 14,295 s of CPU and 2 hours 1 minute 17 seconds, 77 seconds past CI's 120 minutes. This commit was not run on 2 cores.

## 9. Use

The project needs the `signoff` command, which is installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in signoff/pending, which CI prints.

The tools are ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, Verilator, SymbiYosys with Yices, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` and the IHP SG13G2 kit under `PDK_ROOT`. Python 3.11 with numpy and pytest runs the measurements and tests. The layout picture is drawn with the klayout module of `$PYTHON_EXE`, and the other plots with matplotlib, which `make plots` installs.

`make` builds the cell's netlist from its schematic, the layouts of the cell and the four leaves from their Magic scripts, and the sequencer for the row bench. Run the whole row at typical, with the sequencer acting, and print the captured responses to A, B, 0x0180 and 0x0101 of both instances:

```
make row
```

It takes about 7 minutes and ends with one line for each instance and challenge, such as `tt instance 1  response to A      (0x0F0F) = 0x....`.

The other targets are listed below.

| target | does |
|---|---|
| `make test` | builds everything and runs the pytest cases |
| `make signoff` | runs `signoff run` on signoff/citar.toml |
| `make crossings` | runs the cell, offset and row benches at each crossing, about 25 minutes on 8 cores |
| `make sequencer` | the sequencer testbench around the model and the reset test in Icarus, the check of the synthesised netlist, and the SymbiYosys proof |
| `make pin-loads` | the load of citar_row on each pin that the sequencer drives, at tt; flow/constraint.sdc holds a copy, and the flow bench runs the deck first and stops when the copy differs by more than 0.1 fF |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners with a 5% derate |
| `make plots` | redraws the datasheet's plots: the layouts of the cell and the four leaves (also `make layout-plots` alone), one read's waveform, and the '1' ratio and model plots from the runs of the last `make signoff` |
| `make attack` | the logistic-regression learning curve of the model, with the tt parameters of the last `make signoff` |
| `make lint` | Verilator and Yosys checks of the sequencer |

`.ci/run` is what CI runs. It runs `signoff run` on every configuration in signoff/ side by side: the macro (citar.toml), the drawn cell alone with DRC, LVS, extraction, the offset row and the layout faults (puf_cell.toml), and each drawn periphery leaf alone with DRC, LVS, extraction and its rows (read_buffer.toml, chal_driver.toml, row_gate.toml, decoder_row.toml). `signoff run signoff/read_buffer.toml` takes about half a minute.

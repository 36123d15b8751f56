# pincouple

pincouple gives EDA developers reference data on receiver pin capacitance in sky130_fd_sc_hd, and later on coupled-wire effects along timed paths. Every number comes from our own ngspice runs on two netlist columns of each cell: the layout re-extracted by Magic with parasitic R and C (extracted), and the kit's CDL converted to ngspice (plain). The results leave the project as Liberty files that OpenSTA and Yosys read, with the pin capacitance, the delay and transition tables of every combinational, three-state and clocked arc, and the flop's constraint tables.

## Set-up on a fresh machine

```
make lib     # netlists, measurements and the Liberty library of each column at tt, every cell
make test    # the CI sample's cells: lib, LVS, the Liberty readback, the direct-run gate, the histograms, pytest and signoff on both columns
```

`make test` is what CI runs (.ci/run). It builds the cells of the CI sample (.ci/sample) whole, with every side state, slew and arc, because the full build takes longer than CI's budget on two cores. The one exception is a cell whose pin capacitance already misses the kit median of its column: it is left out of that library before its arcs could matter, so `make test` runs none of its arcs and no direct-run proof of it, and prints one line with its median and limit (`make ... ARC_CELLS=kept`). Its row on signoff/pending then gives the table median of the last full `make lib`, which characterises every cell and remakes any result that `make test` skipped. The sample also lists the side state that the full `make lib` chose for each written pin and edge, and `make lib` fails when a sampled cell chooses another one (`make ci-sample` renews the list after a full build). Netlists, the model subset and LVS always cover every cell.

One cell can be built alone, with both columns, its netlists, measurements, arcs and a library that holds it:

```
make lib CELLS=clkinv_8
```

The full build is long. The last full `make lib`, on 2026-12-20 on an 8-core Xeon at 2.0 GHz with 23 GiB, rests on 25.0 hours of ngspice CPU (10,934.8 s for the pin capacitances and 79,075.0 s for the arcs of both columns, from the tallies in build/meas and build/arcs), so it needs at least 3.1 hours of wall time on those 8 cores. Its wall time was not taken as one run, because that build was made over several make invocations while the extraction was being repaired. A rerun that finds every deck in the cache took 70 s on the same machine (`PINCOUPLE_JOBS=2 make -j4 lib plots`, 2026-12-20). The mapping cells (buf_2, clkbuf_8 and nand2_1) came later and add 34.6 s of pin capacitance, 287.0 s of arcs and 253.6 s of direct-run proof over both columns (`make lib CELLS='buf_2 clkbuf_8 nand2_1'`, 2026-12-21). These figures come from the check between points at grid-cell centres alone. The present check (boundary middles and searches, below) raised the arcs of the CI sample's written cells from 1,133.9 s to 1,278.7 s of ngspice CPU, from 4.31 to 4.72 million instance-steps and from 87.5 to 95.7 MB of cache entries over both columns, more than half of the rise in clkinv_8, which gained a load point (the arcs step of the code before and after the change, each with an empty cache, side by side on 2026-12-21). The arcs of a cell print a line every 50 decks with the decks and points done and the ngspice CPU so far, because one cell's arcs can run for an hour.

Both commands create the virtual environment `.venv` with the pinned packages of pyproject.toml. They need the process kit in `$PDK_ROOT/sky130A` and these tools on PATH: ngspice 45, Magic, netgen, Yosys, Icarus Verilog and `signoff`.

`signoff` is the project's sign-off command and is installed on the machine. `make test` runs it once per column. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, which CI prints.

## Extracted netlists

Magic extracts each cell from the kit's layout twice: with resistance (`extresist`) and with capacitance alone. Its R+C netlist can't be simulated as it comes. `extresist` moves the couplings of every net it splits to ground on both sides, ext2spice still writes the coupling where both nets are ports or rails, and an internal net that `extresist` replaces loses its own area and fringe capacitance, so on fa_2 the A net carried 4.64 fF against 3.02 fF in the C-only extraction. We therefore keep Magic's devices and resistors and place every capacitor of the C-only extraction on them: each net's ground capacitance and each pair's coupling exactly, couplings as couplings, each net's share at a resistor node in proportion to the capacitance that `extresist` gave that node. A coupling between two split nets is spread over the nodes of both, paired in their order along the cell. The repaired netlist must keep every net's total and every pair's coupling within 0.1% of the C-only netlist, or extraction fails.

The kit's FET models already hold their source and drain resistance, so Magic's diffusion and diffusion-contact resistance (585 ohm a p-diffusion contact) would count it twice. `make tech` writes a copy of the kit's Magic technology file whose extract section gives those types zero resistance and changes nothing else; taps keep theirs. Extraction reads the copy.

Magic orders its output by heap address, so it runs without address randomisation (`setarch -R`), in an environment of its own, and in one fixed folder, /tmp/pincouple-magic, taken by one run at a time under a lock file. The heap also moves with the working folder's path, which the environment carries: run folders of 98 and 117 characters gave clkinv_8's C-only capacitors in two orders, and fa_2 other last digits. So two extractions of a cell give the same text and the same cache keys wherever the project lies.

## How a value is made

Each input pin is driven by an ideal ramp in every side state of the other inputs, with every output loaded by 5 fF (free) or clamped by a DC source at its level before the edge (held). The written rise or fall capacitance is the charge from the start of the ramp to the pin's 50% crossing, over the voltage change to it, taken at a slew of 0.15 ns in the side state that gives the greatest value. The charge over the whole swing is reported beside it. A run must settle (2 ns after the ramp at least, outputs within 1% of a rail, whole-swing charge moving less than 0.1% over the last fifth of the window), or it is run again with the window doubled, at most three times, and then fails. The range attributes hold the least and greatest value of the written state over slews of 0.01, 0.04, 0.15, 0.5 and 1.5 ns.

Two cells need more than a side state. ebufn_4's Z is measured with its driver off (TE_B high), in both levels of A, by driving Z itself, and Liberty gives Z that capacitance; Z has no other output to clamp, so it has no held value. With A low, the internal node between the two pull-down devices follows Z through the upper one, whose gate is high, until that device ends in weak inversion, so the source keeps delivering a current that falls as 1/t, and no window meets the 0.1% drift rule; such a run is kept, because the threshold value is complete at the pin's crossing, and reports/pincap_tt.md lists it with the current at its end. sdfrtp_1 also has a stored state: each deck clears the flop, clocks the wanted state in, sets the side state (the clock last where it stays high), and starts the measured ramp a nanosecond later, and a run whose Q is not at the stored level then fails. A stored 1 under an asserted clear cannot exist, so those combinations are left out and listed.

Every deck loads a subset of the kit's device models (`make models`): the tt section's parameters, models_global, and only those subcircuits of models_fet.spice that the built netlists instantiate. mux4_2's pass devices are sky130_fd_pr__special_nfet_01v8, which models_fet.spice lacks; the section's legacy corner file includes that device's own model and mismatch files, and the subset copies both whole. tests/test_models.py runs one deck of each cell with the subset and with the kit's whole library and requires equal results. signoff keeps simulating with the whole library.

## How a value is proved

A written value is a charge taken at one slew, and a receiver's charge to its 50% point grows with the slew at its input (clkinv_8 A from 18.5 fF at 0.01 ns to 25.9 fF at 1.5 ns), so the direct-run proof puts the written slew on the pin. Each pin and edge is driven through two kit inverters of the column (extracted or plain), each behind a 0.07 ns ramp. The weak one is the first of inv_1, inv_2 and inv_4 whose edge at the bare pin is under 0.15 ns, and the strong one is four times its size. A wire capacitor C_w on the inverter's output sets the real pin's 20% to 80% edge to 0.15 ns: seven real copies with C_w from 0.4 to 2.2 times a first guess give C_w by interpolation, at most two wider searches follow, and the proof deck must see the edge within 1%. The proof deck holds the real receiver, in the state that gives the written value, and seven lumped loads from 0.7 to 1.3 times the measured value on copies of the same driver and wire. C_eq is the load that gives the real 50% delay, interpolated between them, and one more deck confirms it beside the real receiver within a tenth of the delay change that the limit stands for (at least 0.01 ps). A bracket that misses C_eq, or whose delays span under 1 ps and so can't resolve the limit, is run again wider (0.4 to 1.9, then 0.1 to 3.1 times), and then the case fails. The maximum step is 0.1 ps in the proof decks and 1 ps in the searches, and every vector is saved at every simulator point.

The error is the value that the Liberty writer prints, read back, less C_eq, and the limit is the larger of 5% of C_eq and 0.05 fF. A cell with a pin that misses, or a case that can't be proved, is left out of that column's library, and `make directgate` (part of `make test`) fails unless its present row on signoff/pending names the worst case (`A fall with inv_4 (strong) +6.2%`). ebufn_4's Z is proved with its driver off and sdfrtp_1's pins with the stored state set as in their pin-capacitance decks. `make test` proves every cell of the sample that its kit median keeps, and `make lib` every cell. `make lib` prints the proof's run list (build/proof/plan.txt) before its first deck.

The fixed-driver runs (`make report`) are reference data and gate nothing: inv_1 and inv_4 behind the same ramp with nothing else on the net, so each pin sees its own edge. reports/pincap_tt.md gives each pin's edge, C_eq, the written value's error, and the errors of the written state's slew curve read at that edge and of the range's two bounds. OpenSTA loads a net with the range's larger bound in max analysis and its smaller bound in min analysis, never with the written value where a range is written, so in the written side state the bound columns are what setup and hold checks meet. The range is taken over slew in that state alone, and in another side state a pin can load less than its lower bound, so that a min analysis puts more load on the net than the pin gives: in the make report of 2026-12-21, the extracted nand2_1 A fall with B low loads 1.474 fF at 0.15 ns against a lower bound of 1.750 fF. reports/pincap_tt.md counts such side states in each column.

## How a timing arc is made

The arcs follow from each cell's function, one for every input that an output depends on, with the timing sense from the function. The input is a straight ramp whose 0 to 100% time is the table's slew over 0.6, the output carries the table's load, and the delay runs from the input's 50% crossing to the output's, the transition from 20% to 80%, as the kit's tt header gives them. The step is a fiftieth of the ramp and at most 5 ps. Every output must end within 1% of its rail, or the point runs again with its window doubled, at most five times, and then fails.

Where several side states sensitise an arc, they are ranked at the four corners and the centre of the table, separately for each sense, because the kit writes a non-unate arc as a positive_unate and a negative_unate group and so do we. If one state is slowest at all five points for both output edges, the sense is one timing group without `when`, and every table comes from that state. If the slowest state changes, a single table would jump where it changes, so every sensitising state of that sense is run over the whole grid and written as a group of its own, with `when` and `sdf_cond` naming the side pins (`when : "!A1_N&A2_N&B2"`). With no case set, OpenSTA takes the worst delay and the worst slew over such groups, and the kit comparison takes the pointwise largest value of our groups of one sense. The axes are the shipped table's for the same arc. The table's bilinear interpolation is then compared with simulations at the centre of every grid cell. Along a grid line the table is linear in the other axis alone, and a line on the table's boundary is seen by one cell's centre only, so the middle of a boundary interval is simulated too wherever the table's own grid values bend across it by half the bound or more (the quadratic through three neighbouring grid values). A boundary interval whose middle reaches 0.8 of the bound is searched along its line for the error's peak, in four rounds of two points at halving spacing, because the error can peak away from the middle (on clkinv_8's cell_fall along the 1.5 ns slew, before 0.875 pF was added, it peaked about 0.31 of the way into the load interval from 0.369 to 1.382 pF). Where a point misses 5% or 2 ps, the interval's midpoint is added: on the boundary to the axis that the point lies off, at a centre to the axis that bends more, at most four times. A cell whose arcs still miss is left out of its library and stands on signoff/pending with the worst error. `make lib` prints the run list of the arcs (decks, instances and predicted CPU seconds) before it starts, and reports/timing_tt.md gives the states, the added points and the kit medians (the committed report is the full make lib's of 2026-12-20, whose check simulated grid-cell centres alone).

ebufn_4's enable arc starts Z at the rail opposite to the one it is driven to. Its disable arc pulls Z toward the opposite rail through 8.2 kOhm and times it to the moment Z has left its driven level by 10% of the swing; the transitions of that arc are Z's slope through the resistor, which STA needs but which belongs to the bench rather than the cell. Z's tables attach each load less Z's own written capacitance, because OpenSTA adds that capacitance to the net, and kit load points below it give way to one point at the capacitance itself. sdfrtp_1's clock and clear arcs set the stored state by initial conditions on the storage nodes, found in each netlist from the devices around Q, and a short run checks that each state holds. Its setup, hold, recovery, removal and pulse-width tables are found by bisection, with the probes of every open search side by side in one deck per halving.

What one of signoff's accuracy checks fails on is listed in signoff/left-out with the figures of that run, because such a check can't stand on the pending list. A row names a column and either a cell, which is then left out of that column's library whole, or a pin of a cell (`sky130_fd_sc_hd__ebufn_4/Z`, or `sky130_fd_sc_hd__ebufn_4/Z/TE_B` for the groups from one related pin), whose timing groups alone are left out while the cell and its pin capacitance stay. The merged library is built from the groups in build/lib/COLUMN/tt/written, which lack the listed timing groups, while build/lib/COLUMN/tt/cells keeps every cell group whole, and `make readback` fails if a listed group is written or an unlisted one is missing. The extracted ebufn_4 has such a row for Z, because signoff's arcs check attaches the whole table load to Z, where our tables (like the kit's) attach the load less Z's own capacitance, and its reason stands on signoff/pending as `project:z-timing:sky130_fd_sc_hd__ebufn_4`.

## Cells for mapping

Yosys maps through ABC, which uses a library's combinational cells alone and refuses a library of fewer than three cell classes. An inverter and a2bb2oi_1 are not enough, and on sets without a buffer and a two-input gate ABC's `&nf` mapper was seen to crash, so we also build one buffer and one two-input gate of the kit in both columns. They are chosen by measurement, because a cell that misses its column's kit median is left out like any other. `make candidates` measures the pin capacitance of nine candidates in both columns and writes reports/candidates_tt.md. In each column the passing buffer and the passing gate with the least predicted CPU for their arcs (make's run list) are chosen. The make candidates of 2026-12-21 chose these, with their kit medians:

| Column | Buffer | Two-input gate |
|---|---|---|
| extracted | buf_2 (9.1%) | nand2_1 (7.9%) |
| plain | clkbuf_8 (24.0%) | nand2_1 (22.5%) |

The three chosen cells are built whole, like the six cells of the specification, and the CI sample holds them. buf_2 misses the plain median (33.3% against 25%), so the plain library leaves it out and signoff/pending says so. clkbuf_8 passes in both columns and is written in both.

tests/test_mapping.py maps a small design of our own (tests/cases/mapping, a 4-bit adder with a comparator) with each written library through `abc -liberty`. `stat -liberty` must show our cells only, and Icarus Verilog runs every input vector through the design and the mapped netlist, with the kit's functional models of the mapped cells, and requires equal outputs. A library of fewer than three classes must be refused by ABC with that count, and it keeps `plan:landing:yosys-map` on signoff/pending. Yosys 0.69 hands ABC its commands through readline on a pipe, and ABC hung at 0% CPU whenever the echoed `source` line was wider than 80 columns, which a TMPDIR of 58 characters gives without a terminal. The check therefore runs Yosys with a scratch folder directly under the system's temporary folder and a wide COLUMNS.

## Make targets

| Make target | Output |
|---|---|
| `make tech` | build/magic/sky130A.tech, the kit's technology file without diffusion resistance |
| `make netlists` | build/netlists/{extracted,conly,connectivity,plain}/CELL.spice, for the cells and the proof's driving inverters |
| `make models` | build/models/tt/sky130_subset.lib.spice, the device-model subset |
| `make lib` | build/lib/COLUMN/tt/pincouple_COLUMN__tt_025C_1v80.lib, with build/meas, build/arcs and build/proof |
| `make lvs` | build/lvs/CELL.txt, netgen and the R+C device comparison |
| `make readback` | every written capacitance and timing table against the measurement it stands for |
| `make directgate` | fails when a cell that the direct-run proof leaves out has no pending row naming its worst case |
| `make plots` | build/plots/kit_error_COLUMN_tt.png, the kit error of pin capacitance per pin class, and the same counts as a section of reports/pincap_tt.md |
| `make report` | reports/pincap_tt.md and reports/timing_tt.md |
| `make candidates` | reports/candidates_tt.md, the mapping candidates' kit medians in both columns and the cells chosen |
| `make samples` | liberty/*.lib, the committed samples that signoff compares with the rebuild |

The Python packages are NumPy, SciPy, SymPy, matplotlib, pytest and pytest-xdist. `make test` runs pytest with one worker per core that it may use (`nproc`, so taskset counts) and the two columns' signoff runs side by side, each into build/signoff/COLUMN.txt, which it prints when both have ended. The table of the design reviews, with the test that covers each case, is doc/design_review.rst.

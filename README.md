# thorncal

thorncal is a combined current and voltage reference for the sleep-timer
domain of a wearable chip on SKY130. It supplies about 2 uA and about 0.78 V
from a 1.62 to 1.98 V supply over -20 to 85 C. At power-up an 8 MHz crystal
clock drives an 8-bit successive-approximation search that trims the current
until a copy of it charges a 5 pF MIM capacitor to Vref in exactly 16 clock
periods. RC oscillators that copy the current, a matching capacitor and Vref
then keep time after the crystal stops. The calibrated error is
I·16T/(C·Vref) − 1.

The current is the difference of two beta-multiplier loops in weak inversion.
Loop A is a plain nfet_01v8 pair at 1:8. Loop B pairs an nfet_01v8_lvt diode
with an nfet_01v8 K side at 1:64, so its loop voltage carries the threshold
difference of the two flavours and rises faster with temperature. Subtracting
1.5 times loop B's current from loop A's cancels the slope, and both scale as
1/R, so a res_high_po corner moves them together.

```
            vdd
             |
   +---------+------------------- core ---------------------+
   | startup --> loop A (1:8, 54k) ---+                     |
   |   senses    loop B (1:64, 228k) -+-> subtractor -> pg, pc
   +----------------------------------------|--------|-----+
                                            | iu     | pg, pc
                                            v        v
   vref <------------------------------- vgen     trim_dac --> iout (to the oscillators)
     |                                              |
     |                                              +--> iramp --> ramp (5 pF MIM) --> vramp
     +--> comp (preamp, StrongARM, SR latch) <------------------------------------------+
              | comp_out                     ^ rst, run          ^ d[7:0], cal_en
              v                              |                   |
          thorncal_cal (SystemVerilog, d_cosim) ----------------+  <-- clk (8 MHz), rst_n
```

## Blocks

| block | file | ports |
|---|---|---|
| startup | spice/startup.spice | vdd vsu vss sense_a sense_b inj_a inj_b inj_out inj_bias |
| currgen | spice/currgen.spice | vdd vss pg pc iu na nbd out vcn pa pb |
| core | spice/core.spice | vdd vsu vss pg pc iu |
| trim_dac | spice/trim_dac.spice | vdd vss pg pc d0..d7 r0..r7 cal_en iout iramp |
| vgen | spice/vgen.spice | vdd vss iin vref |
| ramp | spice/ramp.spice | vdd vss iin rst run vramp |
| comp | spice/comp.spice | vdd vss pg pc inp inn clk en out |
| thorncal | spice/thorncal.spice | vdd vss clk rst_n recal iout vref done busy |
| calibration logic | rtl/thorncal_cal.sv | clk rst_n comp_out recal, d_out[7:0] d_ramp[7:0] rst run comp_clk cal_en done busy |

The trim DAC gives (115 + code)/200 of the reference at each of its two
outputs, and each half takes its own code. After reset the logic holds 0x55
on the output half for 256 cycles, then tests the bits from 7 down to 0 on
the ramp half (reset 2 cycles, ramp 16, hold 1, compare 1). Each trial is the
bits already decided with the bit under test set and all lower bits clear.
When the search ends the output half takes the result, cal_en falls, and
done rises 16 cycles later.

Once done is high, a level on recal starts a background search that the
oscillators don't see. busy rises, the comparator wakes for 8 cycles, the
ramp half runs the same eight trials while the output half holds its code,
and the output half takes the new code on one edge, 170 cycles after the
request was taken. A result more than 12 codes from the held one needs a
second, agreeing search. The ramp half's bits and the comparator's bias
conduct between searches, so pg and pc carry the same load whether a search
runs or not, at a cost of 3.8 uA of supply current.

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit
ac86f8f (`signoff run` on every configuration in signoff/). The core, vgen,
the ramp and the comparator are simulated from their extracted layouts in
every bench, with Magic's wiring capacitance. The trim DAC is drawn and
checked by its own configuration, but the whole circuit still simulates its
schematic (signoff/pending), and the logic runs through d_cosim. The only
estimated wires are the top level's between blocks. The column "netlist"
says which: "extracted" where every block in the bench is extracted, "extracted, DAC schematic"
where the DAC's schematic shares the bench. The start-up settling row's
0.83 % at slow is the DAC's schematic: on the drawn DAC that row fails at
slow, at 1.53 % (Layout, below).
The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, res and cap high)
and fast (ff, 1.98 V, 85 C, res and cap low).

| figure | limit | netlist | tt | slow | fast |
|---|---|---|---|---|---|
| calibrated error, whole circuit (%) | within ±3 | extracted, DAC schematic | +0.06 | +0.21 | -0.32 |
| calibrated error, 5 mismatch samples (%), own row | within ±3 | extracted, DAC schematic | -0.77 to +0.25 | -0.64 to +0.78 | -0.85 to -0.03 |
| final trim code | | extracted, DAC schematic | 88 | 152 | 35 |
| supply current after calibration (uA) | at most 25 at tt | extracted, DAC schematic | 17.32 | | |
| untrimmed current, 20 samples at -20 and 85 C (uA) | 1.4 to 2.6 | extracted | 1.82 to 1.95 | 1.58 to 1.71 | 2.16 to 2.30 |
| box drift of the core current, -20 to 85 C (ppm/C) | at most 250 | extracted | 19 | 38 | 43 |
| the same, worst of 20 mismatch samples (ppm/C) | at most 250 | extracted | 68 | 69 | 102 |
| box drift of I/Vref (ppm/C) | stretch, at most 500 | extracted | 19 | 60 | 73 |
| line sensitivity, 1.62 to 1.98 V (%/V) | at most 2 | extracted | 0.49 | 0.59 | 0.41 |
| loop gain of the core's loops, -20 and 85 C (dB) | at most -3 | extracted | -5.4, -9.1 | -5.7, -9.3 | -5.2, -8.8 |
| current error 20 us after a 10 us supply ramp (%) | at most 1 | extracted, DAC schematic | 0.019 | 0.83 | 0.000 |
| output current after a 10 us supply ramp (uA), own row | 1.4 to 2.6 | extracted, DAC schematic | 1.88 | 1.64 | 2.22 |
| output current 20 us after a 1 ms supply ramp, -20 and 85 C (uA) | 1.4 to 2.6 | extracted, DAC schematic | 1.88, 1.88 | 1.64, 1.64 | 2.23, 2.22 |
| start-up current once both loops run (nA) | at most 20 | extracted, DAC schematic | 0.009 | 0.008 | 0.012 |
| Vref (V) | 0.70 to 0.86 | extracted | 0.762 | 0.776 | 0.756 |
| trim ratio at code 0 | at most 0.6 | extracted core + DAC schematic | 0.575 | 0.575 | 0.575 |
| trim ratio at code 255 | at least 1.8 | extracted core + DAC schematic | 1.850 | 1.850 | 1.850 |
| comparator offset, sigma of 30 samples (mV) | at most 3 | extracted | 1.86 | 1.77 | 2.02 |
| capacitance on vramp beyond the MIM (fF), own row | at most 40 | extracted, DAC schematic | 35.7 | 35.3 | 36.4 |
| charge at ramp start and stop (fC), own rows | within ±5.85 | extracted, DAC schematic | -4.69, 1.87 | -4.87, 2.77 | -4.82, 1.53 |
| iramp over iout below vref, own rows (fast also at 1.62 V) | 0.998 to 1.002 | extracted, DAC schematic | 0.99978 | 0.99960 | 0.99991, 0.99988 |
| vramp left after two cycles of reset (mV), own row | at most 1 | extracted, DAC schematic | 0.0004 | 0.0004 | 0.0005 |
| ramp half's bits into iramp with cal_en low (nA), own row | at most 20 | extracted core + DAC schematic | -0.001 | -0.000 | -0.004 |
| iout and vref after cal_en steps with the code held, largest deviation (%), own rows | at most 0.1 | extracted, DAC schematic | 0.005, 0.025 | 0.005, 0.020 | 0.004, 0.033 |
| background search: code against the power-up code (LSB), own row | at most 1 | extracted, DAC schematic | 0 (88) | 0 (152) | 0 (35) |
| background search: iout and vref, largest deviation (%), own rows | at most 0.1 | extracted, DAC schematic | 0.023, 0.037 | 0.012, 0.029 | 0.032, 0.070 |
| model's final code against the transistors' (LSB) | at most 1 | model | 0 (code 88) | 0 (code 152) | 0 (code 35) |
| model's yield within ±3 %, 1.62 V, -20 and 85 C, 3 samples each (%) | at least 99 | model | | 100 (99th percentile of the error 1.14 to 1.30 %) | |
| logic bench failures and unknown outputs after reset | 0 | RTL in Icarus | 0, 0 | | |
| worst setup and hold slack over slow and fast Liberty (ns), routed violations | at least 0, 0 | routed logic | 65.66, 0.112, 0 | | |

The own rows come from the calibrated-error budget, the start-up's repair
and the background recalibration. The ramp half holds 1.5 units more than the output half, which
centres the quantisation and the parasitic on vramp, so the calibrated
error falls on both sides of zero. The final codes come from the top
bench's own `code` figure in the same run. The crossings of the ranges
(slow and cold, fast and hot at low supply, passives against transistors,
sf and fs) are run by `make -j 5 crossings` outside CI, and their table is in
doc/design_notes.rst. Every row at every corner, with its margin, is in
[doc/datasheet.rst](doc/datasheet.rst), and the model's long records are in
doc/design_notes.rst. The logic's flow is described in flow/README.rst.

## Layout

Every analog block is drawn by a gdstk script of its own in layout/, which
`make layout` writes to build/layout/BLOCK.gds. `make extracted` runs
Magic's extraction of each through `signoff extract` and merges the
parallel fingers of each device (layout/parallel.py), so that the benches
run in minutes. Each block has a configuration of kind analog,
signoff/BLOCK.toml, which checks it alone (Magic and KLayout DRC, netgen
LVS, extraction and one row on the block alone). Every block but the trim
DAC has its layout key in signoff/thorncal.toml, so that every bench of the
whole circuit simulates its extraction. Devices stand in rows of shared diffusion. Every source,
drain and gate contact rises on met1 to a met2 track beside its row, and the
tracks of a net used in more than one place meet on a met3 column, where
the ports are labelled. Each NMOS group sits in a p+ ring tied to vss and
each PMOS group in an n+ ring tied to vdd, with a tap stripe in every track
band. The layers and the contact, via, ring, resistor and MIM shapes that
every script uses are in layout/shapes.py.

| block | script | area (um²) | extracted wiring (pF) | row on the block alone | tt, slow, fast |
|---|---|---|---|---|---|
| core | layout/core.py | 99,657 | 11.8 | current into 0.77 V, 1.4 to 2.6 uA | 1.878, 1.636, 2.220 |
| trim_dac | layout/trim_dac.py | 149,851 | 25.0 | iout at code 255 over code 0, 3.185 to 3.249 | 3.2173, 3.2173, 3.2173 |
| vgen | layout/vgen.py | 6,380 | 0.46 | vref at 1.9 uA, 0.70 to 0.86 V | 0.764, 0.798, 0.727 |
| ramp | layout/ramp.py | 3,488 | 0.05 | capacitance on vramp at 0.9 uA, 4.3 to 5.7 pF | 5.008, 5.626, 4.424 |
| comp | layout/comp.py | 19,197 | 0.93 | systematic offset, within ±1 mV | -0.125, 0.000, -0.250 |

The figures come from `signoff run` of each block's configuration on the
extracted layout in the clean-clone CI run on commit ac86f8f, the DAC's
from `signoff run signoff/trim_dac.toml` on its third layout (commit
43b0f21). Every configuration ends with SIGNOFF PASS. 455 fF of vgen's
wiring is Magic counting the met4 over its MIM plates as capacitance to the
bottom plate, which the top plate shields.

![core layout](doc/core_layout.png)

| group of the core | arrangement |
|---|---|
| loop A | xma1 (4 units) and xma3 between the two halves of xma2 (32) in each of two rows, dummies at the ends |
| loop B | xmb5 and xmb1 units as 5 1 5 1 5 between dummies, two rows of xmb2 (128) above and two below |
| resistors | xra as 5 and xrb as 23 straight segments of about 31 um, xrb split around xra, a shorted dummy at each end |
| PMOS mirrors | xpa3 and xpa4, and xpb3 and xpb4, mirrored about a shared vdd with their cascodes outside, xpa5 and xpa6 beside them, dummies at the ends |
| pg and iu units | a block four pairs wide beside the other groups, pg and iu pairs alternating, dummies at the ends |

The core's start-up pull-up has its own well on vsu. The kit's res_high_po
model gives every segment its own head, so the segmented resistors are
about 3 % higher than single ones, and xrb was retuned on the extracted
core.

![trim DAC layout](doc/trim_dac_layout.png)

The trim DAC's 743 units of both halves stand in one array of 47 rows of
eight slots, with a dummy unit at each row end and a dummy row at the top
and bottom. Each slot holds one bit's output unit and ramp unit on one
diffusion around a shared vdd source, so the halves alternate unit by unit,
and every other column is mirrored. Each bit fills whole rows placed in pairs
about the centre row (bit 3 is the centre row, and bits 0 to 2 with the half
unit share two mixed rows beside it, slot for slot symmetric), so every
bit's centroid lies within 1.5 um of the array's centre, bit 0's single
units aside. Each bit and half's cascodes stand on one island of shared
diffusion in rows below the array, the output half's above the switch row
and the ramp half's below it, so that the long wires through the array are
the units' drains, which the cascodes hold. The cascodes' gates join on
poly bars contacted at the left edge, a vdd track runs between every two
output cascode drains, a vdd plate covers the ramp half's cascode rows, and
8 um separate one bit's ramp side from the next bit's output switches.
The switches, the bit inverters and the ramp half's gating stand in one row
along the bottom edge, and the four filter resistors at the left between
dummies. In the array's track bands a vdd track separates the output half's
wires from the ramp half's.

The whole circuit still simulates the DAC's schematic. On the DAC's
extraction it misses two rows that the schematic meets (signoff/pending
and doc/design_notes.rst, Drawn blocks): the current's settling after the
supply ramp at slow (1.53 % against 1 %), which pg's 2.7 pF of wiring sets,
and iout's largest deviation through a background search (0.197 % against
0.1 %).

![comparator layout](doc/comp_layout.png)

The comparator's input pair and the latch's input pair are each drawn as two
w=2 fingers a side in two crossed rows (ABAB over BABA) between dummies, and
every differential row of the preamp and the latch has a twin row with set
and reset exchanged, so that both sides see the same wiring. The eight load
segments alternate between the two sides, between two shorted dummies.

![vgen layout](doc/vgen_layout.png) ![ramp layout](doc/ramp_layout.png)

vgen's lvt diode sits in its own ring beyond the filter resistor, 12.6 um
from the plates, and the resistor lies between two shorted dummies. The
ramp's four plates stand in a square with the reset and run switches below
the middle of its lower edge, and vramp rises from their drains on one met4
strip up the gap between the plates toward the comparator.

## Use

The project needs ngspice 45, Verilator, Icarus Verilog, Magic, netgen,
KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command installed
on the design machines. `signoff run` prints its verdict on the last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make calibrate` | builds the logic for d_cosim and the extracted blocks, and runs one calibration of the whole circuit at the typical corner, printing its figures |
| `make test` | makes the Python environment, builds the logic and the extracted core, runs pytest and then `signoff run` on every configuration in signoff/ |
| `make gmid` | regenerates the gm/ID tables in sizing/ |
| `make loops` | regenerates the loop table in sizing/ and ranks the loop pairs |
| `make drift-terms` | ranks each core device's share of the drift spread under mismatch |
| `make -j 5 crossings` | runs each block's shortest bench once at the crossings of the ranges, outside CI, and writes build/crossings/table.md |
| `make layout` | draws every block into build/layout/BLOCK.gds |
| `make extracted` | extracts every drawn block and merges its parallel fingers into build/extracted/BLOCK_merged.spice, the netlists the benches simulate |
| `make layout-picture` | redraws doc/BLOCK_layout.png from those GDS files |
| `make flow` | takes the calibration logic through OpenROAD-flow-scripts into build/flow and prints its slacks and routing violations |
| `make flow-picture` | runs the flow and redraws doc/logic_routed.png from its GDS |
| `make -j 4 records` | runs the model's long records outside CI (every code of the DAC, the error against temperature after a calibration at each end, 100,000 dies of yield, one traced calibration, the search charge and recalibration periods) into build/records |
| `make datasheet` | runs the records and redraws the datasheet's plots, doc/datasheet_*.png |
| `make datasheet-table RUN="..."` | rewrites the datasheet's table of rows, doc/datasheet_rows.rst, from the last `signoff run` of signoff/thorncal.toml, naming that run |
| `make datasheet-recalibration RUN="..."` | rewrites the datasheet's tables of average supply current and recalibration period, doc/datasheet_recalibration.rst, from the recalibration records, naming their run |

`.ci/run` calls `make test`. The limits come from `signoff/thorncal.limits.toml`,
a locked copy that the project never edits. Rows that are not met yet, and
parts that are not built yet, are listed in `signoff/pending`.

More detail is in doc/datasheet.rst (ports, power-up sequence, every row at
every corner, curves), doc/design_notes.rst (loop choice, design failures,
the model and its records) and doc/design_review.rst (the review findings
and the tests that cover them).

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
c49d0c3 (`signoff run` on signoff/thorncal.toml and signoff/core.toml). The
core (start-up and current generator) is simulated from its extracted layout
in every bench, with Magic's wiring capacitance. The other blocks are
schematics with estimated wire loads. The column "netlist" says which:
"extracted core" where the bench holds the core alone, "extracted core +
schematic" where schematic blocks share the bench.
The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, res and cap high)
and fast (ff, 1.98 V, 85 C, res and cap low).

| figure | limit | netlist | tt | slow | fast |
|---|---|---|---|---|---|
| calibrated error, whole circuit (%) | within ±3 | extracted core + schematic | +0.06 | +0.21 | -0.32 |
| calibrated error, 5 mismatch samples (%), own row | within ±3 | extracted core + schematic | -0.21 to +0.22 | -0.22 to +0.62 | -0.33 to +0.21 |
| final trim code | | extracted core + schematic | 88 | 152 | 35 |
| supply current after calibration (uA) | at most 25 at tt | extracted core + schematic | 17.32 | | |
| untrimmed current, 20 samples at -20 and 85 C (uA) | 1.4 to 2.6 | extracted core | 1.82 to 1.95 | 1.58 to 1.71 | 2.16 to 2.30 |
| box drift of the core current, -20 to 85 C (ppm/C) | at most 250 | extracted core + vgen | 19 | 38 | 43 |
| the same, worst of 20 mismatch samples (ppm/C) | at most 250 | extracted core + vgen | 68 | 69 | 102 |
| box drift of I/Vref (ppm/C) | stretch, at most 500 | extracted core + vgen | 19 | 60 | 73 |
| line sensitivity, 1.62 to 1.98 V (%/V) | at most 2 | extracted core | 0.49 | 0.59 | 0.41 |
| loop gain of the core's loops, -20 and 85 C (dB) | at most -3 | extracted core | -5.4, -9.1 | -5.7, -9.3 | -5.2, -8.8 |
| current error 20 us after a 10 us supply ramp (%) | at most 1 | extracted core + schematic | 0.018 | 0.80 | 0.000 |
| output current after a 10 us supply ramp (uA), own row | 1.4 to 2.6 | extracted core + schematic | 1.88 | 1.64 | 2.22 |
| output current 20 us after a 1 ms supply ramp, -20 and 85 C (uA) | 1.4 to 2.6 | extracted core + schematic | 1.88, 1.88 | 1.64, 1.64 | 2.23, 2.22 |
| start-up current once both loops run (nA) | at most 20 | extracted core + schematic | 0.009 | 0.008 | 0.012 |
| Vref (V) | 0.70 to 0.86 | extracted core + schematic | 0.762 | 0.776 | 0.756 |
| trim ratio at code 0 | at most 0.6 | extracted core + schematic | 0.575 | 0.575 | 0.575 |
| trim ratio at code 255 | at least 1.8 | extracted core + schematic | 1.850 | 1.850 | 1.850 |
| comparator offset, sigma of 30 samples (mV) | at most 3 | schematic | 2.18 | 2.10 | 2.26 |
| capacitance on vramp beyond the MIM (fF), own row | at most 40 | extracted core + schematic | 35.2 | 34.8 | 35.9 |
| charge at ramp start and stop (fC), own rows | within ±5.85 | extracted core + schematic | -4.40, 1.64 | -4.60, 2.34 | -4.54, 1.35 |
| iramp over iout below vref, own rows (fast also at 1.62 V) | 0.998 to 1.002 | extracted core + schematic | 0.99975 | 0.99957 | 0.99989, 0.99984 |
| vramp left after two cycles of reset (mV), own row | at most 1 | extracted core + schematic | 0.0003 | 0.0003 | 0.0004 |
| ramp half's bits into iramp with cal_en low (nA), own row | at most 20 | extracted core + schematic | -0.001 | -0.000 | -0.004 |
| iout and vref after cal_en steps with the code held, largest deviation (%), own rows | at most 0.1 | extracted core + schematic | 0.003, 0.027 | 0.003, 0.021 | 0.002, 0.035 |
| background search: code against the power-up code (LSB), own row | at most 1 | extracted core + schematic | 0 (88) | 0 (152) | 0 (35) |
| background search: iout and vref, largest deviation (%), own rows | at most 0.1 | extracted core + schematic | 0.015, 0.035 | 0.011, 0.027 | 0.030, 0.067 |
| model's final code against the transistors' (LSB) | at most 1 | model | 0 (code 88) | 0 (code 152) | 0 (code 35) |
| model's yield within ±3 %, 1.62 V, -20 and 85 C, 3 samples each (%) | at least 99 | model | | 100 (99th percentile of the error 0.94 to 1.20 %, 95 % lower bound 99.985) | |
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

![core layout](doc/core_layout.png)

The core is drawn by layout/core.py as one flat cell, which `make layout`
writes to build/layout/core.gds. `make extracted` runs Magic's extraction
through `signoff extract` and merges the parallel fingers of each device
(layout/parallel.py), so that the benches run in minutes. Devices stand in
rows of shared diffusion. Every source, drain and gate contact rises on met1
to a met2 track beside its row, and the tracks of a net used in more than one
place meet on a met3 bus, where the ports and the probed nets (pa, na, pb,
nbd, sb) are labelled. Each NMOS group sits in a p+ ring tied to vss and each
PMOS group in an n+ ring tied to vdd, with a tap stripe in every track band
for the latch-up rules. The start-up's pull-up has its own well on vsu.

| group | arrangement |
|---|---|
| loop A | xma1 (4 units) and xma3 between the two halves of xma2 (32) in each of two rows, dummies at the ends |
| loop B | xmb5 and xmb1 units as 5 1 5 1 5 between dummies, two rows of xmb2 (128) above and two below |
| resistors | xra as 5 and xrb as 23 straight segments of about 31 um, xrb split around xra, a shorted dummy at each end |
| PMOS mirrors | xpa3 and xpa4, and xpb3 and xpb4, mirrored about a shared vdd with their cascodes outside, xpa5 and xpa6 beside them, dummies at the ends |
| DAC units | a block four pairs wide beside the other groups, pg and iu pairs alternating, dummies at the ends |

signoff/core.toml checks the drawn core alone (Magic and KLayout DRC, netgen
LVS, extraction, the core_iu bench and the planted layout fault), and ends
with SIGNOFF PASS in the run above. The cell is 99,657 um² with 11.8 pF of
extracted wiring capacitance, about 2.05 pF of it on pg. Its current into
0.77 V is 1.88, 1.64 and 2.22 uA at tt, slow and fast. The kit's
res_high_po model gives every segment its own head, so the segmented
resistors are about 3 % higher than single ones, and xrb was retuned on the
extracted core.

## Use

The project needs ngspice 45, Verilator, Icarus Verilog, Magic, netgen,
KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command installed
on the design machines. `signoff run` prints its verdict on the last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make calibrate` | builds the logic for d_cosim and the extracted core, and runs one calibration of the whole circuit at the typical corner, printing its figures |
| `make test` | makes the Python environment, builds the logic and the extracted core, runs pytest and then `signoff run` on every configuration in signoff/ |
| `make gmid` | regenerates the gm/ID tables in sizing/ |
| `make loops` | regenerates the loop table in sizing/ and ranks the loop pairs |
| `make drift-terms` | ranks each core device's share of the drift spread under mismatch |
| `make -j 5 crossings` | runs each block's shortest bench once at the crossings of the ranges, outside CI, and writes build/crossings/table.md |
| `make layout` | draws the core into build/layout/core.gds |
| `make extracted` | extracts the drawn core and merges its parallel fingers into build/extracted/core_merged.spice, the netlist the benches simulate |
| `make layout-picture` | redraws doc/core_layout.png from that GDS |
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

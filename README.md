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
| trim_dac | spice/trim_dac.spice | vdd vss pg pc d0..d7 cal_en iout iramp |
| vgen | spice/vgen.spice | vdd vss iin vref |
| ramp | spice/ramp.spice | vdd vss iin rst run vramp |
| comp | spice/comp.spice | vdd vss pg pc inp inn clk en out |
| thorncal | spice/thorncal.spice | vdd vss clk rst_n iout vref done |
| calibration logic | rtl/thorncal_cal.sv | clk rst_n comp_out, d[7:0] rst run comp_clk cal_en done |

The trim DAC gives (115 + code)/200 of the reference at each of its two
outputs. After reset the logic holds code 0x55 for 256 cycles, then tests the
bits from 7 down to 0 (reset 2 cycles, ramp 16, hold 1, compare 1). Each
trial is the bits already decided with the bit under test set and all lower
bits clear. When the search ends cal_en falls, which powers down the
comparator and the ramp half of the DAC, and done rises 128 cycles later once
pg has settled again.

## Results

Every figure below comes from the schematic, from one run of
`signoff run signoff/thorncal.toml` made before the core was drawn. The
section Layout gives the core's figures on its extracted netlist. The
corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, res and cap high)
and fast (ff, 1.98 V, 85 C, res and cap low).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| calibrated error, whole circuit (%) | within ±3 | 0.60 | 0.28 | 0.93 |
| final trim code | | 86 | 150 | 33 |
| supply current after calibration (uA) | at most 25 at tt | 13.3 | | |
| untrimmed current, 20 samples at -20 and 85 C (uA) | 1.4 to 2.6 | 1.80 to 2.03 | 1.54 to 1.76 | 2.17 to 2.42 |
| box drift of the core current, -20 to 85 C (ppm/C) | at most 250 | 48 | 64 | 44 |
| box drift of I/Vref (ppm/C) | stretch, at most 500 | 38 | 74 | 66 |
| line sensitivity, 1.62 to 1.98 V (%/V) | at most 2 | 0.31 | 0.36 | 0.28 |
| current error 20 us after a 10 us supply ramp (%) | at most 1 | 0.001 | 0.21 | 0.000 |
| output current after a 10 us supply ramp (uA), own row | 1.4 to 2.6 | 1.92 | 1.65 | 2.30 |
| output current 20 us after a 1 ms supply ramp, -20 and 85 C (uA) | 1.4 to 2.6 | 1.92 | 1.65 to 1.66 | 2.30 |
| start-up current once both loops run (nA) | at most 20 | 0.009 | 0.008 | 0.013 |
| Vref (V) | 0.70 to 0.86 | 0.765 | 0.778 | 0.763 |
| trim ratio at code 0 | at most 0.6 | 0.575 | 0.575 | 0.575 |
| trim ratio at code 255 | at least 1.8 | 1.850 | 1.850 | 1.850 |
| comparator offset, sigma of 30 samples (mV) | at most 3 | 1.93 | 1.73 | 2.08 |
| capacitance on vramp beyond the MIM (fF) | at most 40 | 24.9 | 19.6 | 26.8 |
| charge at ramp start and stop (fC) | within ±5.85 | -2.20, 1.19 | -2.28, 0.96 | -2.30, 2.13 |
| iramp over iout below vref | 0.998 to 1.002 | 0.9993 | 0.9997 | 0.9981 |
| iramp half with cal_en low (nA) | at most 20 | 0.04 | 0.01 | 0.15 |

The last four lines are the project's own rows, from the calibrated-error budget.
The three start-up lines come from `signoff sim` runs of the startup and
startup_slow benches after the start-up was redrawn to sense against a
threshold current (doc/design_notes.rst, "Start-up that died on a slow ramp").
The final codes come from the top bench's own `code` figure in the same run.
The model, the logic's sign-off benches and the flow are not built yet, and
stand in `signoff/pending`.

## Layout

![core layout](doc/core_layout.png)

The core (start-up and current generator) is drawn by layout/core.py as one
flat cell, which `make layout` writes to build/layout/core.gds. Devices stand
in rows of shared diffusion. Every source, drain and gate contact rises on
met1 to a met2 track beside its row, and the tracks of a net used in more than
one place meet on a met3 bus at the left edge, where the ports and the probed
nets (pa, na, pb, nbd, sb) are labelled. Each NMOS group sits in a p+ ring
tied to vss and each PMOS group in an n+ ring tied to vdd, with a tap stripe
in every track band for the latch-up rules. The start-up's pull-up has its own
well on vsu. The unit's W and L are constants at the top of the script.

| group | arrangement |
|---|---|
| loop A | xma1 (4 units) and xma3 between the two halves of xma2 (32) in each of two rows, dummies at the ends |
| loop B | xmb5 and xmb1 units as 5 1 5 1 5 between dummies, two rows of xmb2 (128) above and two below |
| resistors | xra as 5 and xrb as 23 straight segments of 31 um, xrb split around xra, a shorted dummy at each end |
| PMOS mirrors | xpa3 and xpa4, and xpb3 and xpb4, mirrored about a shared vdd with their cascodes outside, xpa5 and xpa6 beside them, dummies at the ends |
| DAC units | 56 rows of 4 unit pairs and one of a single pair, pg and iu pairs interleaved, the two rows either side of a pgn and iun band drawn alike, dummies at the ends |

signoff/core.toml checks the drawn core alone (Magic and KLayout DRC, netgen
LVS, extraction and the core_iu bench), and signoff/thorncal.toml simulates
the extracted core in every bench. The cell is 99,657 um² with 11.8 pF of
extracted wiring capacitance, 2.1 pF of it on pg. The DAC units are folded into
a block as tall as the column of the other groups and placed beside it, each
side with its own met3 bus, and met4 straps join vdd, pg and pc across. Gate
poly leaves the diffusion only as a neck under its contact, because the heads
of the long unit gates over the well were most of the load on pg.
The figures below come from `signoff sim` of the core benches on the extracted
core.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| core current into 0.78 V at -20 C (uA) | | 1.887 | 1.642 | 2.237 |
| box drift of the core current (ppm/C) | at most 250 | 45.3 | 73.3 | 21.8 |
| line sensitivity (%/V) | at most 2 | 0.49 | 0.60 | 0.41 |
| loop gain, worst of -20 and 85 C (dB) | at most -3 | -5.45 | -5.71 | -5.18 |
| box drift of I/Vref (ppm/C) | stretch, at most 500 | 40.9 | 86.2 | 44.9 |

The extracted current is about 3% lower because the kit's res_high_po model
gives every instance its own head (about 300 ohm and 0.25 um of body), so the
segmented xra and xrb are about 3% higher than the single resistors of the
schematic. The head has no temperature coefficient, which also moves the
drift.

## Use

The project needs ngspice 45, Verilator, Icarus Verilog, the sky130A PDK under
`$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command installed
on the design machines. `signoff run` prints its verdict on the last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make calibrate` | builds the logic for d_cosim and runs one calibration of the whole circuit at the typical corner, printing its figures |
| `make test` | makes the Python environment, builds the logic, runs pytest and then `signoff run` on every configuration in signoff/ |
| `make gmid` | regenerates the gm/ID tables in sizing/ |
| `make loops` | regenerates the loop table in sizing/ and ranks the loop pairs |
| `make layout` | draws the core into build/layout/core.gds |
| `make layout-picture` | redraws doc/core_layout.png from that GDS |

`.ci/run` calls `make test`. The limits come from `signoff/thorncal.limits.toml`,
a locked copy that the project never edits. Rows that are not met yet, and
parts that are not built yet, are listed in `signoff/pending`.

More detail is in doc/design_notes.rst (loop choice and design failures) and
doc/design_review.rst (the review findings and the tests that cover them).

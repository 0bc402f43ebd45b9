thorncal datasheet
==================

thorncal is a current and voltage reference for a sleep-timer domain on
SKY130. It supplies about 2 uA at iout and about 0.78 V at vref from a 1.62
to 1.98 V supply over -20 to 85 C. At power-up an 8 MHz crystal clock drives
an 8-bit successive-approximation search that trims the current until a copy
of it charges an on-chip 5 pF MIM capacitor to vref in exactly 16 clock
periods. An RC oscillator that copies iout into a matching capacitor and
compares against vref then keeps its period after the crystal stops. The
calibrated error is I·16T/(C·Vref) − 1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     -
   * - clk
     - input
     - 8 MHz crystal clock, needed from the release of rst_n until done rises and while busy is high
   * - rst_n
     - input
     - active-low reset of the calibration logic, whose release starts the search
   * - recal
     - input
     - request for a background search, a level taken while done is high and busy is low
   * - busy
     - output
     - high while a search runs, the power-up one included, until the new code has reached iout
   * - iout
     - output
     - trimmed current, sourced from vdd into the diode of an oscillator's NMOS mirror
   * - vref
     - output
     - reference voltage behind 7 kohm and 10 pF, for gate loads only
   * - done
     - output
     - high once the search has ended and iout has settled, held until the next reset

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 1.62 to 1.98 V, ramped in 10 us to 1 ms
   * - temperature
     - -20 to 85 C
   * - clock
     - 8 MHz (T = 125 ns) with edges of a few ns
   * - iout load
     - diode-connected nfet_01v8 (the benches use w=4 l=4), below about 1.0 V
   * - vref load
     - MOS gates only (the benches load it with a second comparator input)

Power-up sequence
-----------------

The core starts by itself when vdd ramps, and the start-up turns off once
both of its loops conduct. rst_n must be held low until vdd is within its
range. Each phase below counts clock cycles from the first rising edge of
clk after rst_n is released.

.. list-table::
   :header-rows: 1

   * - phase
     - cycles
     - time at 8 MHz
     - outputs
   * - wait
     - 256
     - 32 us
     - code 0x55 (1.0 times the reference), the core and pg settle
   * - search, bits 7 to 0
     - 8 × 20
     - 20 us
     - each bit: reset 2, ramp 16, hold 1, compare 1
   * - settle
     - 16
     - 2 us
     - iout takes the result, cal_en falls, and the ramp half's bits and the comparator go idle
   * - done
     - held
     -
     - done rises and busy falls 432 cycles (54 us) after the release of rst_n

The two halves of the DAC take separate codes. The ramp half takes each
trial code, which is the bits already decided with the bit under test set
and every lower bit clear, and a bit is cleared when vramp ends above vref.
The output half holds 0x55 until the search ends and then takes the result
on one clock edge. The code is held in registers until the next reset or
background search, so the clock can stop once done is high.

.. image:: datasheet_search.png
   :alt: vramp against vref during one calibration at tt, with the trial codes

One calibration of the whole circuit at tt (``make datasheet`` on commit
c49d0c3, extracted core and schematic blocks), with the ramp half's trial
code written at each strobe. It ends at code 88.

Background recalibration
------------------------

Once done is high, the system can rerun the search while the oscillators
keep running on iout and vref. It starts the crystal, raises recal, waits
for busy to rise, lowers recal, and stops the crystal once busy has fallen.
recal passes two synchronising flops, so the request is taken on the third
rising edge of clk. A level held high starts exactly one search, and the
logic takes a new request only after it has seen recal low. A request
raised during the power-up search is served by that search when the system
follows this handshake.

.. list-table::
   :header-rows: 1

   * - phase
     - cycles
     - time at 8 MHz
     - outputs
   * - synchronise
     - 2
     - 0.25 us
     - recal passes two flops
   * - wake
     - 8
     - 1 us
     - busy and cal_en rise, the comparator's bias settles, iout holds its code
   * - search, bits 7 to 0
     - 8 × 20
     - 20 us
     - as at power-up, on the ramp half only
   * - release
     - 2
     - 0.25 us
     - iout takes the new code on one edge, cal_en falls, then busy falls

A background result reaches iout only if it lies within 12 codes of the held
code, which covers the drift of the core over the whole temperature range.
Otherwise a second search follows at once (20 us more), and iout takes its
result only if the two agree within one code. A clock that stalls during a
ramp therefore cannot move iout by several percent. When the code moves,
iout steps by the code's difference, one LSB being 0.27 to 0.79 % of the
trimmed current. The ramp half's bits and the comparator's bias conduct
between searches, so iout and vref stay still while a search runs:

.. list-table:: One background search after a power-up calibration (background bench, clean-clone CI run on commit ac86f8f, extracted core, vgen, ramp and comparator, DAC schematic)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - power-up and background code
     - 88, 88
     - 152, 152
     - 35, 35
   * - largest deviation of iout during the search (%)
     - 0.023
     - 0.012
     - 0.032
   * - largest deviation of vref during the search (%)
     - 0.037
     - 0.029
     - 0.070
   * - time error gathered by an oscillator over the search (ns)
     - 0.63
     - 0.58
     - 0.68
   * - supply current before and during the search (uA)
     - 17.3, 19.1
     - 14.4, 15.8
     - 21.7, 23.8
   * - request to busy falling (us)
     - 21.5
     - 21.5
     - 21.5

.. include:: datasheet_recalibration.rst

Electrical characteristics
--------------------------

Every row of the specification and every own row of the project is below,
with the least margin over all corners, samples and temperatures. The
corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, res and cap high)
and fast (ff, 1.98 V, 85 C, res and cap low). Where a row sweeps
temperature or draws mismatch samples, the cell gives the range of its
values. The column "from" names the netlist. "extracted blocks" means that
every block in the bench is simulated from Magic's extraction of its drawn
layout. "extracted blocks, DAC schematic" means that the trim DAC's
schematic shares the bench, as in every bench of the whole circuit. The top
level's wires between blocks are estimates, and the calibration logic runs
through d_cosim. "model" is the Python model fed by block runs of the same
netlists at the same corner. Each block's own configuration in signoff/
adds DRC, LVS and one row on the block alone (Layout).

.. include:: datasheet_rows.rst

Typical curves
--------------

.. image:: datasheet_temperature.png
   :alt: iout at the wait code and vref against temperature at three corners

.. image:: datasheet_supply.png
   :alt: iout at the wait code against supply at three corners

.. image:: datasheet_trim.png
   :alt: iout against trim code at three corners

The three curves come from the model's block runs of ``make records`` on
commit c49d0c3 (model/decks/drift.sp and model/decks/dac_linearity.sp with the extracted
core), at the wait code and at every code.

Calibration model
-----------------

model/thorncal_model.py replays the search of rtl/thorncal_cal.sv on the
trim DAC's measured steps, the ramp's capacitance, charge and current ratio,
vref and the comparator's offset and noise, all taken from block runs at
the same corner in the same bench run. Its code agrees with the whole
circuit's at every corner, and its Monte Carlo gives the yield at the
slow corner.

.. list-table:: Model against the whole circuit (model_check, clean-clone CI run on commit ac86f8f)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - final code, model and transistors
     - 88, 88
     - 152, 152
     - 35, 35
   * - calibrated error, model and transistors (%)
     - +0.063, +0.062
     - +0.212, +0.211
     - -0.315, -0.316
   * - vref (V)
     - 0.762
     - 0.776
     - 0.756
   * - capacitance on vramp beyond the MIM, with the top level's wire (fF)
     - 45.7
     - 45.3
     - 46.4
   * - charge at the run edges, start and stop together (fC)
     - -2.83
     - -2.10
     - -3.29
   * - comparator noise estimate (uV rms)
     - 216
     - 189
     - 249
   * - box drift of iout and of iout/vref (ppm/C)
     - 19, 20
     - 39, 60
     - 43, 73

.. list-table:: Model yield at slow and 1.62 V (model_yield, clean-clone CI run on commit ac86f8f, 20,000 dies a sample)
   :header-rows: 1

   * - temperature
     - yield within ±3 % (%)
     - 99th percentile of the error (%)
     - sigma of the error (%)
     - unit, halves and core sigma (%)
     - comparator offset sigma (mV)
   * - -20 C, samples 1 to 3
     - 100, 100, 100
     - 1.21, 1.20, 1.30
     - 0.45, 0.45, 0.49
     - 2.9 to 3.6, 0.26 to 0.31, 1.8 to 2.4
     - 2.34, 2.46, 2.76
   * - 85 C, samples 1 to 3
     - 100, 100, 100
     - 1.14, 1.14, 1.20
     - 0.42, 0.42, 0.45
     - 2.5 to 3.0, 0.21 to 0.26, 1.8 to 2.4
     - 2.39, 2.45, 2.69

With no die of 20,000 outside ±3 %, the one-sided 95 % lower confidence
bound on the yield (Clopper-Pearson, from scipy) is 99.985 % in each
sample.

The sigmas come from separate instances in each sample's own run (64 DAC
units, 12 DACs, 8 cores and 8 comparators), so they vary from sample to
sample. The 100,000-die record of ``make records`` on commit c49d0c3 gave
100 % at both temperatures, with a 99.99th percentile of 1.68 to 1.83 % and
a worst die of 1.76 to 2.27 %.

After a calibration at -20, 27 or 85 C, the error of an oscillator made of
iout, a matching capacitor and vref stays within 0.24 % at tt, 0.81 % at
slow and 0.98 % at fast over -20 to 85 C (``make records``, the model on
its block runs, the capacitor's own drift left out).

Records too long for CI are made by ``make records`` and listed in
doc/design_notes.rst with their runs.

.. image:: datasheet_yield.png
   :alt: histogram of the calibrated error of 100,000 model dies at slow, -20 and 85 C

Comparator noise
----------------

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the comparator's noise is an estimate. model/decks/comp_noise.sp
runs ``.noise`` on the preamp at its operating point just before the
strobe, with both inputs at 0.78 V and the latch's input pair as its load.
It integrates the output noise from 20 kHz, about one over the 52 us of a
calibration, to 10 GHz and divides by the preamp's gain.

The estimate leaves out the StrongARM latch's own noise during
regeneration, which the preamp's gain of about 8 divides, noise slower than
20 kHz, which holds still through one search and acts as offset, the kT/C
noise of the 5 pF ramp capacitor (29 uV), the noise of the core's current
averaged over the 2 us ramp, and vref's noise through its filter. The model
draws the estimate as independent noise at each of the eight strobes.

Layout
------

Every analog block is drawn by its own script in layout/ and checked alone
by its configuration in signoff/ (DRC in Magic and KLayout, LVS in netgen,
Magic's extraction and one row on the block alone, every configuration
ending with SIGNOFF PASS in the CI run on commit ac86f8f).

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - extracted wiring (pF)
     - in the whole circuit
   * - core
     - 99,657
     - 11.8
     - extracted
   * - trim_dac
     - 149,851
     - 25.0
     - schematic (known limits)
   * - vgen
     - 6,380
     - 0.46
     - extracted
   * - ramp
     - 3,488
     - 0.05
     - extracted
   * - comp
     - 19,197
     - 0.93
     - extracted

.. image:: core_layout.png
   :alt: layout of the core

.. image:: trim_dac_layout.png
   :alt: layout of the trim DAC

.. image:: comp_layout.png
   :alt: layout of the comparator

.. image:: vgen_layout.png
   :alt: layout of vgen

.. image:: ramp_layout.png
   :alt: layout of the ramp

.. image:: logic_routed.png
   :alt: routed calibration logic

The calibration logic is placed and routed by the stock OpenROAD flow on
sky130hd at 8 MHz (flow/README.rst).

Known limits
------------

Every row of the specification is met in the run that the table names, but
the current's settling after a supply ramp fails at slow on the drawn trim
DAC (first item below), since that run simulates the DAC's schematic.
signoff/pending holds it as one item of the project's own, the trim DAC's
extraction in the whole circuit. The other items are thin margins or
effects that no row holds.

* On the drawn trim DAC the current is 1.53 % from its final value 20 us
  after a 10 us supply ramp at the slow corner, which fails the 1 % limit
  (0.83 % with the DAC's schematic, in the table's run), because pg carries
  the gates of every DAC unit and the output half's cascode gate sits
  behind its 408 kohm filter. It comes within 1 % 20.8 us after the ramp
  and within 0.033 % 32 us after it, so the wait of 32 us before the search
  covers it. The figures come from the startup bench at slow on commit
  1abdb49 with every analog block extracted, the DAC's included (design
  notes, Drawn blocks).
* vramp carries about 46 fF beyond the MIM in the whole circuit, of which
  10 fF is the top level's wire estimate, against the 40 fF line of the
  error budget. The ramp bench's own row (at most 40 fF) holds the ramp and
  the comparator's input alone. The calibrated error of the whole circuit
  includes all of it, and the ramp half's extra 1.5 units centre it.
* In the model the kept code's ramp ends 1.5, 0.9 and 3.5 mV under vref at
  tt, slow and fast (model_check's block runs in the release run on commit
  d70aa89), against a noise estimate of 0.34 to 0.48 mV rms. At slow a
  real part can therefore end one code lower in a few calibrations out of
  a thousand, a step of 0.37 % of the current. The model's yield draws that
  noise.
* The ramp half of the DAC and the comparator's bias conduct between
  searches, so that a background search leaves iout and vref still. They
  cost 3.8 uA of the supply current at tt. Holding the output half and iu
  on gate lines of their own would save it, at the cost of a redrawn core
  and a wait of about 32 us in each search.
* At ff, 1.62 V, 85 C with R and C low (outside the three signed-off
  corners), a background search moves iout by -0.129 % for about 100 ns at
  the end of bit 7's ramp, where the trial 0x80 ramps vramp to 1.21 V.
  Every other crossing stays within 0.04 % (design notes, crossings).
* A background search moves iout by one whole step when the code moves,
  0.27 to 0.79 % of the current per code. The window rule bounds a single
  search's move at 12 codes unless a second search agrees.
* At ff, 1.98 V, 85 C with res and cap high (outside the three signed-off
  corners), vref falls to 0.702 V on the extracted core and vgen against
  the 0.70 V limit.
* The start charge of the ramp is -4.7 to -4.9 fC against its ±5.85 fC
  row.
* Loop B of the core has its least loop-gain margin at -20 C (-5.2 dB at
  fast against -3 dB).
* The comparator noise is an estimate from ``.noise`` and leaves out the
  terms listed above.
* The core, vgen, the ramp and the comparator were simulated from their
  extracted layouts, and the top level's wires between blocks are
  estimates. The trim DAC is drawn and passes DRC and LVS, but the whole
  circuit simulates its schematic, because on its extraction the current's
  settling after the supply ramp (first item) and iout through a
  background search (0.197 % at tt) miss their rows (design notes, Drawn
  blocks). The calibration logic is routed
  but its layout is not part of the analog netlist.

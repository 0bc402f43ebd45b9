Design review
=============

The plan was reviewed before any sizing, by reading and hand calculation
against the kit's model files. Each finding below had a failing case. The
table gives the fix and the test or run that covers it. A second reading of
the plan added the last row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Two weak-inversion loops on res_high_po both scale as T/R, so their
       difference drifts by about 2790 ppm/C. A weak loop against a strong one
       cancels only at typical and splits apart at the res corners.
     - high
     - Both loops run in weak inversion and scale as 1/R. Loop B gets its
       steeper slope from the threshold difference of nfet_01v8_lvt and
       nfet_01v8 in its 1:K pair. The pair was chosen from the loop table
       (``make loops``) with k at 3 or below.
     - ``make loops``; core_temp and core benches at all three corners
   * - DR-2
     - Keeping the wait code's lower bits in the first trial (0xD5) ends the
       search at 0x7F for a slow-corner target of 170, and 0x57 instead of
       0x5A at typical. A model that replays the same search agrees, so the
       model row cannot catch it.
     - high
     - Each trial is the decided bits, the bit under test set and every lower
       bit clear (0x80 first).
     - ``tests/test_cal_logic.py``, all 256 targets against a brute-force
       search from the wait code
   * - DR-3
     - A span of 0.6 + 1.2 code/255 sits exactly on the trim limits, needs a
       fixed part of 127.5 units, and a second device width moves the DAC
       gain at ss through the width-dependent threshold.
     - medium
     - (115 + code)/200 from one unit device, 0.575 to 1.85.
     - trim bench, rows trim_low and trim_high at every corner
   * - DR-4
     - The units on pg give about 40 pF. A pg diode at the subtractor's
       fraction of the current gives a 7 us time constant, so the current is
       1 % off about 33 us after the supply ramp.
     - high
     - The pg diode carries at least 2 uA from an NMOS copy of the
       subtractor output. The start-up pulls pg down through the output
       mirror until both loops conduct. Bits steer at the drains.
     - startup bench at every corner, with pg's settling time
   * - DR-5
     - Parasitics on vramp, switch charge and the DAC's output resistance add
       0.5 to 0.85 % at slow, so a model without them misses the
       transistors' code by 1.8 to 3 LSB.
     - high
     - The ramp bench prints the capacitance per volt up to vref, the charge
       at ramp start and stop, and iramp over iout at the ramp's drain
       voltage, at every corner. The vramp parasitic budget is 40 fF.
     - ramp bench (own figures); model_agreement row once the model exists
   * - DR-6
     - With the budgeted errors the 3 % limit is about 5 sigma away, so the
       yield Monte Carlo prints 100 in every sample and is refused as showing
       no mismatch.
     - medium
     - The Monte Carlo is seeded from SIGNOFF_SEED and prints the
       99th-percentile error and the error's sigma beside yield_pct.
     - model_yield row, not built yet (listed in signoff/pending)
   * - DR-7
     - After the search the iramp half of the DAC still conducts into its
       dump, 3.7 uA for the whole of sleep, and the supply row still passes,
       so a ramp that was never powered down goes unnoticed. The iout half
       also draws its full 3.7 uA at every code.
     - medium
     - With cal_en low the iramp half's paths to its output and its dump
       both open. done rises 128 cycles after cal_en falls, once pg has
       resettled. The supply budget counts the iout half at 3.7 uA.
     - trim bench figure ``iramp_off_na``; top bench ``idd_ua``; logic test
       checks the 128-cycle settle
   * - R1
     - From a 1 ms supply ramp the core stayed at zero current (0.36 nA at
       ss, 1.62 V, 85 C and 0.33 nA at fs, 1.8 V, 27 C). The leakage of the
       lvt sense pfets, gates 20 to 60 mV below vdd, charged the sense node
       into three nfet diodes that need only picoamps, so the injection
       stopped before either loop conducted. The startup bench's settling
       figure passed a dead core.
     - high
     - The sense pair (half of loop A in series with twice loop B) now
       works against a threshold sink of 8 to 32 nA, mirrored from a pilot
       of long pfets, which the pair's leakage (below 2 nA at 85 C) cannot
       overcome; the sink doubles while st is high, so on does not chatter.
       The startup benches carry the top level's loads on pg and pc, and
       the startup bench prints its final current and overshoot.
     - rows startup_slow (locked) and startup_current (own) at every corner;
       fault ``tests/faults/startup_threshold_too_strong.patch`` aimed at
       startup_slow; ``tests/test_bench_measures.py``

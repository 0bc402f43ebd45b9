Design review
=============

The plan was reviewed before any sizing, by reading and hand calculation
against the kit's model files. Each finding below had a failing case. The
table gives the fix and the test or run that covers it. A second reading of
the plan added DR-7. The rows from R1 on come from a review of the first
landing, which ran its benches at more corners, ramps and mismatch samples.
The rows from BR-1 on come from a review of the background recalibration,
whose first two findings were confirmed on the transistors.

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
     - ramp bench (own figures); model_agreement row, where the model's ramp
       run also carries the top level's 10 fF wire on vramp (see the Model
       section of doc/design_notes.rst)
   * - DR-6
     - With the budgeted errors the 3 % limit is about 5 sigma away, so the
       yield Monte Carlo prints 100 in every sample and is refused as showing
       no mismatch.
     - medium
     - The Monte Carlo is seeded from SIGNOFF_SEED and prints the
       99th-percentile error and the error's sigma beside yield_pct.
     - model_yield row (slow, 1.62 V, -20 and 85 C, three samples), which
       prints error_p99_pct and error_sigma_pct beside yield_pct
   * - DR-7
     - After the search the iramp half of the DAC still conducts into its
       dump, 3.7 uA for the whole of sleep, and the supply row still passes,
       so a ramp that was never powered down goes unnoticed. The iout half
       also draws its full 3.7 uA at every code.
     - medium
     - With cal_en low the iramp half's paths to its output and its dump
       both opened, and done rose 128 cycles after cal_en fell. BR-1 then
       showed that switching the ramp half on and off moves iout, so the
       ramp half now conducts between searches by design and its cost is
       counted in the supply budget (3.8 uA more at tt). The iout half's
       3.7 uA was always counted.
     - top bench ``idd_ua``; trim bench figure ``iramp_bits_off_na`` (the
       ramp half's bits stay off iramp with cal_en low); logic bench checks
       the settle before done, now 16 cycles because pg no longer moves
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
   * - R2
     - Twenty mismatch samples of core_temp reached 182 ppm/C at slow (mean
       73, sigma 37) against nominal figures of 44 to 64, because loop B's
       lvt diode and its 1.5 times copy in the subtractor carried 1.0 to
       1.2 mV of threshold sigma at gm/ID near 23.
     - medium
     - ``make drift-terms`` found those two devices holding about 95 % of the
       spread. Both now use a w=5 l=16 unit at eight times the first area,
       K rose to 128 to keep loop B's resistor voltage at cold, and the
       resistors were retuned. The worst of 20 samples is 60, 97 and 86 ppm/C
       at tt, slow and fast.
     - locked row drift_mismatch at every corner; ``make drift-terms``
   * - R3
     - The ramp bench held code 0x55 at every corner, so at slow vramp ended
       at 0.586 V and the figures up to vref stopped at 0.556 V (parasitic
       19.6 fF read where 24.3 fF held at the real code).
     - medium
     - The bench ramps at the code that C·Vref/(16T) predicts from its own
       first run, past vref by at least 30 mV, and refuses to print when it
       falls short.
     - ramp bench rows at every corner; ``tests/test_block_measures.py``
   * - R4
     - The w=0.5 l=8 unit had a 4.7 % current sigma, the 127 to 128 step a
       0.75 LSB sigma (non-monotonic on about 9 % of dies), and the halves
       0.48 % sigma. Five samples of the whole calibration at slow spread
       from −0.19 to +1.30 %, and fast sat at +0.93 % nominal.
     - medium
     - Unit w=0.42 l=16 (2.9 % sigma, halves 0.26 %), as large as the pg
       settling allows. The ramp half holds 1.5 units more than the output
       half, which centres the quantisation and the parasitic on vramp
       (nominal +0.10, +0.28 and +0.25 %).
     - own row cal_error_mismatch, 5 samples at every corner; trim and
       startup benches
   * - R5
     - The diode-side cascodes xpa3c and xpb3c sat in triode at fast (97 and
       64 mV). The startup bench lacked the top level's 150 fF on pc and the
       comparator's bias units. trim_dac and ramp had no wire estimates, and
       the benches named the kit by an absolute path.
     - low
     - A wider vcp diode leaves at least 0.18 V on the diode-side cascodes
       at every process corner and temperature end. The startup benches
       carry the comparator and the pc wire. trim_dac and ramp carry wire
       estimates. The benches name the kit through ``$PDK_ROOT``.
     - core_line and startup benches; operating points in the design notes
   * - R6
     - At ss, 1.62 V, 85 C the whole circuit calibrated to −0.94 %, the only
       negative result among the corners run.
     - high
     - The ramp's reset switch (about 60 ns there) left 10 to 16 mV on vramp
       after two cycles of reset. It is now w=1, leaving 0.004 mV, and the
       circuit calibrates to +0.19 % there.
     - own row ramp_reset (residual under 1 mV) at every corner; crossings
       table
   * - S1
     - Loop B's resistor voltage falls at cold, so its loop gain comes near
       one. The first design reached −4.05 dB at fast and −20 C.
     - medium
     - The longer loop B diode with K of 128 raises that voltage to 32 to
       37 mV at −20 C. The worst loop gain is now −5.18 dB.
     - locked row stability (core_loop bench) at every corner, −20 and 85 C
   * - BR-1
     - Switching the ramp half on and off with cal_en put about 0.45 pC on
       pg and shared ramp_pc's charge with pc. With the code held, iout
       moved by +23 to +31 % and −52 to −74 % at the rise and by +6 to
       +9 % and −20 to −22 % at the fall, and vref by up to 8.2 %, so a
       background search would move the oscillators.
     - high
     - The ramp half's bits conduct into a dump held at iramp's level by the
       ramp's steering pfet, its fixed part feeds iramp at all times, and
       the output half's cascode gate takes pc through 408 kohm. vref has
       10 pF. The attempts and their figures are in the design notes.
     - own rows cal_en_step_iout and cal_en_step_vref (at most 0.1 %) and
       background_iout and background_vref (at most 0.1 % through a whole
       background search), at every corner
   * - BR-2
     - The comparator's 10 bias units went from off to saturation at its
       enable, about 12 fC on pg, 3 to 5 times the row, and its tail node
       falls by 0.38 V when the tail turns on, which the input pair couples
       onto vref (0.25 % with 1.5 pF).
     - high
     - Nine bias units conduct into vss while the comparator is disabled and
       one always flows, so the tail idles at a tenth of its current and its
       node moves by about 0.1 V at the enable.
     - the same rows; cal_en_step bench's comparator settling time, which
       sets the 8-cycle wake
   * - BR-3
     - A pulse handshake loses requests. busy rises only 2 to 4 edges after
       recal, a pulse before the clock runs is never seen, and a request
       held through reset or raised during the power-up search is dropped.
     - medium
     - recal is a level request taken while done is high and no search
       runs, synchronised by two flops. busy acknowledges it and is high
       through the power-up search too, and the logic re-arms only after it
       has seen recal low.
     - logic bench cases against the model's replay: recal held through
       reset and raised during the power-up search, pulses of 1 and 2
       cycles, recal raised with the clock stopped, a request one cycle
       after busy falls, reset during a background search, and a system
       model that stops clk when busy falls
   * - BR-4
     - A separate 150 us whole-circuit run takes 6 to 7 minutes a corner, so
       the background search, the extracted blocks and four more analog
       configurations would take CI past 30 minutes.
     - medium
     - With BR-1 fixed the wake shrinks to the comparator's bias settling
       (8 cycles). The background bench runs 107 us, about 6 minutes of CPU
       a corner. One calibration on the extracted DAC at slow took 4 min
       35 s of one core against 3 min 35 s on its schematic, with the DAC's
       1,780 fingers merged to 195 instances. The drawn blocks' own
       configurations run beside the whole circuit's.
     - the clean-clone CI time, recorded in the design notes (Run time)
   * - BR-5
     - At slow with 150 held, two missing clock edges during bit 7's ramp
       push vramp past vref, bit 7 is cleared and the search ends at 0x7F,
       which would move iout by −8.7 % until the next search.
     - low
     - A background result moves to the output half only within 12 codes
       of the held code. Outside that window a second search must agree
       within one code.
     - logic bench cases with the clock gated for 2 cycles during bit 7's
       ramp (held code kept) and two agreeing searches 20 codes away
       (accepted); fault ``tests/faults/window_one_sided.patch`` aimed at
       logic_bench

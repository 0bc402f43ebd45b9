Design notes
============

Loop choice
-----------

The loop table comes from ``make loops`` (``sizing/loops.py``), which forces a
current into each candidate loop's diode side and finds where the K side
returns it, at -20, 27 and 85 C, at tt, ss and ff, and at both res corners.
The same script ranks every pair by its worst box drift over those points,
for the subtraction ratio alpha that minimises it, with k = I_A/I_out at 3
or below. The run of the current tree ranks the pairs as follows.

.. list-table::
   :header-rows: 1

   * - loop a
     - loop b
     - alpha
     - k
     - worst drift, 3 temperatures
   * - a_reg_k8
     - b_lvt_reg_k64
     - 0.360
     - 1.30
     - 47 ppm/C
   * - a_reg_k4
     - b_lvt_reg_k64
     - 0.240
     - 1.30
     - 50 ppm/C
   * - a_lvt_k8
     - b_lvt_reg_k64
     - 0.220
     - 1.16
     - 69 ppm/C
   * - a_reg_k8
     - b_lvt_reg_k32
     - 0.400
     - 1.16
     - 90 ppm/C

Loop A is an nfet_01v8 pair at 1:8. Loop B has an nfet_01v8_lvt diode
against an nfet_01v8 K side at 1:64, so its loop voltage is
n·UT·ln 64 − ΔVT. The threshold difference of the two flavours falls with
temperature in this kit, which makes loop B's relative slope about five times
loop A's, so only a fifth of loop A is subtracted (k = 1.3). The low k keeps
the loops' own mismatch from being multiplied much in the output. The ΔVT
spread between the flavours at ss and ff moved the untrimmed current by less
than 2 % in the table. The pair a_reg_k8 with b_lvt_reg_k64 was taken. In
the schematic, loop B's resistor was then tuned on the core_temp bench
(700 um of res_high_po, 228 kohm) because the mirrors and cascodes move the
optimum slightly from the table's alpha.

Failures met on the way
-----------------------

Supply sensitivity of the bare loops
   The first core, without cascodes, moved 14 %/V between 1.62 and 1.98 V,
   because each loop's K-side drain and the mirror drains follow the supply.
   NMOS cascodes on both K sides and on the pg copy, and PMOS cascodes on
   every loop mirror, with biases vcn and vcp taken from loop A, brought it to
   0.3 %/V at tt. The start-up also injects into vcn, since the NMOS
   cascodes are off until loop A runs.

Mismatch of short mirrors
   With l = 4 in the loop mirrors and the output copies, the untrimmed current
   had a sigma of 5.4 % over 20 samples at tt, twice the budget. Moving the
   loop PMOS mirrors, the subtractor copy and the output NMOS mirror to l = 16
   brought it to 2.1 %.

Start-up that never fired
   The first start-up pulled its enable node up through three PMOS diodes.
   The operating point still found the working state through gmin stepping,
   but from a real 10 us supply ramp the enable node stayed below the
   injection threshold and the core stayed at zero current. The enable is now
   an inverter driven by a sense node that rises only when PMOS copies of
   both loops conduct into a stack of three NMOS diodes. It draws about
   0.01 nA from vsu once the loops run.

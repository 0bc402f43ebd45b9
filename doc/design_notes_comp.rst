Comparator
==========

The comparator is a resistor-loaded NMOS preamp (gain near 8, 2 uA tail)
followed by a StrongARM latch, two buffer inverters, a NOR latch and an
output inverter. The preamp's input drains sit under NMOS cascodes whose
gates are tied to vdd. The failures below came up during sizing, each with
its cause and the fix that was kept.

Bleed loads held the preamp in saturation
   The first preamp used PMOS diode loads with unit-copy bleeds carrying 75 %
   of each branch current. During the 2 us ramp the off side rose almost to
   vdd, and the bleed units dropped into triode with their large channel
   charge. Near balance the only current left to discharge the node was the
   diode's 150 nA. That moved the threshold at the strobe by 8 to 16 mV.
   Low-Vt PMOS clamps between the outputs helped, but the same clamp cost
   25 % of the gain at ff 85 C and still left the node slewing at ss -20 C.
   res_high_po loads (4 x 110 kohm a side) fixed it. They recover in a few
   RC (about 15 ns), and on a realistic ramp the threshold stays within
   0.4 mV of the static one at every corner for vref 0.70, 0.78 and 0.86 V.

Minimum-length PMOS leakage
   A 0.15 um pfet_01v8 leaks 57 nA/um at ff 85 C, so the disabled block drew
   157 nA. Every logic pfet now has l=0.25, which leaks about 2 pA/um. The
   DC leakage while disabled is 0.04 to 0.2 nA over the corners.

State-dependent load on the latch outputs
   A NAND latch with cal_en as a third input on one side gave the StrongARM
   outputs unequal loads that also changed with the stored bit. That
   produced a systematic offset of +2 mV and a threshold that depended on
   the previous decision. Two identical inverters now buffer set_b and
   reset_b, and the NOR latch after them can be as lopsided as it needs to be.

Input capacitance
   With a 10 um2 input pair, inp saw 39 to 43 fF near the trip point. The
   vdd-gated cascodes removed the Miller part (about 4 fF), and the pair
   went down to 8 um2. inp now sees 28 to 29 fF at the trip point, a 33 fF
   peak 150 mV below it, and about 24 fF averaged over a ramp from 0 to
   0.78 V. The offset sigma is 1.8 to 1.9 mV.

Integration error near the threshold
   With reltol=1e-4 and a 5 ns step, decisions within 0.1 to 0.25 mV of the
   threshold depended on the time step, and a long step once put the SR
   latch into the wrong state. The bench now sets reltol=1e-5 and a 2 ns
   maximum step.

Off current window
   Measured soon after en fell, the off current included the strobe input
   inverter switching (about 75 nA at 4 MHz) and the nodes that were still
   charging. The bench stops the strobe before en falls, as the logic does
   outside COMPARE, and reads the current 1.7 us later.

Operating point of the latch
   With en high, an operating point can leave the NOR latch at its
   metastable point. out then sits mid-rail and the output stage draws 24 to
   94 uA. This affects only the operating point: the first strobe resolves
   it. Top-level figures taken from an op or before the first strobe would
   include that current.

Control vectors in the bench
   After a transient, a control-block vector that shares its name with a
   node (the bench once had both a vector and a node called step) reads as
   that node's waveform. The bench's vectors and nodes now have distinct
   names.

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

Current generator
-----------------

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

Drift spread under mismatch
   With the first loop B (an lvt diode of w=2.5 l=4, two fingers, and a
   three-finger copy of it in the subtractor), twenty mismatch samples of
   core_temp reached 159, 182 and 139 ppm/C at tt, slow and fast, against
   nominal figures of 44 to 64. ``make drift-terms`` gives each device's share
   of the spread. The diode xmb1 and the subtracted copy xmb5 held about
   95 % of the variance, because each 1.2 mV (xmb1) or 1.0 mV (xmb5) of
   threshold sigma moves the subtracted current by 2.5 to 3 % in weak
   inversion, and about 54 ppm/C of drift follows from each sigma.

   Attempt 1 doubled the area of both at w=5 l=8. The linear Monte Carlo of
   the drift terms gave a 99th percentile of 129 to 145 ppm/C, short of the
   aim of 125 for the worst of 20 samples.

   Attempt 2 took both to w=10 l=16, four times the first area. The worst of
   20 samples fell to 82 ppm/C, but the longer lvt channel has a higher
   threshold, which cut loop B's resistor voltage at -20 C from 19 to 3 mV
   at ff. Loop B's gain would then approach one at cold, so it was not kept.

   Attempt 3, the one kept, uses w=5 l=16 for both (eight times the first
   area), which also halves the diode's W/L, so K is 128 and loop B's
   resistor voltage at -20 C rises to 32 to 37 mV over the corners. The
   resistors were retuned together for the least drift at 1.94 uA (xra 155 um,
   xrb 714 um). Twenty samples now reach 60, 97 and 86 ppm/C at tt, slow and
   fast (``signoff sim signoff/thorncal.toml core_temp``, schematic), and the
   untrimmed current spans 1.59 to 2.39 uA over 120 samples at both
   temperature ends. On the drawn core the segment heads of the resistors
   moved the balance, and xrb was retuned there to 706 um. The clean-clone
   CI run on commit b96e53c gives 19, 38 and 43 ppm/C nominal and 68, 69 and
   102 ppm/C for the worst of 20 samples at tt, slow and fast (extracted
   core). xmb1 and xmb5 are still the two largest terms, followed
   by loop A's diode mirror and the output copies.

Diode-side cascodes in triode
   With vcp from a w=0.42 pfet_01v8_lvt diode, vcp sat 1.1 to 1.3 V below vdd.
   At ff and 85 C that left the cascodes of the diode-connected mirror
   devices with 97 mV (xpa3c) and 64 mV (xpb3c) across them, and 49 mV at fs
   and 27 C, so the diode side and its copies saw different drain voltages.
   A w=0.84 bias diode moves vcp about 0.15 V toward vdd. The diode-side
   cascodes now have at least 0.18 V and the mirror devices at least 0.33 V
   over tt, ss, ff, sf and fs at both temperature ends (operating points of
   the core alone). The line sensitivity rose from 0.35 to 0.58 %/V at slow,
   against the limit of 2 %/V.

Start-up that never fired
   The first start-up pulled its enable node up through three PMOS diodes.
   The operating point still found the working state through gmin stepping,
   but from a real 10 us supply ramp the enable node stayed below the
   injection threshold and the core stayed at zero current. The enable is now
   an inverter driven by a sense node that rises only when PMOS copies of
   both loops conduct into a stack of three NMOS diodes. It draws about
   0.01 nA from vsu once the loops run.

Start-up that died on a slow ramp
   From a 1 ms supply ramp the diode-stack sense failed: at ss, 1.62 V, 85 C
   and at fs, 1.8 V, 27 C the output stayed near 0.4 nA. With both loops
   dead, pa and pb sit 20 to 60 mV below vdd, and the subthreshold leakage of
   the lvt sense pfets charged the sense node to about 1.07 V into three
   diodes that need only picoamps, so st fell before either loop conducted.
   The 10 us ramp hid it because st injected before the leakage had charged
   the node. The sense now compares currents: the series pair (half of loop
   A, twice loop B) works against an nfet sink mirrored
   from a pilot of five long pfets with their gates at vss (60 to 185 nA
   from vdd, the sink 8 to 32 nA). While st is high a second sink doubles
   the threshold, so the injection holds until the pair carries 17 to 63 nA
   and on does not chatter once it has risen; while the loops are being
   injected the pair carries at least 670 nA, ten times that. The dead
   pair leaks below 2 nA at 85 C with its gates 0.1 V below vdd (0.6 nA at
   ff), at least five times below the smallest threshold. With the
   threshold alone the 10 us ramp left st low until the ramp ended, and
   loop B, slow at -20 C, was still 0.9 % off 20 us later at ff, 1.62 V,
   res high. A 100 fF MIM capacitor on the sense node and a regular-Vt
   pull-up on st now start the injection about 6 us into the ramp, which
   brings that crossing to 0.66 %. The slow corner's settling error is
   0.21 % (0.23 % before). The startup benches now carry the comparator's
   bias units on pg and pc and the 150 fF wire on pc, and the startup bench
   prints its final current (own row startup_current) and overshoot, so a
   dead core no longer passes. These margins were taken on the first loop
   sizes. With loop B resized for matching, the pair carries 140 to 480 nA
   at lock over tt, ss, ff, sf and fs, 1.62 and 1.98 V, -20 and 85 C and
   both passive corners, least at ff and -20 C with R high, and the sink is
   at most 0.23 of it (operating points of the core's schematic with copies
   of the pair and the sink held at 0.9 V).

Trim DAC, ramp and voltage generator
------------------------------------

These were met while the blocks were sized on a bias fixture (an ideal 2 uA
into the 200-unit pg diode), before the benches moved onto the real core.

Steering switches out of headroom
  The first switches were pfet_01v8. The table gives that flavour a Vth near
  0.95 V, so at ss, -20 C and 1.62 V a switch with its gate at 0 V needs its
  source at about 1.2 V. That is the drain limit of the unit cascode. Every
  steering and run switch is now a pfet_01v8_lvt. At ss, -20 C the ramp half
  stays within 0.03 % of its 0.5 V current from 0 to 1.3 V at code 255.

Ramp half leaking after calibration
  With cal_en low, both LVT switches of each ramp-half bit were open at
  Vgs = 0, and together they leaked 2.5 nA at tt. The ramp half's cascodes now
  take their gate from ramp_pc. During calibration ramp_pc is pc, passed
  through an nfet. With cal_en low it is pulled to vdd. The leak is now
  0.04 nA at tt and 0.15 nA at the fast corner.

DAC charge lost as vramp rises
  With a w=1 l=0.5 run switch, iin rested at 0.58 V at the fast corner. The
  switch went into triode early in the ramp, and iin followed vramp. The
  ramp-half cascode drains (about 80 fF at code 0x55) followed too, and took
  0.25 % (tt) to 0.6 % (fast) of the ramp charge. A w=0.42 l=1 run switch
  holds iin near 1 V. The loss is now 0.13 % at tt, 0.05 % at slow and 0.39 %
  at fast (iramp_ratio). The price is a cascode drain of 1.24 V at ss,
  -20 C, code 255, which is still inside the 1.3 V limit above.

Ringing in the ramp current
  Under trapezoidal integration i(viin) alternated by about 8 % between
  steps, so single samples of it could not be trusted. The ramp bench uses
  gear integration.

Helper subcircuit defined twice
  A per-bit subcircuit in spice/trim_dac.spice was copied both into the
  cells and into the deck, and ngspice warned of a redefinition. trim_dac is
  now flat.

Ramp bench at a fixed code
  The ramp bench first held code 0x55 at every corner. With the capacitor
  high, vramp then ended at 0.586 V at slow, and the figures meant to run up
  to vref stopped at 0.556 V. At slow's real code (150) the parasitic was
  24.3 fF where the bench read 19.6 fF. The bench now measures the output
  current at code 85, the bench copy of the capacitor and vref in a first
  run, and ramps at floor(C·Vref/(16T·unit) − 116.5), within two codes of
  the search (87, 148 and 33 against 85, 150 and 32 in the top bench). The
  ramp lasts 17 periods, so vramp ends 38 to 41 mV past vref, and the bench
  refuses to print any ramp figure when it falls short by 30 mV. Every
  figure up to vref is now taken up to vref. At slow the parasitic reads
  33.3 fF and the stop charge 1.87 fC.

Reference diode too high
  The zero-tc point of nfet_01v8 is near 0.9 V. vgen uses one nfet_01v8_lvt,
  w=0.7 l=4, which holds 0.77 V at its zero-tc point with 2 uA.

Unit size against pg settling
  The w=0.5 l=8 unit had a current sigma of 4.9 % (200 copies of a 400-unit
  diode at tt), which put 0.48 % sigma between the two halves and 0.75 LSB
  on the 127 to 128 step. Every unit on pg adds to the gate load that the pg
  diode must slew after start-up, so the unit's area is bounded by
  startup_settle. At w=0.42, the startup bench's settling error at slow was
  0.24, 0.26, 0.28, 0.42, 0.64, 1.10, 1.98 and 3.48 % for l = 10, 12, 14,
  16, 17, 18, 19 and 20. l=16 was kept, with a 2.9 % unit sigma. Forty DAC
  instances at tt gave a 127 to 128 step of 0.90 LSB mean with 0.48 LSB
  sigma (one of 40 non-monotonic), and 0.26 % sigma between the halves at
  code 150. A larger unit needs the pg diode at 4 uA.

Comparator
----------

The comparator is a resistor-loaded NMOS preamp (gain near 8, 2 uA tail)
followed by a StrongARM latch, two buffer inverters, a NOR latch and an
output inverter. The preamp's input drains sit under NMOS cascodes whose
gates are tied to vdd.

The calibration model takes the comparator's offset spread and noise from
two decks in model/decks, which model/simulate.py runs as command benches
with the corner's header and cells from signoff.

comp_offsets.sp places eight comparators on one core. Each has its own inp
source and the comp bench's 10 kohm and 1 pF networks to inp and to vref
(0.78 V), so that each gets a separate mismatch draw. One transient strobes
them together at the comp bench's timing and stops 5 ns after every clk
fall, where the control block reads each decision and moves that instance's
inp by bisection over ±100 mV. Fourteen strobes leave a bracket of 12 uV. The
offset is inp − inn at the flip, as in the comp bench, and an instance that
never flips within the range voids the run. The CPU time grows faster than
the number of instances, because under mismatch each instance resolves at
a different moment and needs short time steps there. Eight instances keep a
run within a minute. The range was ±25 mV in the runs of the table below.
It was widened to ±100 mV with two more strobes because the planted fault
of the comparator's input pair (w=0.5 l=0.5) puts offsets near 30 mV,
and a deck that cannot measure the fault would void the run instead of
failing the yield.

comp_noise.sp takes the preamp at its operating point before the strobe,
with both inputs at 0.78 V, en high, clk low and the latch's input pair as
its load. The differential output noise is integrated from 20 kHz to
10 GHz and divided by the gain at 20 kHz. Noise slower than 20 kHz, about
one over the 52 us of a calibration, stays put through one search and acts
as offset. The noise bandwidth is that of the input pair's channel noise,
since the gain from inp has a capacitive floor near 0.4 above 1 GHz. The
poly loads make their full thermal noise (121 nV/√Hz at the output from
2 × 442 kohm at tt). The deck sets the Sparse 1.3 solver, because KLU
gives wrong .noise results. Every decision of the search sees this noise
afresh.

The table below is from the runs on commit 06678cc, with the comparator's
schematic and the extracted core (build/extracted/core_merged.spice). A
configuration that includes signoff/thorncal.toml lists both decks as
command benches with cell = ["core", "comp"], and ``signoff sim -j 1`` ran
each bench at each corner with ``--samples 0`` and ``--samples 2``. The
mismatch samples of comp_offsets were timed again as plain ngspice runs of
the decks that signoff wrote. Through signoff they took 42, 54 and 39 s a
run on average, and repeats of one deck varied by up to 30 % on this host.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - offset of every instance, nominal (mV)
     - −0.006
     - −0.006
     - −0.006
   * - offset_mv of the comp bench, nominal (mV)
     - 0
     - 0
     - 0
   * - offset sigma, samples 1 and 2 (mV)
     - 2.00, 1.15
     - 1.84, 1.13
     - 2.20, 1.17
   * - offset sigma and mean, 16 instances (mV)
     - 1.88, +0.60
     - 1.78, +0.48
     - 1.97, +0.69
   * - input-referred noise, nominal (uV rms)
     - 409
     - 342
     - 484
   * - preamp gain
     - 7.83
     - 8.18
     - 7.37
   * - noise bandwidth (MHz)
     - 40.5
     - 34.1
     - 46.8
   * - poly loads' share of the noise (%)
     - 8.0
     - 8.3
     - 7.7
   * - CPU time of comp_offsets, nominal, samples 1 and 2 (s)
     - 24, 37, 38
     - 34, 38, 31
     - 31, 42, 33
   * - CPU time of comp_noise (s)
     - 8
     - 8
     - 9

The nominal offsets agree with the comp bench within one bisection step.
The comp bench's 30 samples at tt give a sigma of 1.94 mV and a mean of
+0.87 mV, 2.5 standard errors above zero. The decks' means are positive
too, at 1.1 to 1.4 standard errors, and are printed for the model beside
the sigma.

The failures below came up during sizing, each with its cause and the fix
that was kept.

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

Integration
-----------

Cascode gate line slewing too slowly
   With a single pc diode and a 95 nA copy pulling it, pc had to slew the
   cascode gates of about 1,100 units. At the slow corner the current missed
   its final value by 179 % 20 us after the supply ramp, because the pg diode's
   cascode stayed off while pc was still high. Four diodes and four copies in
   parallel (0.38 uA, the same pc) bring the error to 0.24 %.

iramp against iout at the fast corner
   The ramp half's current, averaged over the ramp below vref, was 0.27 % under
   iout at the fast corner, against the budget of 0.2 %. At fast the run
   switch left saturation early, so iin and the DAC's cascode drains followed
   vramp and took part of the charge. Attempt 1, a longer dump switch (l = 4)
   to cut its leakage, moved the ratio only from 0.9973 to 0.9976 and put
   36 fC on the ramp start, so it was reverted. Attempt 2 made both steering
   switches l = 2. The ratio is now 0.9993, 0.9997 and 0.9981 at tt, slow and
   fast, with 2.2 to 2.3 fC at the ramp start. At ss, -20 C and code 255, iin
   then sits at 1.32 to 1.39 V and the ratio is still 0.9991 (one plain
   ngspice run of the ramp bench with all bits set).

Minimum-length PMOS leakage outside the comparator
   The DAC's steering logic, the ramp's inverters and the pin buffers still
   had 0.15 um pfets after the comparator had moved to 0.25 um. At ff 85 C
   each off pfet leaks about 50 nA, about 2 uA over the DAC. Every logic pfet
   is now l = 0.25.

Ramp reset too weak at ss, 1.62 V, 85 C
   At this crossing the whole circuit calibrated to −0.94 % (code 145), where
   every other corner gave +0.28 to +0.93 %. The comparator, trim and ramp
   benches showed no cause there. In the top bench vramp started each trial
   after the second at 10 to 16 mV, because the w=0.42 l=0.5 reset switch
   has a time constant near 60 ns there, against two cycles (250 ns) of
   reset, and every later decision moved by about 1.7 %. The reset switch is
   now w=1. The ramp bench prints the residual after two cycles of reset
   (12.8 mV with the old switch, 0.004 mV now), and an own row holds it under
   1 mV. The circuit now calibrates to +0.19 % (code 148) there.

Ramp current lost to the DAC node at fast
   iramp over iout read 0.99809 at the fast corner and 0.99738 at ff, 1.62 V,
   85 C, against 0.998. The lvt run switch (w=0.42 l=2, gate at vss) left
   saturation once vramp passed its threshold, about 0.3 V at ff and 85 C,
   so iin rose with vramp (0.948 to 1.054 V) and the DAC's iramp node took
   part of the ramp's charge. A DC sweep of the ramp half moved less than
   0.02 % up to 1.2 V, so the loss was the node's charge and not the DAC's
   output resistance. Attempt 1, a run switch of l=3, raised fast to 0.99799
   but dropped slow to 0.99796 on the DAC's headroom. Attempt 2 shortened
   iramp to 20 fF by placing the ramp half's cascodes and switches in one
   row (0.99809). Attempt 3, the one kept, makes both steering switches
   pfet_01v8 w=4 l=0.5. The regular-vt threshold keeps the run switch
   saturated past vref at every corner, and iin moves by less than 6 mV over
   the ramp. It sits at 1.02 V at ff, 1.62 V, 85 C and 1.21 V at ss, -20 C,
   below the 1.25 to 1.3 V where the DAC starts to lose current. The ratio
   now reads 0.99977, 0.99958 and 0.99989 at tt, slow and fast and 0.99958
   to 0.99987 at the seven crossings (ramp bench, schematic), and an own row
   holds it at the fast corner and 1.62 V. The start charge moved from
   about -4.0 to -4.6 fC against its limit of 5.85 fC. Wider or longer
   switches put iin at 1.33 V (w=1 l=1) or 1.44 V (w=0.84 l=2) at slow,
   where the DAC lost up to 1.2 %.

Centring the calibrated error
   The search keeps the last code whose ramp stays below vref, which puts
   the error between 0 and +1 LSB, and the 43 to 46 fF on vramp adds 0.8 to
   1.0 %, about one more step. With half a unit added to the ramp half the
   error at fast was still +0.93 %. The ramp half's fixed part is now 116
   units plus a half unit made of two units in series, which measured 0.50
   unit (iramp over iout at code 85 went from 1.00003 to 1.00253). The
   nominal errors were then +0.10, +0.28 and +0.25 % at tt, slow and fast
   (top bench, schematic core). With the regular-vt ramp switches and the
   drawn core they are +0.06, +0.21 and -0.32 %, and the five mismatch
   samples a corner span -0.88 to +0.40, -0.59 to +0.46 and -1.21 to
   -0.04 % (clean-clone CI run on commit b96e53c). Most of the spread comes
   from the comparator's offset.

Loop gain of the self-biased loops
   The core_loop bench breaks each loop at the gate of its mirror's output
   device (xpa4 at pa, xpb4 at pb), found by its connections in the netlist
   that signoff supplies, with a replica of the device left on the gate net
   and a 1e12 H inductor closing the loop at DC. Neither response rises
   above its DC value. Loop B is the weaker one at cold, because the
   threshold difference of its two flavours grows as it cools and its
   resistor voltage falls. With the first loop B its gain reached −4.05 dB at
   fast and −20 C, and the hand figure (gm2/gm1)/(1 + (gm2 + gmb2)·R) gave
   −4.45 dB against −4.56 dB measured at tt. With the longer diode and K of
   128 the worst is −5.18 dB at fast, −20 C, and loop A stays near −9 dB
   (core_loop, schematic). The startup benches print the overshoot of the
   output current after the supply ramp, at most 0.02 % over the corners and crossings. vgen
   holds no loop (a diode fed by iu, a series resistor and a capacitor) and
   the comparator's preamp runs open loop, so the core's two loops are the
   only self-biased loops with a stability row.

Crossings
---------

``make -j 5 crossings`` runs each block's shortest bench once, with no
mismatch, at the crossings of the specification's ranges, and writes
build/crossings/table.md. It is not part of CI. The table below is from
the run on commit b05b3bf, on the schematic. Rows with their own
temperatures (startup_slow and core_loop) run at -20 and 85 C there, and
both figures are given.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.62 V, -20 C, R C high
     - ff, 1.62 V, 85 C, R C low
     - ss, 1.62 V, -20 C, R C low
     - ff, 1.98 V, 85 C, R C high
     - sf, 1.8 V, 27 C
     - fs, 1.8 V, 27 C
     - ss, 1.62 V, 85 C, R C high
   * - core current (uA)
     - 1.690
     - 2.292
     - 2.285
     - 1.703
     - 1.912
     - 1.969
     - 1.696
   * - box drift (ppm/C)
     - 40
     - 35
     - 15
     - 27
     - 50
     - 47
     - 40
   * - line sensitivity (%/V)
     - 0.59
     - 0.41
     - 0.52
     - 0.45
     - 0.53
     - 0.44
     - 0.39
   * - settling error after 10 us ramp (%)
     - 0.29
     - 0.00
     - 0.06
     - 0.00
     - 0.00
     - 0.01
     - 0.01
   * - current after 1 ms ramp, -20 and 85 C (uA)
     - 1.690, 1.696
     - 2.301, 2.292
     - 2.285, 2.286
     - 1.706, 1.704
     - 1.910, 1.919
     - 1.977, 1.967
     - 1.690, 1.696
   * - loop gain, -20 and 85 C (dB)
     - -5.7, -9.3
     - -5.2, -8.8
     - -5.7, -8.9
     - -5.2, -9.2
     - -5.7, -9.2
     - -5.2, -9.0
     - -5.7, -9.3
   * - Vref (V)
     - 0.781
     - 0.763
     - 0.827
     - 0.708
     - 0.732
     - 0.803
     - 0.780
   * - iramp over iout, against 0.998 to 1.002
     - 0.9992
     - **0.9974**
     - 0.9994
     - **0.9980**
     - 0.9994
     - **0.9980**
     - 0.9982
   * - ramp parasitic (fF)
     - 33.3
     - 36.3
     - 33.8
     - 35.1
     - 33.6
     - 35.2
     - 34.7
   * - calibrated error, whole circuit (%)
     - +0.21
     - +0.02
     - +0.07
     - +0.25
     - -0.25
     - +0.05
     - +0.27
   * - final code
     - 145
     - 32
     - 45
     - 119
     - 76
     - 89
     - 144

Every run finished. The ramp's current ratio missed its row at three
crossings (bold), 0.99738, 0.99797 and 0.99798. Vref comes within 8 mV
of its lower limit at ff with R and C high. Every other row held. Loop B's
gain at -20 C is the closest to its row, -5.2 dB against -3 dB.

Two benches were run again at the crossings after later changes, with
``signoff sim benches/crossings.toml BENCH --corner ...``. With the
regular-vt ramp switches, iramp over iout reads 0.99958 to 0.99987 at the
seven crossings and the whole circuit calibrates to -0.25 to +0.27 %
(ramp and top benches, schematic). With the drawn core, the startup
bench's settling error is 0.0005 to 0.15 % at the crossings and 0.76 % at
the slow corner itself, the thinnest margin of the start-up rows (startup
bench, extracted core).

Crossings of the background recalibration
   The cal_en step, startup and background benches were run once more at
   the seven crossings on commit c49d0c3 (``make`` of their
   build/crossings targets, extracted core, schematic blocks, no mismatch).
   The code after a background search equalled the power-up code at every
   crossing. The largest deviations, in percent:

   .. list-table::
      :header-rows: 1

      * - figure
        - ss, 1.62 V, -20 C, R C high
        - ff, 1.62 V, 85 C, R C low
        - ss, 1.62 V, -20 C, R C low
        - ff, 1.98 V, 85 C, R C high
        - sf, 1.8 V, 27 C
        - fs, 1.8 V, 27 C
        - ss, 1.62 V, 85 C, R C high
      * - cal_en step, iout and vref
        - 0.003, 0.021
        - 0.002, 0.035
        - 0.007, 0.026
        - 0.003, 0.028
        - 0.003, 0.028
        - 0.003, 0.026
        - 0.002, 0.027
      * - background search, iout and vref
        - 0.011, 0.027
        - 0.129, 0.066
        - 0.037, 0.055
        - 0.025, 0.031
        - 0.007, 0.041
        - 0.035, 0.030
        - 0.011, 0.029
      * - settling error after a 10 us ramp
        - 0.80
        - 0.00
        - 0.12
        - 0.01
        - 0.02
        - 0.02
        - 0.08

   At ff, 1.62 V, 85 C with R and C low, iout moves by −0.129 % for about
   100 ns at the end of bit 7's ramp, against the ±0.1 % of the signed-off
   corners. There the trial 0x80 ramps vramp to 1.21 V, so iramp's node
   rises past where the ramp half's units stay saturated, and the units'
   gate charge moves pg when the run switch drops the node again. pc and the
   output half's filtered cascode gate move by about 1 mV. Two attempts did
   not mend it (plain ngspice runs of the background bench's netlist there):
   the ramp half's cascode gate behind its own 408 kohm gave 0.176 %, and
   the output half's cascode gate behind 816 kohm gave 0.118 %. Both were
   left out. The time error gathered over that search is 0.66 ns, as at
   the other crossings, because the deviation lasts about 100 ns. The case
   stays listed here and in the datasheet's known limits.

Model
-----

model/thorncal_model.py is the calibration written as its equations. A
trial code c gives the ramp half's current from the fixed part and the
bits measured one at a time, the ramp charges the MIM and the parasitic on
vramp for 16 periods, and the charge at the run edges is added::

   vramp(c) = (r * iramp(c) * 16 T + q_start + q_stop) / (C + Cp)

The comparator clears the bit when vramp(c) - vref exceeds its offset plus
the noise of that strobe, and the search is replayed exactly as
rtl/thorncal_cal.sv runs it. The calibrated error is
iout(code) * 16 T / (C * vref) - 1, with C the MIM alone. model/characterise.py
turns block runs into the parameters, and refuses a run with a figure
missing, unparsed or not finite.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
   * - iout of the fixed part and of each bit alone, vref
     - model/decks/dac.sp: the core, vgen and the DAC at the top level's loads
   * - C, Cp, q_start, q_stop and r (iramp over iout against the halves' design ratio)
     - the ramp bench's deck, at the code that the corner calibrates to
   * - comparator offset
     - the comp bench's deck
   * - comparator noise
     - model/decks/comp_noise.sp
   * - current and vref against temperature and supply
     - model/decks/drift.sp
   * - unit, halves and core sigma
     - 64 units, 12 DACs and 8 cores as separate instances in one run
   * - comparator offset sigma
     - model/decks/comp_offsets.sp, eight comparators

model_check runs these at the corner, then the top bench's deck, and
prints the model's code beside the transistors'. model_yield runs the
systematic blocks with the corner's header and mismatch off, takes the
sigmas from the instances of its own sample, and draws 20,000 dies from
SIGNOFF_SEED. Each die gets its own draw for every bit and fixed part of
each half (a bit of n units at the unit sigma over the square root of n),
a residual between the halves beyond their units, a core scale, a
comparator offset and the noise of each of its eight strobes. The residual
is the measured sigma of iramp over iout less the part that the units
explain.

Model one step low
   The first model put vramp 1.5 mV above the transistors at the final
   trial, so it gave code 87 at tt and 151 at slow where the whole circuit
   gave 88 and 152. A trace of the top bench at those trials showed vramp
   1.62 mV and 0.32 mV under vref, against 0.00 mV and 1.19 mV over it in
   the model. The ramp bench has no top level, so it left out the 10 fF
   wire estimate that spice/thorncal.spice puts on vramp, which is 0.2 % of
   the ramp's capacitance. The model's ramp run now adds the top level's
   vramp wire, read from spice/thorncal.spice, and the model gives 1.51 mV
   and 0.19 mV under vref at those trials. Both the trace and the model ran
   at 1.8 V at the slow corner's process and temperature, through the fault
   below, so they compare like with like. With the corner's 1.62 V the
   model's kept code at slow ends 0.90 mV under vref, and tt and fast end
   1.51 and 3.47 mV under it (model_check's block runs in the release run
   on commit d70aa89). Note that vramp then carries 45 fF beyond the MIM in
   the whole circuit, against the 40 fF line of the error budget. The ramp
   bench's own row (35 fF) holds the ramp and the comparator's input
   without the top level's wire, and the top bench has always carried the
   whole 45 fF in the calibrated error.

Corner supply lost in the model's runs
   The runner put a deck's own ``.param vdd=1.8`` after the corner's header,
   and ngspice keeps the last definition, so the model's block runs at the
   slow and fast corners ran at 1.8 V. The runner now drops a deck's
   ``.param`` line when the corner sets its names, and refuses a line that
   mixes them with others.

Fault aimed at the model
   The planted fault tests/faults/comp_pair_too_small.patch draws the
   comparator's input pair at w=0.5 l=0.5 instead of w=4 l=2. A first
   version at w=0.5 l=0.15 gave an offset sigma near 45 mV, beyond the
   offset deck's first range of ±25 mV, so the run was voided rather than
   measured. The range is now ±100 mV and the fault used l=0.5. Since the
   comparator is drawn, the fault draws the pair in the layout too, at
   w=0.84 l=1 (Drawn blocks).

Long records
   ``make -j 4 records`` runs what is too long for CI, through
   benches/records.toml (extracted core, schematic blocks). The figures
   below are from its run on commit c49d0c3, with the background
   recalibration's DAC and comparator. Every run passed.

   .. list-table::
      :header-rows: 1

      * - record
        - tt
        - slow
        - fast
      * - DAC, all 256 codes, largest DNL and INL of iout (LSB)
        - 0.003, 0.002
        - 0.005, 0.003
        - 0.002, 0.002
      * - the same for iramp (LSB)
        - 0.004, 0.003
        - 0.005, 0.003
        - 0.003, 0.002
      * - iout of every code against the model's sum of its bits (LSB)
        - 0.002
        - 0.002
        - 0.002
      * - three mismatch samples at tt, largest DNL and INL of iout (LSB)
        - 0.45 to 0.89, 0.33 to 0.63
        -
        -
      * - worst error from -20 to 85 C after a calibration at -20, 27 and 85 C (%)
        - 0.24, 0.24, 0.24
        - 0.81, 0.43, 0.57
        - 0.98, 0.45, 0.45
      * - recalibration: charge of one search (pC), static current (uA)
        - 33.4, 17.25
        - 28.1, 14.31
        - 41.1, 21.53

   Every code of both halves was monotonic in every run, with and without
   mismatch. The mismatch samples' sum of bits is not compared, because the
   bits were measured in another run with other draws. The error against
   temperature is that of an oscillator made of iout, a matching capacitor
   and vref, which the crystal no longer corrects, and the model leaves out
   the capacitor's own drift (the kit's MIM model has none). The 100,000-die
   yield at slow and 1.62 V (two mismatch samples for the sigmas at each
   temperature) gave 100 % within ±3 % at -20 and 85 C, with a one-sided
   95 % lower bound of 99.997 %. The 99th percentile of the error was 1.10
   to 1.22 %, the 99.99th 1.68 to 1.83 %, the worst die 1.76 to 2.27 %, and
   the error's sigma 0.40 to 0.45 %. The 256-code record of the DAC ran
   again on its third layout's extraction (a copy of benches/records.toml
   with the DAC's layout key, outside CI, next to the CI run on 1aa7ba0):
   largest DNL and INL of iout 0.0032 and 0.0023 LSB at tt, 0.0051 and
   0.0032 at slow, 0.0027 and 0.0025 at fast, of iramp 0.0043 and 0.0027,
   0.0051 and 0.0033, 0.0046 and 0.0025, every code monotonic, and the sum
   of bits within 0.0018, 0.0015 and 0.0027 LSB, as on the schematic. Its
   first attempt, at the lowest priority beside a CI run and another job,
   did not finish within the bench's 20 minutes, so the copy gives it three
   times that. One traced calibration at tt
   (datasheet_search) ended at code 88 with +0.062 %. The recalibration
   record's tables of average current and recalibration period are in the
   datasheet.

Background recalibration
------------------------

A background search reruns the eight trials on the ramp half of the DAC
while the output half holds its code, so iout and vref must not move while
the ramp half, the ramp and the comparator start, run and stop. Every device
on pg and pc that changes state moves iout, and vref moves with iu and with
the comparator's input pair, which hangs on it. The row for both is ±0.1 %
(under half of the smallest LSB, 0.26 %).

Choice of the scheme
   Three schemes were weighed. Enabling the ramp half slowly enough that
   pg's loop follows would need about 190 us for each edge by hand (0.45 pC
   of channel charge on pg, whose diode gives 34 uS, within 0.1 % of iout),
   so a search would take about 0.4 ms and its whole-circuit run would not
   fit in CI. Holding the output half and iu on gate lines of their own
   would cost no static current, but iu comes from the drawn core, which
   would have to be redrawn, and the search would have to wait for pg to
   settle after the ramp half turns on, as the power-up's 256 cycles do.
   The scheme built keeps the ramp half and the comparator's bias
   conducting between searches, so pg and pc carry the same load at all
   times. It costs 3.8 uA of static current at tt (13.56 to 17.32 uA after
   calibration) and no wait for pg. The comparator's bias is within 0.5 mV
   of its final level 0.67 to 0.75 us after cal_en rises (cal_en_step bench
   at the three corners), so the search waits 8 cycles (1 us) before bit 7's
   reset, and busy is high for 21.5 us from the request. At periods of a
   second or more, holding the lines would save about 3.8 uA on average
   against the built scheme's 17.3 uA, so it stays the option for a later
   release that must run at lower current.

Attempts
   Each step below was measured first with the cal_en step bench (cal_en
   stepped at 4 and 16 us with the code held, the top level's loads) and
   then on plain ngspice runs of the same netlist, with the kit's spinit,
   and three trials driven as PWL sources (0x80, the corner's code and one
   above it). Those runs were not kept as benches. The figures are peak
   deviations in percent.

   .. list-table::
      :header-rows: 1

      * - step
        - iout
        - vref
      * - first release, switches open with cal_en low (review figures, three corners)
        - +31, −74
        - +5.4, −8.2
      * - 1: ramp half and comparator bias into vss between searches
        - +0.85, −0.51 at tt, +1.36, −0.89 at slow
        - ±0.25 at tt, +0.31, −0.28 at fast
      * - 2: the bits' dump held at iramp's level by the ramp's steering pfet
        - +0.31, −0.11 at tt, the trials within 0.02
        - as step 1
      * - 3: slower enable edges (l=4 inverters and 200 fF), reverted
        - +1.16, −1.90 at tt
        - as step 1
      * - 4: the ramp half's fixed part fed to iramp at all times
        - ±0.025 at tt, +0.225 at fast
        - as step 1
      * - 5: 5 pF on vref and a trickle bias in the comparator
        - as step 4
        - +0.061, −0.045 at tt, −0.155 at fast
      * - 6: 10 pF on vref, the output half's cascode gate behind 204 kohm
        - +0.074 at fast
        - +0.038 at tt, +0.070 at fast

   The DAC alone gave all of iout's deviation in step 1, since pc moved by
   1.9 mV when the ramp half's cascode drains jumped from 0.35 V at the
   dump to about 1 V at iramp. The comparator alone gave all of vref's,
   because its tail node falls from 0.49 to 0.11 V when the tail turns on
   and the input pair couples that onto vref. At fast the trial 0x80 ramps
   vramp to 1.21 V, past where the run switch stays saturated, so iramp's
   node jumps at the run edges and kicks pc (step 4). The kept design has
   the dump of step 2, the fixed part of step 4, step 5, and the cascode gate
   of the output half behind 408 kohm (about 0.6 us with its 1.5 pF of gate).

Results
   The background bench powers up and calibrates the whole circuit, raises
   recal 3 us after done and lowers it once busy has risen. Figures from the
   clean-clone CI run on commit c49d0c3 (extracted core, schematic blocks):

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - slow
        - fast
      * - power-up and background code
        - 88, 88
        - 152, 152
        - 35, 35
      * - iout, largest deviation up to the code's edge (%)
        - +0.003, −0.015
        - +0.010, −0.011
        - +0.027, −0.030
      * - vref, largest deviation (%)
        - +0.035, −0.028
        - +0.027, −0.022
        - +0.067, −0.064
      * - time error gathered over the search (ns)
        - 0.60
        - 0.56
        - 0.65
      * - supply current held and during the search (uA)
        - 17.32, 18.92
        - 14.36, 15.71
        - 21.69, 23.64
      * - request to busy falling (us)
        - 21.50
        - 21.50
        - 21.50

   The time error is the integral of iout/iout_held − vref/vref_held from
   the request to the code's edge, with both held values averaged over the
   2 us before the request. Earlier runs with 0.12 us of held window gave
   0.28 to 0.97 ns, so the figure carries the last settling of the power-up
   as well as the search, and it stays below 3e-5 of the search's 21.5 us.
   The code did not move in these runs, so the step of iout at the code's
   edge reads below 0.001 %. A move of one code steps iout by one LSB of the
   output half, 0.27 to 0.79 % of the trimmed current. The cal_en step bench
   reads at most 0.003 % on iout and 0.035 % on vref at the three corners.
   The output half's filtered cascode gate slows the output current's
   settling after a supply ramp at slow, from 0.65 to 0.80 % of error
   20 us after the ramp against the 1 % row (startup bench).

Settle before done
   The first release waited 128 cycles after the search for pg to settle
   again once cal_en had switched the ramp half off. pg no longer moves at
   cal_en, and the output half's new code settles within about a
   microsecond, so the settle is now 16 cycles (2 us) and done rises
   432 cycles after the release of rst_n. A plain ngspice run of the top
   bench's netlist at tt (CI run on commit 3a08827) gave +0.0621 % with
   16 cycles against +0.0627 % with 128, at the same code. Every
   whole-circuit run is 14 us shorter, which saves about 15 % of its CPU
   time.

Comparator offset after the bias change
   The comparator's 30 mismatch samples read 2.18, 2.10 and 2.26 mV of
   sigma at tt, slow and fast in the CI run on commit c49d0c3, against 1.94,
   1.85 and 2.02 mV before. The enabled comparator carries the same 100 nA
   of bias as before, but the dumped bias units and the trickle unit
   changed its device list, and so the draws of every sample. A sigma taken
   from 30 samples has a spread of about 13 % of its own, and the row's
   limit is 3 mV.

Supply current
--------------

The top bench reads 17.32 uA at tt after calibration, averaged over 5 us
after done (plain ngspice run of the netlist of the CI run on commit
3a08827, extracted core), against 13.56 uA in the first release. The iout
half of the DAC conducts all of its 370 units at every code, because its
unselected bits dump their current, so it draws 3.5 uA at the untrimmed
1.9 uA whatever the code. The ramp half does the same between searches, its
fixed part into the ramp and its bits into their dump, so that a background
search leaves pg and pc still. The comparator's idle share is its nine
dumped bias units, the trickle unit and the tail's tenth through the loads.
The core's share comes from an operating point of the core's schematic
alone with iu into 0.77 V (10.3 uA).

.. list-table::
   :header-rows: 1

   * - part
     - tt
   * - loops A and B, subtractor, cascode and pc biases, start-up threshold
     - 6.0 uA
   * - pg diode, 250 units
     - 2.4 uA
   * - iu into vgen, 200 units
     - 1.9 uA
   * - iout half of the DAC, output and dump
     - 3.5 uA
   * - ramp half of the DAC, into the ramp and the dump
     - 3.5 uA
   * - comparator idle (bias dump, trickle, tail at a tenth)
     - 0.3 uA
   * - logic inputs and pin buffers
     - about 0.1 uA
   * - total, top bench
     - 17.32 uA

The loops carry more than in the first design (5.4 uA) because loop B's
current rose with K, and the start-up's threshold pilot and sink draw about
0.13 uA. During a background search the comparator's preamp adds about
1.6 uA (18.9 uA at tt in the background bench).

Drawn blocks
------------

Every analog block is drawn by a short gdstk script of its own in layout/,
which takes its layers, contact columns, vias, tap rings and stripes,
res_high_po segments and MIM plates from layout/shapes.py, and is checked
by a configuration of kind analog in signoff/ with one row on the block
alone (Magic and KLayout DRC, netgen LVS, Magic's extraction). The whole
circuit simulates each extraction with its parallel fingers merged by
layout/parallel.py. The figures below come from ``signoff run`` of each
block's configuration in the clean-clone CI run on commit ac86f8f, the
DAC's from ``signoff run signoff/trim_dac.toml`` on its third layout
(commit 43b0f21).

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - extracted wiring (fF)
     - row on the block alone
     - tt, slow, fast
   * - core
     - 99,657
     - 11,830
     - current into 0.77 V, 1.4 to 2.6 uA
     - 1.878, 1.636, 2.220
   * - trim_dac
     - 149,851
     - 25,039
     - iout at code 255 over code 0, 3.185 to 3.249
     - 3.2173, 3.2173, 3.2173
   * - vgen
     - 6,380
     - 458
     - vref at 1.9 uA, 0.70 to 0.86 V
     - 0.764, 0.798, 0.727
   * - ramp
     - 3,488
     - 50
     - capacitance on vramp at 0.9 uA, 4.3 to 5.7 pF
     - 5.008, 5.626, 4.424
   * - comp
     - 19,197
     - 927
     - systematic offset, within ±1 mV (0.125 mV steps)
     - -0.125, 0.000, -0.250

Matching drawn in each block:

* vgen: the eight 10 pF plates stand 4 by 2 on one met3 sheet, the
  resistor lies between two shorted dummy segments in its own p+ ring, and
  the lvt diode sits in its own ring beyond the resistor, 12.6 um from the
  plates' edge.
* ramp: the four plates stand in a square. The reset and run switches sit
  below the middle of its lower edge, where the plates meet, and vramp rises
  from their drains on one met4 strip up the 3 um gap between the plates,
  which has no met3 under it. Each plate is contacted by four via3 at its
  inner corner.
* comp: the input pair and the latch's input pair are each two w=2
  fingers a side in two crossed rows (ABAB over BABA) with dummies at both
  ends, and every differential row of the preamp and the latch has a twin
  row with set and reset exchanged. The eight load segments alternate n
  and p between two shorted dummies, and every differential net has its own
  met3 column between vss columns, with equal lengths on both sides.
* trim_dac: the 743 units of both halves stand in one array of 47 rows of
  eight slots between dummy units and dummy rows. Each slot holds one bit's
  output unit and ramp unit around a shared vdd source, so the halves
  alternate unit by unit, and every other column is mirrored. Each bit fills
  whole rows in pairs about the centre row (bits 0 to 2 and the half unit
  share two mixed rows, slot for slot symmetric), so every bit's centroid
  lies within 1.5 um of the array's centre, bit 0's single units aside.
  ``python3 layout/trim_dac.py`` prints the centroids. The cascodes stand
  below the array on one island of shared diffusion for each bit and half,
  the output half's above the switch row and the ramp half's below it, with
  their gates on poly bars.

Shared via pads too small
  The first via shapes had a 0.3 um met2 pad on via1, which misses m2.5 where
  no track continues it, and 0.4 um met3 pads on via2 and via3, under met3's
  minimum area. The pads are now 0.32 and 0.5 um.

Met4 over a MIM plate counted as wiring
  Magic's sky130 rules extract met4 drawn over capm as met4-to-met3
  capacitance at about 84 aF/um2, although the top plate lies between them
  and both are one net. A plate fully covered in met4 gains about 50 fF of
  false capacitance to its bottom plate. In vgen this is 455 fF of its 458 fF
  of wiring, 4.5 % more on a 10 pF filter, and harmless. The ramp contacts
  each plate with met4 at one corner only, so vramp does not carry the 200 fF
  that full plates would add.

Ramp start charge from its own inverter chain
  With the ramp extracted, the charge at the ramp's start read -6.47 fC at
  slow (row within ±5.85 fC) against -4.58 fC with its schematic. Removing
  groups of wiring capacitors from the extracted netlist showed that the
  couplings inside the run inverter chain (run to runb 1.5 fF, runb to runp
  2.4 fF) and runb to vramp (0.25 fF) caused it, and not the coupling between
  the run and reset chains or the drawn junction areas. They delayed runb and
  runp at the run edge. Tracks grouped by the direction of their swing with a
  vss shield between the groups gave -5.48 fC, the inverters raised under
  the track band -5.14 fC, the vramp drain of the run switch contacted over
  its lowest 0.5 um -4.93 fC, and taller inverter tops -4.87 fC (slow), kept.

Comparator offset from its wiring
  The first extractions of the comparator gave a systematic offset of
  -3 mV and then +4 mV. Unequal band order, met3 columns of different length
  beside different neighbours, and the strobe and q running beside pre_p
  caused it: pre_n and pre_p take the latch's kickback through 440 kohm, and
  0.5 fF more on pre_n moves the offset by 0.6 mV. Twin rows, equal
  shielded columns and matched track lengths bring it to 0 to -0.25 mV. The
  bench resolves 0.125 mV.

Comparator bias coupled to the clock
  bias_n ran beside clk and enable_b (about 7 fF), so every clock edge
  kicked the tail's bias and the quiescent current read 7 % low. bias_n now
  has vss on both sides, and the bias group sits next to the tail rows.

Comparator input wire
  The first layout joined each input's four gate tracks through a strap in
  the ring's margin: 4.5 fF on inp, 2 fF of it to inn, which raised the ramp
  bench's parasitic on vramp to 37.4 to 38.4 fF against 40. The tracks are now
  joined between the pair's gates: 2.8 fF on inp, 0.76 fF of it to inn, with
  inp and inn equal, and no change of offset.

Trim DAC's extraction in the whole circuit
  The DAC's layout passes its own configuration, but the whole circuit on
  its extraction misses rows that the DAC's schematic meets, so
  signoff/thorncal.toml keeps the schematic (signoff/pending). Figures from
  ``signoff sim`` of each bench on a copy of the configuration with the DAC
  extracted, the other blocks as in the table above:

  .. list-table::
     :header-rows: 1

     * - row
       - schematic DAC
       - first layout
       - second
       - third, kept
     * - startup_settle at slow, at most 1 %
       - 0.83
       - 3.48
       - 1.96
       - 1.53
     * - ramp_current_ratio at tt, slow, fast, 0.998 to 1.002
       - 0.9998, 0.9996, 0.9999
       - 0.9974, 0.9970, 0.9982
       - 0.9995, 0.9993, 0.9997
       - 0.9994, 0.9993, 0.9996
     * - cal_en_step_iout at tt, slow, fast, at most 0.1 %
       - 0.005, 0.005, 0.004
       - 0.057, 0.081, 0.046
       - 0.098, 1.15, 0.101
       - 0.050, 0.060, 0.051
     * - background_iout at tt, at most 0.1 %
       - 0.023
       - 0.227
       - 2.39
       - 0.197

  The first layout put each unit's cascode beside it in the array, so the
  long wires to the switch row were the cascode drains. About 3 pF of those
  high-impedance nodes hung on iramp through the switches, behind the ramp's
  run switch of about 1 Mohm, and out_pc ran through the array beside pg
  (0.67 pF). Its first cut moved iout by 14 % at a cal_en step, through
  couplings of a few fF from the ramp half's drains and the logic into the
  output path, and separate bands with vdd and vss shields brought that to
  0.08 %. Copies of its merged netlist with groups of capacitors removed
  showed the cause of every miss: with only the capacitors to vdd and vss
  kept, startup_settle read 0.30 %, cal_en_step 0.002 % and background_iout
  0.002 %. With the cascode drains', out_pc's and pc's capacitors removed
  the current ratio came back (0.9996) but startup_settle (1.81 %) and
  background_iout (0.245 %) did not.

  The second layout moves the cascodes into rows beside the switch row, puts a vdd track between the two halves' wires in every band
  and gives pg bands of its own. The couplings between the halves fell from
  2.0 pF to 38 fF and out_pc's wiring from 1.9 pF to 0.26 pF, and the current
  ratio is met, but the output cascodes' drain tracks lie side by side in
  one band with out_pc's contacts beside them (up to 7.4 fF a pair), which
  moves iout at a cal_en step and through a search. Its startup_settle at
  slow is 1.91 % with every signal coupling removed and 0.46 % with 1.3 pF
  more from pc to vdd, which the first layout had from its wiring, so the
  start-up's settling now depends on pc's own capacitance.

  The third layout joins the cascodes' gates on poly bars contacted at the
  left edge, runs a vdd track between every two output cascode drains (their
  largest coupling fell from 6.9 to 0.15 fF), covers the ramp half's cascode
  rows with a vdd plate (en, iramp, dump and the bit logic to pc from 3.8 to
  0.46 fF) and leaves 8 um between a bit's ramp side and the next bit's
  output switches, since couplings of 2 to 6 aF from the ramp half's
  switch drives into iout gave 1.13 % at a cal_en step at slow. It meets
  cal_en_step and the current ratio. Scaling pg's wiring in copies of its
  netlist gave startup_settle 0.81, 0.96, 1.02 and 1.08 % at 0, 0.3, 0.4
  and 0.5 times its 2.66 pF, so pg must carry under about 0.9 pF of wire,
  and the gate poly of the 743 l=16 units over the field may hold about
  1.8 pF of that by the kit's figures (an estimate, not an extraction).
  1.1 pF added from pc to vdd also meets the row, as an offset of pg's slow
  tail rather than a faster settling (1.3 pF overshoots to 0.10 %), and is a
  change of the schematic, left for the next revision. background_iout
  (0.197 %) came to 0.035 % with the couplings from the ramp half and the
  logic into the output path removed (47.5 fF), and most likely comes from
  out_pc's stubs under the ramp units' drain columns at the left edge
  (1.2 fF behind the 408 kohm filter), which was not yet tried.

  The startup bench at slow on the third layout, rerun on commit 1abdb49
  (``signoff sim`` on a copy of signoff/thorncal.toml that adds the DAC's
  layout key, then the same deck run to 100 us in ngspice): 1.53 % at
  20 us after the supply ramp, within 1 % from 20.8 us, and 0.033 % at
  32 us, the earliest that the search starts; the final value at 100 us is
  within 0.002 % of the bench's average from 55 to 60 us. The datasheet's
  known limits give these figures.

Timing of one calibration on the extracted DAC
  One calibration of the whole circuit at slow took 4 min 35 s of one core
  with every block extracted (first layout), against 3 min 35 s with the
  DAC's schematic and the other blocks extracted (``signoff sim`` of the top
  bench, one thread). Magic extracts the DAC's 1,780 devices in 8 s, and
  layout/parallel.py merges them to 195 instances, the schematic's 193 and
  two shorted dummy resistors.

Noise deck on the extracted comparator
  model/decks/comp_noise.sp named the input device and the load segments
  by their schematic instances (xin_p, xload_n1), which the extraction
  numbers. characterise.py now finds them by their nets in the netlist that
  it runs (the nfet on inp, the res_high_po segments not shorted to vss,
  through the kit's fixed-width wrapper) and sets them in the deck.

What the drawn blocks change
  The whole circuit with the extracted core, vgen, ramp and comparator and
  the DAC's schematic, against the same with only the core extracted (CI
  run on commit c49d0c3), tt, slow and fast:

  .. list-table::
     :header-rows: 1

     * - figure
       - before
       - drawn blocks
     * - ramp_parasitic (fF), at most 40
       - 35.2, 34.8, 35.9
       - 35.7, 35.3, 36.4
     * - charge at ramp start (fC), within ±5.85
       - -4.40, -4.60, -4.54
       - -4.69, -4.87, -4.82
     * - charge at ramp stop (fC), within ±5.85
       - 1.64, 2.34, 1.35
       - 1.87, 2.77, 1.53
     * - iramp over iout, 0.998 to 1.002
       - 0.99975, 0.99957, 0.99989
       - 0.99978, 0.99960, 0.99991
     * - comparator offset sigma, 30 samples (mV), at most 3
       - 2.18, 2.10, 2.26
       - 1.86, 1.77, 2.02
     * - trim ratio at code 0 and 255
       - 0.575, 1.850
       - 0.575, 1.850
     * - calibrated error (%)
       - +0.06, +0.21, -0.32
       - +0.062, +0.211, -0.316
     * - calibrated error, 5 mismatch samples (%)
       - -0.21 to +0.22, -0.22 to +0.62, -0.33 to +0.21
       - -0.77 to +0.25, -0.64 to +0.78, -0.85 to -0.03
     * - comparator noise estimate (uV rms)
       - 409, 342, 484
       - 216, 189, 249

  The wiring of the extracted ramp (6.2 fF on vramp in place of the 8 fF
  estimate) and the comparator's inp (2.8 fF) leave the parasitic on vramp
  0.5 fF above the schematic's. The start charge grew by 0.3 fC from the run
  chain's remaining couplings. The comparator's offset sigma and the
  calibrated error over mismatch moved because the extraction lists the
  comparator's devices in another order with the input pair in fingers, so
  the same seeds give other draws. The noise estimate halved because the
  preamp's outputs carry about 20 fF of wiring each, which narrows its noise
  bandwidth. The trim rows and the current ratio come from the DAC's
  schematic in both columns.

  vref at the crossing of ff, 1.98 V, 85 C with res and cap high reads
  0.702 V on the extracted core and vgen against 0.707 V with both
  schematics (``signoff sim`` of benches/crossings.toml), 2 mV above its
  0.70 V limit. vgen's extraction does not move it (its resistor carries no
  current), the extracted core's lower iu does. The drift rows on the
  extracted core and vgen read "met" in signoff's table (core_temp holds
  only extracted netlists): 19.0, 38.3 and 42.8 ppm/C, 101.8 ppm/C worst of
  20 samples, and 19.4, 59.8 and 73.3 ppm/C for I/Vref.

Comparator-pair fault on the layout
  The planted fault that shrinks the comparator's input pair patched only
  the schematic. With the comparator extracted, signoff refused the
  netlist as no extraction of the patched cell and model_yield gave no
  value, which the fault check does not count as caught. The fault now
  draws the pair in both schematic and layout with w=0.42 fingers at l=1
  (w=0.84 l=1), since l=0.5 fingers shorted inp to inn at the joins between
  the gates. At slow and -20 C two samples gave a yield of 99.4 and 97.8 %.

Run time
--------

``.ci/run`` on a clean clone with an empty HOME took 33 min 15 s of wall
time on 8 cores on commit 1aa7ba0 (182.7 CPU minutes, spec check 1367 s,
faults 522 s, every configuration SIGNOFF PASS, the same value in every
row as on ac86f8f but idd at tt, 17.3195 against 17.3199 uA), with three
records of the extracted DAC's linearity running beside it at the lowest
priority. That is over the 30-minute aim by 3 minutes. The run before, on
commit ac86f8f, took 35 min 58 s, with another job of two to three
simulations running on the machine beside it (186.7 CPU minutes in all). The
set-up (the Python environment, the logic for d_cosim, the five layouts and
their extractions, 209 pytest cases) took about 2 minutes. The spec check of
signoff/thorncal.toml took 1654 s and its four planted faults 399 s, the
comparator-pair fault's six model_yield runs on a re-extracted comparator
being the longest. The five drawn blocks' configurations ran beside it on
one core each (their spec checks 8 to 264 s, the DAC's the longest). The
spans of the spec check's run folders, which the other job stretched:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU minutes
   * - top (three nominal, fifteen cal_error_mismatch samples)
     - 18
     - 99.9
   * - model_yield
     - 6
     - 26.2
   * - comp (30 samples a corner)
     - 90
     - 24.7
   * - background
     - 3
     - 24.0
   * - model_check
     - 3
     - 20.1
   * - flow
     - 1
     - 3.6
   * - every other bench
     - 214
     - 7.9

The whole circuit with the extracted comparator, ramp and vgen costs about
10 % more a run than with their schematics, and one calibration on the
extracted DAC about 28 % more, which is one more reason that the DAC's
extraction is not yet in the whole circuit. The top bench's step limit was
5 ns, its print step. A limit of 20 ns, with the clock's edges still
breakpoints, gave the same calibrated error to seven digits and the same
code at tt (``signoff sim`` of both decks side by side) in 4 min 2 s
against 8 min 41 s, so the top bench now runs with it. The background
bench keeps 5 ns, because its rows take the largest deviation of iout and
vref over single time points. Dropping samples, corners or rows was not
considered.

Release
-------

``signoff run --release`` was run once on each configuration, in the clean
clone of commit d70aa89 after its CI run, with signoff/pending empty.
signoff/thorncal.toml ended with SIGNOFF PASS in 24 min 20 s (31 of 31
spec items, the three planted faults caught, the lock compared), and
signoff/core.toml with SIGNOFF PASS in 18 s. Every row of the
specification is met there, so no row stands out of reach.

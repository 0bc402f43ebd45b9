Trim DAC, ramp and voltage generator
------------------------------------

Design failures met, each with its cause and fix.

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

Slow ramp short of vref
  With the capacitor high (5.6 pF) and code 0x55, vramp ends at 0.71 V. A
  measure at 0.78 V would fail and void the run. cap_per_volt_ff is taken
  from 0.05 V up to 0.78 V, or up to 30 mV below the end of the ramp,
  whichever is lower.

Reference diode too high
  The zero-tc point of nfet_01v8 is near 0.9 V. vgen uses one nfet_01v8_lvt,
  w=0.7 l=4, which holds 0.77 V at its zero-tc point with 2 uA.

Figures with the fixture (2 uA)
  ==================  ========  ========  ========
  figure              tt        slow      fast
  ==================  ========  ========  ========
  ratio_code0         0.5750    0.5750    0.5750
  ratio_code255       1.8499    1.8498    1.8499
  iramp_over_iout     1.0000    1.0000    1.0000
  iramp_off_na        0.037     0.011     0.146
  iramp_flat_pct      0.014     0.017     0.013
  iramp_ratio         0.9987    0.9995    0.9961
  cap_per_volt_ff     5020.6    5641.6    4433.9
  charge_start_fc     -1.62     -1.83     -1.66
  charge_stop_fc      -0.005    0.43      0.22
  vramp_end_v         0.795     0.708     0.898
  vref_v              0.773     0.806     0.737
  vref_drift_ppm_c    27        72        18
  ==================  ========  ========  ========

  With the core's expected current (-12 % at res high, +17 % at res low),
  vref is 0.787 V at slow and 0.767 V at fast.

Open
  Mismatch between the two halves is 0.48 % sigma in iramp_over_iout over
  30 samples at tt. This is what the w=0.5 l=8 unit gives, gm/ID 16 times
  0.21 mV for 200 units, times the square root of 2. It goes straight into
  the calibrated error.
